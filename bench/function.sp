* riba whole-circuit function after a supply ramp, inputs 0.2 0.4 0.6 V at each code
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.include ../circuits/riba_bias.spice
.include ../circuits/riba_core.spice
.include ../circuits/riba_stage2.spice
.include ../circuits/riba_output.spice
.include ../circuits/riba_divider.spice
.include ../circuits/riba_decode.spice
.param vdd=1.8 cload=500p

* supply ramps in 20 us, then one code every 15 us from 30 us
VDD VDD 0 pwl(0 0 20u {vdd})
REN VDD EN 1k
VG0 G0SRC 0 pwl(0 0 45u 0 45.01u {vdd} 60u {vdd} 60.01u 0 75u 0 75.01u {vdd})
RG0 G0SRC G0 1k
VG1 G1SRC 0 pwl(0 0 60u 0 60.01u {vdd})
RG1 G1SRC G1 1k
VIN SRC 0 pwl(0 0.2 35u 0.2 35.01u 0.4 40u 0.4 40.01u 0.6 45u 0.6 45.01u 0.2
+ 50u 0.2 50.01u 0.4 55u 0.4 55.01u 0.6 60u 0.6 60.01u 0.2
+ 65u 0.2 65.01u 0.4 70u 0.4 70.01u 0.6 75u 0.6 75.01u 0.2
+ 80u 0.2 80.01u 0.4 85u 0.4 85.01u 0.6)
.include dut.inc

.control
save v(out) v(src)
tran 10n 90u
compose gains values 1 1.25 1.5 2
let segment = 0
while segment < 12
  let sample_time = 34.9u + 5u*segment
  meas tran level find v(out) at=$&sample_time
  meas tran input find v(src) at=$&sample_time
  let code = floor(segment/3)
  let error_pct = 100*abs(level/(gains[code]*input) - 1)
  print error_pct
  let segment = segment + 1
end
.endc

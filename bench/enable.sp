* riba enable, en low with the supply steady, then en rising
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.param vdd=1.8 cload=500p en_time=20u

VDD VDD 0 {vdd}
VEN ENSRC 0 pwl(0 0 {en_time} 0 {en_time + 10n} {vdd})
REN ENSRC EN 1k
RG0 VDD G0 1k
RG1 VDD G1 1k
VIN SRC 0 0.4
.include dut.inc

.control
save v(out) i(vdd)

* en low
tran 0.5n 4u 0 0.5n
meas tran supply_off avg i(vdd) from=2u to=4u
meas tran out_off max v(out) from=2u to=4u
let off_ua = -1e6*supply_off
let off_out_mv = 1000*abs(out_off)
print off_ua off_out_mv

* en rising, rerun from the same en-low operating point
alterparam en_time = 0.2u
reset
tran 0.5n 23.2u 0 0.5n
let error = abs(v(out) - 0.8)
meas tran band_entry when error=0.008 cross=last from=0.2u to=23.2u
let on_us = (band_entry - 0.2u)*1e6
print on_us

let target = 0.8
let peak_start = 0.2u
let peak_end = 23.2u
.include peak.inc
print peak_pct
.endc

* riba start-up after a supply ramp of tramp, g = 2, in 0.4 V
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.include ../circuits/riba_bias.spice
.include ../circuits/riba_core.spice
.include ../circuits/riba_stage2.spice
.include ../circuits/riba_output.spice
.include ../circuits/riba_divider.spice
.include ../circuits/riba_decode.spice
.param vdd=1.8 cload=500p tramp=1u

VDD VDD 0 pwl(0 0 {tramp} {vdd})
REN VDD EN 1k
RG0 VDD G0 1k
RG1 VDD G1 1k
VIN SRC 0 0.4
.include dut.inc

* carries tramp into the control block
VRAMP RAMP 0 {tramp}
RRAMP RAMP 0 1k

* a 0.5 ns limit over a 1 ms ramp would take hours, so a long ramp steps coarsely until 0.5 us before
* its end, and the train holds the step under 0.5 ns from there (checked below)
.param train_start = {tramp > 100u ? tramp - 0.5u : 1}
.include train.inc

* out is judged against 0.8 V itself, so a circuit that never starts can't pass by settling at 0 V
.control
save v(out) v(ramp)
op
let ramp_end = v(ramp)
let stop_time = ramp_end + 22u
let max_step = 0.5n
if ramp_end > 100u
  let max_step = 1u
end
tran 10n $&stop_time 0 $&max_step
let ramp_end = op1.ramp_end
let stop_time = op1.stop_time

let fine_start = ramp_end
.include steps.inc

let error = abs(v(out) - 0.8)
meas tran worst_after max error from=$&ramp_end to=$&stop_time
let last_level = v(out)[length(v(out)) - 1]
let final_error_pct = 100*abs(last_level/0.8 - 1)
print final_error_pct

if worst_after < 0.008
  let start_us = 0
else
  meas tran band_entry when error=0.008 cross=last from=$&ramp_end to=$&stop_time
  let start_us = (band_entry - ramp_end)*1e6
end
print start_us

let target = 0.8
let peak_start = ramp_end
let peak_end = stop_time
.include peak.inc
print peak_pct
.endc

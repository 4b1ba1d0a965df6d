* riba small-step ringing, a rising 40 mV step at the input, IN 0.40 to 0.44 V
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.param vdd=1.8 cload=500p gcode=0

VIN SRC 0 pwl(0 0.4 0.2u 0.4 0.21u 0.44)
.include drive.inc
.include dut.inc

* a 5% band of the step, so that only ringing that lasts is counted
.control
save v(out)
tran 0.5n 3.2u 0 0.5n
meas tran start_level find v(out) at=0.19u
meas tran end_level find v(out) at=3.19u
let band = 0.05*abs(end_level - start_level)
let window_start = 0.2u
let window_end = 3.19u
.include settling.inc
let ring_us = settle_us
print ring_us
.endc

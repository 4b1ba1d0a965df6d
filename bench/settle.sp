* riba 1% settling of a 400 mV output step at g = 2
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.param vdd=1.8 cload=500p gcode=3

VIN SRC 0 pwl(0 0.3 0.2u 0.3 0.21u 0.5 3.7u 0.5 3.71u 0.3)
.include drive.inc
.include dut.inc

.control
save v(out)
tran 0.5n 7.2u 0 0.5n
wrdata settle_step.txt v(out)
let band = 0.004
let window_start = 0.2u
let window_end = 3.69u
.include settling.inc
print settle_us
let window_start = 3.7u
let window_end = 7.19u
.include settling.inc
print settle_us
.endc

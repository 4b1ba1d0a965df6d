* riba 1% settling of a 400 mV output step at g = 2
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.param vdd=1.8 cload=500p gcode=3

VIN SRC 0 pwl(0 0.3 1u 0.3 1.01u 0.5 4.5u 0.5 4.51u 0.3)
.include drive.inc
.include dut.inc

.control
save v(out)
tran 0.5n 8u 0 0.5n
let band = 0.004
let window_start = 1u
let window_end = 4.49u
.include settling.inc
print settle_us
let window_start = 4.5u
let window_end = 7.99u
.include settling.inc
print settle_us
.endc

* riba 1% settling of a 400 mV output step, g = 2 unless gcode and the input levels say otherwise
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.include ../circuits/riba_bias.spice
.include ../circuits/riba_core.spice
.include ../circuits/riba_stage2.spice
.include ../circuits/riba_output.spice
.include ../circuits/riba_divider.spice
.include ../circuits/riba_decode.spice
.param vdd=1.8 cload=500p gcode=3 vlow=0.3 vhigh=0.5

VIN SRC 0 pwl(0 {vlow} 0.2u {vlow} 0.21u {vhigh} 3.7u {vhigh} 3.71u {vlow})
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

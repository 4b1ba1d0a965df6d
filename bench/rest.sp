* riba return to rest after a small disturbance of the line, g = 1 at the bottom of the window
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.param vdd=1.8 vin=0.2 cload=500p gcode=0 charge=1

* charge = 1: 15 pC pushed into out (300 uA for 50 ns), in held at vin
* charge = 0: in falls by 40 mV in 10 ns to vin
VIN SRC 0 pwl(0 {vin + 0.04*(1 - charge)} 0.2u {vin + 0.04*(1 - charge)} 0.21u {vin})
IPUSH 0 OUT pwl(0 0 0.2u 0 0.202u {300u*charge} 0.25u {300u*charge} 0.252u 0)
.include drive.inc
.include dut.inc

* out must be back at rest 5 us after the disturbance, judged over the next 2 us
.control
save v(out)
tran 0.5n 7.2u 0 0.5n
let fine_start = 0
.include steps.inc
let window_start = 5.2u
let window_end = 7.2u
.include rest.inc
print pp_mv
.endc

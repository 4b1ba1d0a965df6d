* riba inner miller loop ring on n2 after a 100 uA sourcing load step, 100 pF, g = 2
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.param vdd=1.8 vin=0.6 cload=100p gcode=3

VIN SRC 0 {vin}
.include drive.inc
.include dut.inc

* drawn out of out, so the output stage sources it
ILOAD OUT 0 pwl(0 0 0.2u 0 0.21u 100u)

* 2 us past the step, so that a ring as light as the first cut's (damping factor near 0.01) still dies
* within the run and is measured rather than refused as cut short; the post script finds the step in the
* saved load current
.control
save v(xdut.xamp.n2) @iload[current]
tran 0.5n 2.2u 0 0.5n
let fine_start = 0
.include steps.inc
let n2 = v(xdut.xamp.n2)
let load = @iload[current]
set wr_singlescale
set wr_vecnames
wrdata damping_n2.txt n2 load
.endc

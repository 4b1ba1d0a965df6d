* riba small-signal operating point for the pole and zero map, g = 1, in at vin
.include ../circuits/riba_amp.spice
.include ../circuits/riba_bias.spice
.include ../circuits/riba_core.spice
.include ../circuits/riba_stage2.spice
.include ../circuits/riba_output.spice
.include ../circuits/riba_divider.spice
.include ../circuits/riba_decode.spice
.param vdd=1.8 vin=0.4 cload=500p gcode=0

.include drive.inc
VIN SRC 0 {vin}
RIN SRC IN 1k

XAMP VDD 0 IN FB OUT EN ENB riba_amp
XDECODE VDD 0 G0 G1 EN S0 S1 S2 S3 ENB riba_decode
XDIVIDER 0 OUT FB S0 S1 S2 S3 riba_divider

* joins of N1 and N2 between riba_amp's leaves
.include joins.inc
CJN1 xamp.n1 0 {cjn1}
CJN2 xamp.n2 0 {cjn2}

RL OUT 0 20k
CL OUT 0 {cload}

.control
op

let out_v = v(out)
let vdd_v = v(vdd)
let n1_v = v(xamp.n1)
let n2_v = v(xamp.n2)
let nb_v = v(xamp.xcore.nb)
let na_v = v(xamp.xcore.na)
print out_v vdd_v n1_v n2_v nb_v na_v

* altshow keeps whole instance names. cgso and cgdo are asked for because cgg and cdd leave the overlaps out
set altshow
echo small-signal table begin
show m : id gm gds gmbs cgg cdd capbd cgso cgdo
show c : capacitance
show r : resistance
echo small-signal table end
.endc

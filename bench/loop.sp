* riba loop gain, probe between out and the divider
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
XDIVIDER 0 LINE FB S0 S1 S2 S3 riba_divider

* joins of N1 and N2 between riba_amp's leaves
.include joins.inc
CJN1 xamp.n1 0 {cjn1}
CJN2 xamp.n2 0 {cjn2}

RL OUT 0 20k
CL OUT 0 {cload}

* tian probe, driver side first
VPROBE OUT LINE dc 0 ac 0
IPROBE 0 OUT dc 0 ac 0

.control
save v(out) v(line) v(fb) i(vprobe)
op
let beta = v(fb)/v(line)
.include loopgain.inc
set wr_singlescale
set wr_vecnames
wrdata outer_loop.txt loop_gain
meas ac dc_gain_db find loop_db at=0.1
meas ac ugf when loop_db=0 fall=1
meas ac phase_first find loop_deg when loop_db=0 fall=1
meas ac phase_last find loop_deg when loop_db=0 fall=last
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_first
print ugf_mhz pm_deg
let pm_deg = 180 + phase_last
print pm_deg
let amp_gain_db = dc_gain_db - db(op1.beta)
print amp_gain_db
.endc

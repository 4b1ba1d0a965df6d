* riba outer loop gain for the pole and zero map, probe between out and the divider, g = 1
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
RL OUT 0 20k
CL OUT 0 {cload}

* tian probe, driver side first
VPROBE OUT LINE dc 0 ac 0
IPROBE 0 OUT dc 0 ac 0

.control
save v(out) i(vprobe)
.include loopgain.inc
.include margin.inc
print ugf_mhz pm_deg
set wr_singlescale
set wr_vecnames
wrdata outer_loop.txt loop_gain
.endc

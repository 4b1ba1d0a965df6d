* riba inner miller loop, probe between out and the core's cm1 pin, outer loop closed
.param vdd=1.8 vin=0.4 cload=500p gcode=0 iload=0

.include drive.inc
VIN SRC 0 {vin}
RIN SRC IN 1k

XBIAS VDD 0 EN ENB VBP VBPC VBNC VBN HOLD riba_bias
XCORE VDD 0 IN FB MILLER N1 N2 VBP VBPC VBNC VBN riba_core
XSTAGE2 VDD 0 N1 N2 VBP ENB HOLD riba_stage2
XOUTPUT VDD 0 N1 N2 OUT EN ENB riba_output
XDECODE VDD 0 G0 G1 EN S0 S1 S2 S3 ENB riba_decode
XDIVIDER 0 OUT FB S0 S1 S2 S3 riba_divider

* joins of N1 and N2 between the leaves, as every deck of riba_amp carries them
.include joins.inc
CJN1 N1 0 {cjn1}
CJN2 N2 0 {cjn2}

RL OUT 0 20k
CL OUT 0 {cload}

* drawn from out, so the output stage sources it
ILOAD OUT 0 {iload}

* tian probe, driver side first
VPROBE OUT MILLER dc 0 ac 0
IPROBE 0 OUT dc 0 ac 0

.control
save v(out) i(vprobe)
.include loopgain.inc
set wr_singlescale
set wr_vecnames
wrdata inner_loop.txt loop_gain
.include margin.inc
print ugf_mhz pm_deg
.endc

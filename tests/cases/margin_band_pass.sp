* band-pass loop with a known answer: gain 1000, high-pass at 1 khz, poles at 100 khz and 30 mhz
GSTAGE A 0 IN 0 1m
RSTAGE A 0 1meg
CSTAGE A 0 1.59155p
EBUFFER B 0 A 0 1
RPOLE B OUT 1k
CPOLE OUT 0 5.30516p
VPROBE OUT LINE dc 0 ac 0
IPROBE 0 OUT dc 0 ac 0
EFEED D 0 LINE 0 1
CHIGH D IN 159.155n
RHIGH IN 0 1k

.control
.include ../../bench/loopgain.inc
.include ../../bench/margin.inc
print ugf_mhz pm_deg
.endc
.end

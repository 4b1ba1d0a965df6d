* series rlc rings whose damping factor changes between the fourth and fifth peak, written for the damping
* tests: 0.05 with the second resistor shorted and 0.15 with it in, from 0.05 to 0.15 on out_light as s1
* opens and from 0.15 to 0.05 on out_heavy as s2 closes
VBIAS BIAS 0 0.7
RSRC BIAS SRC 1k
ILOAD SRC 0 pwl(0 0 0.2u 0 0.201u 100u)
EBUF DRIVE 0 SRC 0 1
.model short sw(vt=0.5 vh=0.2 ron=1m roff=1t)

VOPEN OPEN 0 pwl(0 1 0.2495u 1 0.2496u 0)
R1 DRIVE LIGHT1 28.28
R2 LIGHT1 LIGHT2 56.57
S1 LIGHT1 LIGHT2 OPEN 0 short
L1 LIGHT2 OUT_LIGHT 1u
C1 OUT_LIGHT 0 12.5p

VCLOSE CLOSE 0 pwl(0 0 0.2495u 0 0.2496u 1)
R3 DRIVE HEAVY1 28.28
R4 HEAVY1 HEAVY2 56.57
S2 HEAVY1 HEAVY2 CLOSE 0 short
L2 HEAVY2 OUT_HEAVY 1u
C2 OUT_HEAVY 0 12.5p

.control
save v(out_light) v(out_heavy) @iload[current]
tran 0.5n 1.2u 0 0.5n
set wr_singlescale
set wr_vecnames
let load = @iload[current]
let n2 = v(out_light)
wrdata damping_light_first.txt n2 load
let n2 = v(out_heavy)
wrdata damping_heavy_first.txt n2 load
.endc
.end

* series rlc rings about a level that steps from 0.7 to 0.6 V, written for the damping tests; l1 and c1 set
* 45.016 MHz and r1 the damping factor r1/2 sqrt(c1/l1): 0.15, 0.05, 0.7 and 2, then 0.05 cut short
VBIAS BIAS 0 0.7
RSRC BIAS SRC 1k
ILOAD SRC 0 pwl(0 0 0.2u 0 0.201u 100u)
EBUF DRIVE 0 SRC 0 1
R1 DRIVE MID 84.85
L1 MID OUT 1u
C1 OUT 0 12.5p

.control
save v(out) @iload[current]
set wr_singlescale
set wr_vecnames

tran 0.5n 1.2u 0 0.5n
let n2 = v(out)
let load = @iload[current]
wrdata damping_zeta15.txt n2 load

alter r1 28.28
tran 0.5n 1.2u 0 0.5n
let n2 = v(out)
let load = @iload[current]
wrdata damping_zeta05.txt n2 load

alter r1 396
tran 0.5n 1.2u 0 0.5n
let n2 = v(out)
let load = @iload[current]
wrdata damping_zeta70.txt n2 load

alter r1 1131
tran 0.5n 1.2u 0 0.5n
let n2 = v(out)
let load = @iload[current]
wrdata damping_zeta200.txt n2 load

alter r1 28.28
tran 0.5n 0.35u 0 0.5n
let n2 = v(out)
let load = @iload[current]
wrdata damping_truncated.txt n2 load
.endc
.end

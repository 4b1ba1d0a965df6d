* 1 ms ramp into an rc that steps coarsely, then holds fine steps with a 400 mhz sine on a capacitor from 999.5 us
VRAMP SUPPLY 0 pwl(0 0 1m 1.8)
R1 SUPPLY OUT 1k
C1 OUT 0 1n
VMARK MARK 0 pwl(0 0 999.5u 0 999.501u 1)
RMARK MARK 0 1k
VTRAIN TRAIN 0 sin(0 1 400meg 999.5u)
RTRAIN TRAIN TC 1k
CTRAIN TC 0 1p

.control
save v(out)
tran 10n 1.01m 0 1u
let fine_start = 1m
.include ../../bench/steps.inc
print coarsest
.endc
.end

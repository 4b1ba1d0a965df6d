* 1 ms ramp into an rc that steps coarsely, then lands on pulse corners 0.75 ns apart from 999.5 us
VRAMP SUPPLY 0 pwl(0 0 1m 1.8)
R1 SUPPLY OUT 1k
C1 OUT 0 1n
VTRAIN TRAIN 0 pulse(0 1 999.5u 0.75n 0.75n 0.75n 3n)
RTRAIN TRAIN 0 1k

.control
save v(out)
tran 10n 1.01m 0 1u
let fine_start = 1m
.include ../../bench/steps.inc
print coarsest
.endc
.end

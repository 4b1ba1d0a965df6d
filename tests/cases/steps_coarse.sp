* the same ramp without the pulse corners, which the step check must refuse
VRAMP SUPPLY 0 pwl(0 0 1m 1.8)
R1 SUPPLY OUT 1k
C1 OUT 0 1n

.control
save v(out)
tran 10n 1.01m 0 1u
let fine_start = 1m
.include ../../bench/steps.inc
print coarsest
.endc
.end

* 1 ms ramp into an rc that steps coarsely, then holds fine steps with the benches' train from 999.5 us
VRAMP SUPPLY 0 pwl(0 0 1m 1.8)
R1 SUPPLY OUT 1k
C1 OUT 0 1n
.param train_start = 999.5u
.include ../../bench/train.inc

.control
save v(out)
tran 10n 1.01m 0 1u
let fine_start = 999.5u
.include ../../bench/steps.inc
print coarsest
let points = length(time)
print points
.endc
.end

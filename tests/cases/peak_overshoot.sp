* q = 2 step to 0.8 V with a known 44.4% overshoot, then a move to 0.76 V that never comes back above the target
VSTEP SRC 0 pwl(0 0 5u 0 5.001u 0.8 20u 0.8 20.001u 0.76)
R1 SRC MID 79.58
L1 MID OUT 25.33u
C1 OUT 0 1n

.control
save v(out)
tran 1n 40u 0 1n
let target = 0.8
let peak_start = 5u
let peak_end = 20u
.include ../../bench/peak.inc
print peak_pct
let peak_start = 30u
let peak_end = 40u
.include ../../bench/peak.inc
print peak_pct
.endc
.end

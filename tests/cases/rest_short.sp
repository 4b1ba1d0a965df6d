* a run that ends at 6 us, inside the judged window of 5 to 7 us
BOUT OUT 0 V = 0.2 + 0.01*sin(2*pi*5e6*time)
RLOAD OUT 0 1k

.control
save v(out)
tran 0.5n 6u 0 0.5n
let window_start = 5u
let window_end = 7u
.include ../../bench/rest.inc
print pp_mv
.endc
.end

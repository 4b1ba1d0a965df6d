* three 7 us events on a 0.2 V line with known answers: a 5 MHz ring of 30 mV that decays with tau 1 us,
* a lasting 5 MHz cycle of 56 mV peak to peak, and a 40 mV blip that ends 0.1 us before the window
BOUT OUT 0 V = 0.2
+ + u(time)*u(7e-6 - time)*0.03*exp(-time/1e-6)*cos(2*pi*5e6*time)
+ + u(time - 7e-6)*u(14e-6 - time)*0.028*sin(2*pi*5e6*(time - 7e-6))
+ + u(time - 18.7e-6)*u(18.9e-6 - time)*0.04
RLOAD OUT 0 1k

.control
save v(out)
tran 0.5n 21u 0 0.5n
let event = 0
while event < 3
  let window_start = 7u*event + 5u
  let window_end = window_start + 2u
  .include ../../bench/rest.inc
  print pp_mv
  let event = event + 1
end
.endc
.end

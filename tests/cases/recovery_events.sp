* five events on a 0.8 V line with known answers: a rise back with tau 0.5 us, a dip back with tau 0.25 us,
* a move to 0.81 V that stays out of the 8 mV band, a lasting 40 mhz cycle of 20 mV, and a 5 mV blip
BOUT OUT 0 V = 0.8
+ + u(time - 2e-6)*0.05*exp(-(time - 2e-6)/0.5e-6)
+ - u(time - 7e-6)*0.03*exp(-(time - 7e-6)/0.25e-6)
+ + u(time - 12e-6)*u(17e-6 - time)*0.01*(1 - exp(-(time - 12e-6)/0.2e-6))
+ + u(time - 17e-6)*u(22e-6 - time)*0.01*sin(2*pi*40e6*(time - 17e-6))
+ + u(time - 22e-6)*0.005*exp(-(time - 22e-6)/0.1e-6)
RLOAD OUT 0 1k

.control
save v(out)
tran 0.5n 27u 0 0.5n
let target = 0.8
let band = 0.008
let event = 0
while event < 5
  let window_start = 2u + 5u*event
  let window_end = window_start + 4.99u
  .include ../../bench/recovery.inc
  print settle_us tail_mv
  let event = event + 1
end
.endc
.end

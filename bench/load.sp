* riba load steps, 100 uA sourced and sunk at out 0.8 V, g = 2
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.param vdd=1.8 cload=500p gcode=3

VIN SRC 0 0.4
.include drive.inc
.include dut.inc

* positive current is drawn out of out, so the amplifier sources it first and sinks it later
ILOAD OUT 0 pwl(0 0 0.2u 0 0.21u 100u 3.7u 100u 3.71u 0 7.2u 0 7.21u -100u 10.7u -100u 10.71u 0)

* judged against 0.8 V itself, not the level reached, so a lasting offset or cycle is a miss
.control
save v(out)
tran 0.5n 14.2u 0 0.5n
let target = 0.8
let band = 0.008
let event = 0
while event < 4
  let window_start = 0.2u + 3.5u*event
  let window_end = window_start + 3.49u
  .include recovery.inc
  print settle_us tail_mv
  let event = event + 1
end
.endc

* riba supply rejection against frequency, input referred, g = 1 and 2
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.param vdd=1.8 cload=500p gcode=0

VIN SRC 0 0.4
.include drive.inc
.include dut.inc
.param supply_ac=1

.control
save v(out)
set wr_singlescale
set wr_vecnames

* g = 1
ac dec 20 10 100meg
let psrr_db = -db(v(out))
wrdata psrr_g1.txt psrr_db
meas ac psrr_g1_1k_db find psrr_db at=1k
meas ac psrr_g1_100k_db find psrr_db at=100k
print psrr_g1_1k_db psrr_g1_100k_db

* g = 2
alterparam gcode = 3
reset
ac dec 20 10 100meg
let psrr_db = db(2) - db(v(out))
wrdata psrr_g2.txt psrr_db
meas ac psrr_g2_1k_db find psrr_db at=1k
meas ac psrr_g2_100k_db find psrr_db at=100k
print psrr_g2_1k_db psrr_g2_100k_db
.endc

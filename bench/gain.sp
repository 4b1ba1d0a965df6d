* riba gain error, slope from 0.25 to 0.55 V at each code
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.include ../circuits/riba_bias.spice
.include ../circuits/riba_core.spice
.include ../circuits/riba_stage2.spice
.include ../circuits/riba_output.spice
.include ../circuits/riba_divider.spice
.include ../circuits/riba_decode.spice
.param vdd=1.8 cload=500p gcode=0

VIN SRC 0 0.4
.include drive.inc
.include dut.inc

.control
save v(out)
dc vin 0.25 0.55 0.3
let error_g1_pct = 100*((v(out)[1] - v(out)[0])/0.3 - 1)
print error_g1_pct
alterparam gcode = 1
reset
dc vin 0.25 0.55 0.3
let error_g1p25_pct = 100*((v(out)[1] - v(out)[0])/(0.3*1.25) - 1)
print error_g1p25_pct
alterparam gcode = 2
reset
dc vin 0.25 0.55 0.3
let error_g1p5_pct = 100*((v(out)[1] - v(out)[0])/(0.3*1.5) - 1)
print error_g1p5_pct
alterparam gcode = 3
reset
dc vin 0.25 0.55 0.3
let error_g2_pct = 100*((v(out)[1] - v(out)[0])/(0.3*2) - 1)
print error_g2_pct
.endc

* riba input-referred noise at g = 1, in 0.4 V
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.param vdd=1.8 cload=500p gcode=0

VIN SRC 0 dc 0.4 ac 1
.include drive.inc
.include dut.inc

* referred to VIN, so the 1 kOhm source resistor's own 4 nV/rtHz is part of every figure.
* meas does not read noise plots, so the densities are taken at their points of the 20-a-decade grid
.control
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 20 10 10meg
setplot noise1
let density = inoise_spectrum
wrdata noise_density.txt density
if abs(frequency[40]/1e3 - 1) gt 1e-6
  echo Error: point 40 of the noise sweep is not 1 kHz
  quit 1
end
if abs(frequency[80]/1e5 - 1) gt 1e-6
  echo Error: point 80 of the noise sweep is not 100 kHz
  quit 1
end
let density_1k_nv = 1e9*density[40]
let density_100k_nv = 1e9*density[80]
print density_1k_nv density_100k_nv

* integrated from 10 Hz to 1 MHz
noise v(out) vin dec 20 10 1meg
setplot noise4
let total_uv = 1e6*inoise_total
print total_uv
.endc

* riba operating point of every mos, in at vin, gain code gcode
.include ../circuits/riba.spice
.include ../circuits/riba_amp.spice
.param vdd=1.8 vin=0.4 cload=500p gcode=0

VIN SRC 0 {vin}
.include drive.inc
.include dut.inc

* altshow prints one device a block with its whole name, where the default layout cuts names to 21 characters
.control
save v(out) v(src)
op
let in_v = v(src)
let out_v = v(out)
print in_v out_v
set altshow
echo headroom table begin
show m : id vgs vds vdsat vth
echo headroom table end
.endc

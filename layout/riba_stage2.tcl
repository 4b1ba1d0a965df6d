# finger width, length and finger count of each device
set m9  {4.5 0.25 1}
set m10 {10 1 2}
set xmh {4 0.5 1}
set xmd {0.42 0.15 1}
set clamp_source  {2 2 1}
set clamp_replica {4 0.5 3}
set clamp_unit    {1 0.5 1}
set clamp         {1 0.5 1}
set clamp_off     {0.42 0.15 1}

set ports {VDD VSS N1 N2 VBP ENB HOLD}
source layout/include/common.tcl
start riba_stage2

if {[lrange $clamp_unit 0 1] ne [lrange $clamp 0 1]} {
    error "xmrc and xmc must be drawn from one unit finger"
}

# pmos below nmos, so that the n2 trunk spans only the pmos row
region well VDD [list [concat \
    [fingers pfet_01v8 $clamp_source VBP VDD VC] \
    [fingers pfet_01v8 $m10 VBP VDD N2]]]

# the n2 devices at the right end of the row, by the n2 trunk
region substrate VSS [list [concat \
    [fingers nfet_01v8 $clamp_off HOLD VC VSS] \
    [fingers nfet_01v8 $clamp_replica VR VR VSS] \
    [fingers nfet_01v8_lvt $clamp_unit VC VC VR] \
    [fingers nfet_01v8 $xmd ENB N2 VSS] \
    [fingers nfet_01v8 $xmh HOLD N2 VSS] \
    [fingers nfet_01v8 $m9 N1 N2 VSS] \
    [fingers nfet_01v8_lvt $clamp VC VDD N2]]]

rings

# n2 trunk nearest the rows, then the other signals
trunks {N2 N1 VBP VDD VSS ENB HOLD VC VR} $ports [expr {$right + 6}]
finish riba_stage2

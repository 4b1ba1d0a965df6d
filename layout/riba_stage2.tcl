# finger width, length and finger count of each device
set m9  {4.5 0.25 1}
set m10 {10 1 2}
set xmh {4 0.5 1}
set xmd {0.42 0.15 1}

set ports {VDD VSS N1 N2 VBP ENB HOLD}
source layout/include/common.tcl
start riba_stage2

# pmos below nmos, so that the n2 trunk spans only the pmos row
region well VDD [list [fingers pfet_01v8 $m10 VBP VDD N2]]

region substrate VSS [list [concat \
    [fingers nfet_01v8 $xmd ENB N2 VSS] \
    [fingers nfet_01v8 $xmh HOLD N2 VSS] \
    [fingers nfet_01v8 $m9 N1 N2 VSS]]]

rings

# n2 trunk nearest the rows, then the other signals
trunks {N2 N1 VBP VDD VSS ENB HOLD} $ports [expr {$right + 6}]
finish riba_stage2

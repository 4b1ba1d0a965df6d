# finger width, length and finger count of each device
set driver     {8 0.5 1}
set diode      {7.56 0.18 1}
set pull_up    {7.56 0.18 5}
set pull_down  {5.625 0.25 3}
set disable_ng {0.42 0.15 1}
set disable_n1 {0.42 0.15 1}

set ports {VDD VSS N1 N2 OUT EN ENB}
# trunks from left to right, ng and n2 nearest the rows
set nets {NG N2 VDD OUT VSS N1 EN ENB}
source layout/include/common.tcl
start riba_output

# the kit states no current limit for its metals, so these widths carry the 2 mA of
# a large step at the usual estimates of 0.65 mA/um on m2 and 1.5 mA/um on m3
set straps {VDD 3.2 OUT 3.2 VSS 3.2}

if {[lrange $diode 0 1] ne [lrange $pull_up 0 1]} {
    error "m12 and m13 must be drawn from one unit finger"
}

# m13 with m12 near the middle and a dummy at each end, one orientation
lassign $diode w l
set dummy [list pfet_01v8 $w $l VDD VDD VDD]
set output [fingers pfet_01v8 $pull_up NG VDD OUT]
set output [linsert $output [expr {[llength $output] / 2}] {*}[fingers pfet_01v8 $diode NG VDD NG]]
region well VDD [list [concat [list $dummy] $output [list $dummy] [fingers pfet_01v8 $disable_ng EN VDD NG]]]

# m11 in a short row of its own next to the pmos, so that ng stays short
region substrate VSS [list \
    [fingers nfet_01v8 $driver N2 NG VSS] \
    [concat [fingers nfet_01v8 $pull_down N1 VSS OUT] [fingers nfet_01v8 $disable_n1 ENB N1 VSS]]]

rings
set trunk_left [expr {$right + 3}]
trunks $nets $ports $trunk_left
widen $nets $trunk_left
finish riba_output

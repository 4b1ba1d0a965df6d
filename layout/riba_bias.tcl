# finger width, length and finger count of each device, xmb for each of xmb1 to xmb4
set xma  {20 1 2}
set xmb  {20 1 8}
set xmp1 {10 2 1}
set xmp2 {10 2 1}
set xmp3 {10 2 2}
set xmp4 {10 2 1}
set xmn1 {14.25 8 2}
set xmn2 {1 2.5 1}
set xmn3 {13.5 8 1}
set xmp5 {4 2 1}
set xms1 {0.42 20 1}
set xms2 {10 0.5 1}
set xms3 {1 1 1}
set xms4 {1 1 1}
set xms5 {1 1 1}
set xmhd {10 0.5 1}
set xmd1 {0.42 0.15 1}
set xmd2 {0.42 0.15 1}
set xmd3 {0.42 0.15 1}
set xmd4 {0.42 0.15 1}
set xmd5 {0.42 0.15 1}
set xmd6 {0.42 0.15 1}

# resistor width, segment length and segment count, segments in series
set xr1 {1.41 82.2 1}
set xr2 {0.35 83.5 1}
set xrh {0.35 100 10}
set xrd {0.35 100 10}

# mim width, length and unit count
set xcd {22.4 22.4 1}

set ports {VDD VSS EN ENB VBP VBPC VBNC VBN HOLD}
# trunks from left to right, the mim's nets first
set nets {VBNC VBND VSS HOLD NX NR VBP SX PX VBPC VBN EN ENB VDD}
source layout/include/common.tcl
start riba_bias

# matched devices share one unit finger
foreach {a b} {xma xmb xmp1 xmp2 xmp1 xmp3 xmp1 xmp4} {
    if {[lrange [set $a] 0 1] ne [lrange [set $b] 0 1]} {
        error "$a and $b must be drawn from one unit finger"
    }
}

# groups of {finger count} from the centre out, half of each group to either side
proc symmetric {groups} {
    set left {}
    set middle {}
    set right {}
    foreach {finger count} $groups {
        for {set i 0} {$i < $count / 2} {incr i} {
            set left [linsert $left 0 $finger]
            lappend right $finger
        }
        if {$count % 2 == 0} continue
        if {$middle eq {}} {
            set middle [list $finger]
        } elseif {[llength $left] <= [llength $right]} {
            set left [linsert $left 0 $finger]
        } else {
            lappend right $finger
        }
    }
    concat $left $middle $right
}

# row adds a tap every 24 um counted from its left end, which would leave a common-centroid row
# lopsided, so the taps are placed here at both ends and every few fingers out from the centre
proc tapped {fingers net} {
    set most [expr {int(22 / ([lindex $fingers 0 2] + 1.08))}]
    set count [llength $fingers]
    set cuts {}
    if {$count > $most} {
        for {set cut [expr {$count / 2}]} {$cut > 0} {incr cut -$most} {
            lappend cuts $cut [expr {$count - $cut}]
        }
    }
    set tap [list tap 0 0 $net $net $net]
    set result [list $tap]
    foreach finger $fingers i [indices $fingers] {
        if {$i in $cuts} { lappend result $tap }
        lappend result $finger
    }
    return $result
}

proc unit {model size gate left right} {
    lassign $size w l
    list $model $w $l $gate $left $right
}

# beta multiplier, xma at the quarter points of xmb1 to xmb4
set half [expr {2 * [lindex $xmb 2]}]
set beta [symmetric [list \
    [unit nfet_01v8 $xmb NX VBP NR] $half \
    [unit nfet_01v8 $xma NX NX VSS] [lindex $xma 2] \
    [unit nfet_01v8 $xmb NX VBP NR] $half]]
set dummy [unit nfet_01v8 $xma VSS VSS VSS]

# start-up and hold, power-down, beta multiplier, then the diodes next to the pmos, so that vbnc,
# whose capacitance takes inner-loop margin through the cascode gates, stays short
region substrate VSS [list \
    [concat \
        [fingers nfet_01v8 $xmhd VBND HOLD VSS] \
        [fingers nfet_01v8 $xms2 VBN SX VSS] \
        [fingers nfet_01v8 $xms3 SX VBP NX] \
        [fingers nfet_01v8 $xms4 SX VDD VBN] \
        [fingers nfet_01v8 $xms5 SX VBPC VSS]] \
    [concat \
        [fingers nfet_01v8 $xmd3 ENB VBN VSS] \
        [fingers nfet_01v8 $xmd5 ENB NX VSS] \
        [fingers nfet_01v8 $xmd6 ENB SX VSS]] \
    [tapped [concat [list $dummy] $beta [list $dummy]] VSS] \
    [concat \
        [fingers nfet_01v8 $xmn1 VBN VBN VSS] \
        [fingers nfet_01v8 $xmn3 VBN VBPC VSS] \
        [fingers nfet_01v8 $xmd4 ENB VBNC VSS] \
        [fingers nfet_01v8 $xmn2 VBNC VBNC VSS]]]

# pmos mirror, xmp1 and xmp2 at the centre of xmp3, and xmp4 at the trunk end to keep vbnc short
set mirror [concat \
    [symmetric [list \
        [unit pfet_01v8 $xmp1 VBP VBP VDD] [lindex $xmp1 2] \
        [unit pfet_01v8 $xmp2 VBP NX VDD] [lindex $xmp2 2] \
        [unit pfet_01v8 $xmp3 VBP VBN VDD] [lindex $xmp3 2]]] \
    [fingers pfet_01v8 $xmp4 VBP VBNC VDD]]
set dummy [unit pfet_01v8 $xmp1 VDD VDD VDD]

region well VDD [list \
    [tapped [concat [list $dummy] $mirror [list $dummy]] VDD] \
    [concat \
        [fingers pfet_01v8 $xms1 ENB SX VDD] \
        [fingers pfet_01v8 $xmd1 EN VBP VDD] \
        [fingers pfet_01v8 $xmd2 EN VBPC VDD] \
        [fingers pfet_01v8_lvt $xmp5 PX PX VDD]]]

rings

# upright resistor segments with their top heads in line, each {size first last} chained
# in series from its first net at the top, so an even count has both ends at the top
proc bank {top resistors} {
    global x0
    set above {}
    set below {}
    foreach resistor $resistors {
        lassign $resistor size first last
        lappend above $first
        if {[lindex $size 2] % 2} { lappend below $last } else { lappend above $last }
    }
    foreach net $above i [indices $above] {
        set bus($net) [expr {$top - $i * 1.6}]
    }
    set head [expr {$top - [llength $above] * 1.6}]
    set x $x0
    set width 0
    set lowest $head
    set ends {}
    foreach resistor $resistors {
        lassign $resistor size first last
        lassign $size w l count
        set cy [expr {$head - 2.05 - $l / 2.0}]
        set upper [expr {$cy + $l / 2.0 + 1.4}]
        set lower [expr {$cy - $l / 2.0 - 1.4}]
        set lowest [expr {min($lowest, $lower)}]
        set model sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$x + ($width + $w) / 2.0 + 2}]
            set width $w
            place $x $cy $model w $w l $l guard 0
            if {$i == 0} {
                lappend ends [list $first $x $upper]
            } else {
                set end [expr {$i % 2 ? $lower : $upper}]
                rect m1 [expr {$previous - 0.18}] [expr {$end - 0.18}] [expr {$x + 0.18}] [expr {$end + 0.18}]
            }
            set previous $x
        }
        lappend ends [list $last $x [expr {$count % 2 ? $lower : $upper}]]
    }
    foreach net $below i [indices $below] {
        set bus($net) [expr {$lowest - 1.6 - $i * 1.6}]
    }
    foreach end $ends {
        lassign $end net x y
        connect $net $x $bus($net) $y
    }
    list $head [expr {$x + $width / 2.0 + 1}]
}

lassign [bank -3 [list \
    [list $xr1 NR VSS] \
    [list $xr2 PX VBPC] \
    [list $xrh EN HOLD] \
    [list $xrd VBN VBND]]] bank_top bank_right

# mim units, the generator joins only those of a column
proc mim {size x top net bottom} {
    global bars
    lassign $size w l units
    for {set columns 1} {$columns * $columns <= $units} {incr columns} {
        if {$units % $columns == 0} { set across $columns }
    }
    set columns $across
    set rows [expr {$units / $columns}]
    set dx [expr {$w + 3.06}]
    set dy [expr {$l + 1.6}]
    set edge [expr {$rows * $dy / 2.0}]
    set cx [expr {$x + $columns * $dx / 2.0}]
    set cy [expr {$top - $edge - 2}]
    place $cx $cy sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx $columns ny $rows
    for {set j 0} {$j < $columns} {incr j} {
        set plate [expr {$cx + ($j - ($columns - 1) / 2.0) * $dx - 0.73}]
        set contact [expr {$plate + $w / 2.0 + 1.4}]
        rect m4 [expr {$plate - 0.26}] $cy [expr {$plate + 0.26}] [expr {$cy + $edge + 1}]
        rect m4 [expr {$contact - 0.26}] [expr {$cy - $edge - 1}] [expr {$contact + 0.26}] $cy
    }
    set end [expr {$cx - ($columns - 1) * $dx / 2.0 - 0.99}]
    lappend bars [list $net [expr {$cy + $edge + 1.6}] $end]
    lappend bars [list $bottom [expr {$cy - $edge - 1.6}] $end]
    expr {$x + $columns * $dx}
}

# mim beside the resistors, under the nmos
set mim_right [mim $xcd [expr {$bank_right + 4}] $bank_top VBND VSS]
set trunk_left [expr {max($right + 6, $mim_right + 4)}]

# trunks draws a bar from its trunk to the right only, so the bars left to the mim are drawn here
set bars [lmap bar $bars {
    lassign $bar net y end
    set x [expr {$trunk_left + [lsearch $nets $net] * $trunk_pitch + 0.3}]
    rect m4 $end [expr {$y - 0.6}] $x [expr {$y + 0.6}]
    list $net $y $x
}]

trunks $nets $ports $trunk_left
finish riba_bias

# finger width, length and finger count of each switch
set switch {4 0.15 1}

# resistor unit width and length
set unit {5.73 18.3}

# mim unit side and unit count
set lead {26 3}

# string units from left to right, with the two sections at each switched tap centred on the row as
# nearly as the counts allow. unit 1 is at the right end, next to the trunks, so that the vss and out
# ends of the string stay short
set order {8 9 10 11 12 13 14 27 26 25 24 23 18 17 16 15 19 20 21 22 28 29 30 7 6 5 4 3 2 1}
set switches {S0 30 S1 24 S2 20 S3 15}

# resistance of each jump track, on m3 and m4 in parallel at 0.0235 ohm per square
set track_ohms 0.25

set units [llength $order]
set ports {VSS OUT FB S0 S1 S2 S3}
set nets {OUT VSS FB S0 S1 S2 S3}
source layout/include/common.tcl
start riba_divider

lassign $unit width length
set step [expr {$width + 2}]
set last [expr {$units + 1}]
set generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]

# half width and edges of the metal on a unit's head, from the unit's centre
set side [expr {$width / 2.0 - 0.02}]
set inner [expr {$length / 2.0 - 0.025}]
set outer [expr {$length / 2.0 + 2.02}]

proc slot {unit} {
    global order
    expr {[lsearch $order $unit] + 1}
}

proc column {slot} {
    global step
    expr {$slot * $step}
}

# y of a head edge, up for odd taps and down for even ones
proc head {tap edge} {
    expr {$tap % 2 ? $edge : -$edge}
}

# string and dummies
for {set slot 0} {$slot <= $last} {incr slot} {
    place [column $slot] 0 $generator w $width l $length guard 0
}

# ring and trunks are placed from the row's width
set ring_left [expr {-$width / 2.0 - 1.5}]
set ring_right [expr {[column $last] + $width / 2.0 + 1.5}]
set trunk_left [expr {$ring_right + 6}]

# links: neighbours strapped on m1, the rest on tracks above and below the row
set tracks {}
set drops {}
for {set tap 1} {$tap <= $units} {incr tap} {
    set a [column [slot $tap]]
    set b [expr {$tap == $units ? $trunk_left + 1 - $side : [column [slot [expr {$tap + 1}]]]}]
    if {$tap == $units || abs($a - $b) > 1.5 * $step} {
        lappend tracks [list [expr {abs($b - $a)}] $tap $a $b]
        continue
    }
    rect m1 $a [head $tap $inner] $b [head $tap $outer]
    if {$tap in [dict values $switches]} {
        lappend drops [list $tap [expr {($a + $b) / 2.0}] [expr {([head $tap $inner] + [head $tap $outer]) / 2.0}]]
    }
}

# shortest tracks nearest the row, so that a riser seldom crosses another track
set lanes {}
set reach(1) $outer
set reach(-1) $outer
foreach track [lsort -real -index 0 $tracks] {
    lassign $track span tap a b
    set sign [expr {$tap % 2 ? 1 : -1}]
    set thickness [expr {max(3.0, ceil(($span + 2 * $side) * 0.0235 / $track_ohms))}]
    set near [expr {$reach($sign) + 1}]
    set reach($sign) [expr {$near + $thickness}]
    lappend lanes [list $tap [expr {min($a, $b) - $side}] [expr {max($a, $b) + $side}] $sign $near $reach($sign)]
}

# the length of a riser left free by the other tracks
proc gaps {own x sign from to} {
    global lanes side
    set result [list [list $from $to]]
    foreach lane $lanes {
        lassign $lane tap x1 x2 other near far
        if {$tap == $own || $other != $sign || $x + $side + 1 < $x1 || $x - $side - 1 > $x2 || $near >= $to} continue
        set cut {}
        foreach gap $result {
            lassign $gap lo hi
            if {$lo < $near - 0.5} { lappend cut [list $lo [expr {min($hi, $near - 0.5)}]] }
            if {$hi > $far + 0.5} { lappend cut [list [expr {max($lo, $far + 0.5)}] $hi] }
        }
        set result $cut
    }
    return $result
}

# tracks on m3 and m4, and each unit end up to its track on m1 to m4, with m1 and m2 alone where it
# crosses another track; vias stay at the ends of each piece, because magic extracts a stack of vias
# along a whole wire with more resistance than the plain metals
foreach lane $lanes {
    lassign $lane tap x1 x2 sign near far
    set stop [expr {$tap == $units ? 3 : 0}]
    rect m3 $x1 [expr {$sign * $near}] $x2 [expr {$sign * $far}]
    rect m4 $x1 [expr {$sign * $near}] [expr {$x2 - $stop}] [expr {$sign * $far}]
    set ends [list [expr {$x1 + $side}]]
    if {$tap == $units} {
        dict set buses [list OUT [expr {$sign * ($near + $far) / 2.0}]] [expr {$trunk_left - 0.3}]
    } else {
        lappend ends [expr {$x2 - $side}]
    }
    foreach x $ends {
        set x1 [expr {$x - $side}]
        set x2 [expr {$x + $side}]
        foreach layer {m1 m2} {
            rect $layer $x1 [expr {$sign * $inner}] $x2 [expr {$sign * $far}]
        }
        foreach {lo hi} [list $inner $outer $near $far] {
            rect via1 $x1 [expr {$sign * $lo}] $x2 [expr {$sign * $hi}]
        }
        set pads [list $near $far]
        foreach gap [gaps $tap $x $sign [expr {$outer + 0.5}] $far] {
            lassign $gap lo hi
            if {$hi - $lo < 1.2} continue
            foreach layer {m3 m4} {
                rect $layer $x1 [expr {$sign * $lo}] $x2 [expr {$sign * $hi}]
            }
            lappend pads $lo [expr {$lo + 1}] [expr {$hi - 1}] $hi
        }
        foreach {lo hi} $pads {
            rect via3 $x1 [expr {$sign * $lo}] $x2 [expr {$sign * $hi}]
            rect via2 [expr {$x1 + 0.1}] [expr {$sign * ($lo + 0.1)}] [expr {$x2 - 0.1}] [expr {$sign * ($hi - 0.1)}]
        }
    }
}

set ring_top [expr {$reach(1) + 1.5}]
set ring_bottom [expr {-$reach(-1) - 1.5}]
ring $ring_left $ring_bottom $ring_right $ring_top psc psd VSS

# dummies and the string's vss end to the ring
foreach sign {1 -1} {
    rect m1 $ring_left [expr {$sign * $inner}] [column 0] [expr {$sign * $outer}]
}
rect m1 [column $last] $inner $ring_right $outer
set vss_end [column [slot 1]]
rect via1 [expr {$vss_end - $side}] [expr {-$outer}] $ring_right [expr {-$inner}]
set vss_bus [expr {-($inner + $outer) / 2.0}]
dict set buses [list VSS $vss_bus] $vss_end
lappend wide [list VSS $vss_bus [expr {$outer - $inner}]]

# switches under their taps, gates to buses above, fb and out to buses below
lassign $switch w l count
set finger_pitch [expr {$l + 1.08}]
set strap [expr {min(0.36, $l + 0.14)}]
set switch_top [expr {$ring_bottom - 3}]
set gates [dict keys $switches]
set device_top [expr {$switch_top - 2.6 - [llength $gates] * $pitch}]
set bottom [expr {$device_top - $w - 1.5}]
set cy [expr {$bottom + $w / 2.0 + 0.2}]
set end [expr {min($cy - $w / 2.0 + 0.5, $cy - 0.18)}]
set tap_bus [expr {$bottom - 2.6}]
set fb_bus [expr {$tap_bus - 1.6}]
set out_bus [expr {$fb_bus - 1.6}]
set switch_bottom [expr {$out_bus - 3}]
set drop_x($units) [column [slot $units]]
foreach drop $drops {
    lassign $drop tap x y
    set drop_x($tap) $x

    # down on m2 past the tracks and the ring, then on m3 over the gate buses; t15 starts on top
    # and passes between its two units
    set turn [expr {$ring_bottom - 1.5}]
    rect via1 [expr {$x - 0.4}] [expr {$y - 0.6}] [expr {$x + 0.4}] [expr {$y + 0.6}]
    rect m2 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $turn
    rect via2 [expr {$x - 0.4}] [expr {$turn - 0.4}] [expr {$x + 0.4}] [expr {$turn + 0.4}]
    rect m3 [expr {$x - 0.4}] $turn [expr {$x + 0.4}] [expr {$tap_bus - 0.3}]
    via via2 $x $tap_bus 0.28
}
set switch_left 1e9
set switch_right -1e9
foreach {gate tap} $switches {
    set x $drop_x($tap)
    set gate_bus [expr {$device_top + 0.5 + [lsearch $gates $gate] * $pitch}]
    set sources {}
    for {set i 0} {$i < $count} {incr i} {
        set cx [expr {$x + ($i - ($count - 1) / 2.0) * $finger_pitch}]
        place $cx $cy sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1
        connect $gate $cx $gate_bus [expr {$cy + $w / 2.0 + 0.05}]
        connect FB [expr {$cx - $l / 2.0 - 0.145}] $fb_bus $end $strap
        set source [expr {$cx + $l / 2.0 + 0.145}]
        lappend sources $source
        if {$tap == $units} {
            connect OUT $source $out_bus $end $strap
        } else {
            # the tap's bus stays local, off the trunks
            connect t$tap $source $tap_bus $end $strap
            dict unset buses [list t$tap $tap_bus]
        }
    }
    if {$tap != $units} {
        rect m2 [expr {min($x, [lindex $sources 0]) - 0.3}] [expr {$tap_bus - 0.2}] \
            [expr {max($x, [lindex $sources end]) + 0.3}] [expr {$tap_bus + 0.2}]
    }
    set switch_left [expr {min($switch_left, [lindex $sources 0] - $finger_pitch)}]
    set switch_right [expr {max($switch_right, [lindex $sources end])}]
}
ring [expr {$switch_left - 2}] $switch_bottom [expr {$switch_right + 2}] $switch_top psc psd VSS

# lead capacitor, one row of mim units under the switches
proc mim {size x y top bottom} {
    global bars
    lassign $size side units
    set dx [expr {$side + 3.06}]
    set edge [expr {($side + 1.6) / 2.0}]
    set cy [expr {$y - $edge - 3}]
    place $x $cy sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side nx $units ny 1

    # the generator joins the units of a column only; this joins the columns
    for {set j 0} {$j < $units} {incr j} {
        set plate [expr {$x + ($j - ($units - 1) / 2.0) * $dx - 0.73}]
        set contact [expr {$plate + $side / 2.0 + 1.4}]
        rect m4 [expr {$plate - 0.26}] $cy [expr {$plate + 0.26}] [expr {$cy + $edge + 1}]
        rect m4 [expr {$contact - 0.26}] [expr {$cy - $edge - 1}] [expr {$contact + 0.26}] $cy
        if {$j == 0} {
            set first_plate [expr {$plate - 0.26}]
            set first_contact [expr {$contact - 0.26}]
        }
    }
    lappend bars [list $top [expr {$cy + $edge + 1.6}] $first_plate]
    lappend bars [list $bottom [expr {$cy - $edge - 1.6}] $first_contact]
}

mim $lead [expr {($switch_left + $switch_right) / 2.0}] [expr {$switch_bottom - 2}] FB OUT

trunks $nets $ports $trunk_left
widen $nets $trunk_left

# trunks draws each bar from its trunk away to the right; these bars come from the left
foreach bar $bars {
    lassign $bar net y
    set x [expr {$trunk_left + [lsearch $nets $net] * $trunk_pitch}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.6}] [expr {$x + 0.3}] [expr {$y + 0.6}]
}
finish riba_divider

set pitch 1.6
set trunk_pitch 3
set buses {}
set bars {}
set x0 0
set y 0
set right 0
set regions {}
set straps {}
set wide {}
set trunk_width 2

proc start {cell} {
    file mkdir build/layout
    load $cell -silent
    units microns
}

proc at {x} { format %.3f [expr {round($x * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}

proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {x y args} {
    global cells
    if {![info exists cells($args)]} {
        box values 0 0 0 0
        magic::gencell [lindex $args 0] scratch {*}[lrange $args 1 end]
        select cell scratch
        set cells($args) [instance list celldef]
        delete
    }
    getcell $cells($args) child 0 0 parent [at $x] [at $y]
}

proc indices {list} {
    set result {}
    for {set i 0} {$i < [llength $list]} {incr i} { lappend result $i }
    return $result
}

# m1 from a device terminal at height end to the bus of its net at height y
proc connect {net x y end {width 0.36} {height 0.26}} {
    global buses
    set half [expr {$width / 2.0}]
    set reach [expr {$height / 2.0 + 0.12}]
    rect m1 [expr {$x - $half}] [expr {min($y - $reach, $end)}] [expr {$x + $half}] [expr {max($y + $reach, $end)}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $height / 2.0}] [expr {$x + 0.13}] [expr {$y + $height / 2.0}]
    set key [list $net $y]
    if {![dict exists $buses $key] || [dict get $buses $key] > $x} {
        dict set buses $key $x
    }
}

# row of one-finger devices {model w l gate left right}, gates to m2 buses above and sources
# and drains to m2 buses below; returns its top and right. source and drain straps stay
# 0.14 um apart on fingers shorter than 0.3 um and stop at mid-diffusion on fingers narrower
# than 1.4 um, and the nets in straps get wide buses with a via column at every terminal
proc row {x y fingers} {
    global pitch straps wide
    set gates {}
    set channels {}
    set height 0
    foreach finger $fingers {
        lassign $finger model w l gate left right
        if {$model eq "gap"} continue
        if {$gate ni $gates} { lappend gates $gate }
        foreach net [list $left $right] { if {$net ni $channels} { lappend channels $net } }
        set height [expr {max($height, $w)}]
    }
    set offset 0
    foreach net $channels {
        set width [expr {[dict exists $straps $net] ? [dict get $straps $net] : 0.4}]
        set bus($net) [expr {$y + $offset + 0.3 + $width / 2.0}]
        set column($net) [expr {max(0.26, $width - 0.2)}]
        set offset [expr {$offset + $width + 1.2}]
        if {$width > 0.4} { lappend wide [list $net $bus($net) $width] }
    }
    set bottom [expr {$y + $offset + 1.5}]
    set top [expr {$bottom + $height + 1.5}]
    set last_tap $x
    foreach finger [concat $fingers tap] {
        lassign $finger model w l gate left right
        if {$model eq "tap" || ($model ne "gap" && $x + $l + 1.08 - $last_tap > 24)} {
            tap [expr {$x + 1}] $bottom [expr {$bottom + $height}]
            set x [expr {$x + 2}]
            set last_tap $x
        }
        if {$model in {gap tap}} {
            set x [expr {$x + 2}]
            continue
        }
        set cx [expr {$x + $l / 2.0 + 0.54}]
        set cy [expr {$bottom + $w / 2.0 + 0.2}]
        place $cx $cy sky130::sky130_fd_pr__$model w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1

        set gate_bus [expr {$top + 0.5 + [lsearch $gates $gate] * $pitch}]
        connect $gate $cx $gate_bus [expr {$cy + $w / 2.0 + 0.05}]
        set strap [expr {min(0.36, $l + 0.14)}]
        set end [expr {min($cy - $w / 2.0 + 0.5, $cy - 0.18)}]
        foreach net [list $left $right] side {-1 1} {
            connect $net [expr {$cx + $side * ($l / 2.0 + 0.145)}] $bus($net) $end $strap $column($net)
        }
        set x [expr {$x + $l + 1.08}]
    }
    list [expr {$top + [llength $gates] * $pitch + 1}] $x
}

# well or substrate tap along a row, so that no diffusion lies 15 um or more from one
proc tap {x y1 y2} {
    global tap_layers
    lassign $tap_layers contact diffusion
    rect $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect $diffusion [expr {$x - 0.085}] [expr {$y1 - 0.12}] [expr {$x + 0.085}] [expr {$y2 + 0.12}]
}

# count fingers of a and count of b, in the order abba abba
proc abba {count a b} {
    set result {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend result [expr {(($i + 1) / 2) % 2 ? $b : $a}]
    }
    return $result
}

proc fingers {model size gate left right} {
    lassign $size w l count
    lrepeat $count [list $model $w $l $gate $left $right]
}

proc matched {model size a b} {
    lassign $size w l count
    abba $count [list $model $w $l {*}$a] [list $model $w $l {*}$b]
}

# two rows, the second one mirrored, for a common centroid; one row for an odd count
proc centroid {model size a b} {
    lassign $size w l count
    if {$count % 2} {
        return [list [matched $model $size $a $b]]
    }
    set half [list $w $l [expr {$count / 2}]]
    list [matched $model $half $a $b] [matched $model $half $b $a]
}

# tap ring on li and m1 along a box, tied to its net at the lower right corner
proc ring {x1 y1 x2 y2 contact diffusion net} {
    global buses
    box values [at $x1] [at $y1] [at $x2] [at $y2]
    units internal
    sky130::guard_ring_draw $contact $diffusion
    units microns
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect m1 [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        rect mcon [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
    }
    set x [expr {$x2 - 1}]
    rect m1 [expr {$x - 0.25}] [expr {$y1 - 0.25}] [expr {$x + 0.25}] [expr {$y1 + 0.25}]
    via via1 $x $y1 0.26
    dict set buses [list $net $y1] $x
}

# rows inside a tap ring, and inside an n-well for pmos
proc region {well net rows} {
    global x0 y right regions tap_layers
    set tap_layers [expr {$well eq "well" ? {nsc nsd} : {psc psd}}]
    set start $y
    set end $x0
    set y [expr {$y + 2.5}]
    foreach fingers $rows {
        lassign [row $x0 $y $fingers] y row_end
        set end [expr {max($end, $row_end)}]
    }
    set y [expr {$y + 1}]
    lappend regions [list $well $net $start $y $end]
    set right [expr {max($right, $end)}]
    set y [expr {$y + 5}]
}

# n-well and tap ring around every region
proc rings {} {
    global x0 regions
    foreach region $regions {
        lassign $region well net y1 y2 end
        set x1 [expr {$x0 - 2}]
        set x2 [expr {$end + 1.5}]
        if {$well eq "well"} {
            rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
            ring $x1 $y1 $x2 $y2 nsc nsd $net
        } else {
            ring $x1 $y1 $x2 $y2 psc psd $net
        }
    }
}

# trunks on m3 from their lowest to their highest tap, buses on m2, mim bars on m4,
# then the ports in the schematic's order at the top of their trunks
proc trunks {nets ports left} {
    global buses bars trunk_pitch
    foreach net $nets i [indices $nets] {
        set trunk($net) [expr {$left + $i * $trunk_pitch}]
    }
    dict for {bus start} $buses {
        lassign $bus net y
        rect m2 [expr {$start - 0.3}] [expr {$y - 0.2}] [expr {$trunk($net) + 0.3}] [expr {$y + 0.2}]
        via via2 $trunk($net) $y 0.28
        lappend taps($net) $y
    }
    foreach bar $bars {
        lassign $bar net y end
        rect m4 [expr {$trunk($net) - 0.3}] [expr {$y - 0.6}] $end [expr {$y + 0.6}]
        via via3 $trunk($net) $y 0.32
        lappend taps($net) $y
    }
    foreach net $nets {
        set low [expr {[tcl::mathfunc::min {*}$taps($net)] - 0.6}]
        set high($net) [expr {max([tcl::mathfunc::max {*}$taps($net)], $low + 3) + 0.6}]
        rect m3 [expr {$trunk($net) - 0.3}] $low [expr {$trunk($net) + 0.3}] $high($net)
    }
    foreach net $ports {
        box values [at [expr {$trunk($net) - 0.3}]] [at [expr {$high($net) - 1.5}]] \
            [at [expr {$trunk($net) + 0.3}]] [at $high($net)]
        label $net center metal3
        port make
    }
}

proc finish {cell} {
    select top cell
    puts "$cell [box size] um"
    gds write build/layout/$cell.gds
    quit -noprompt
}

# wide buses, via arrays and trunks over what trunks drew, up to the same top
proc widen {nets left} {
    global buses wide trunk_pitch trunk_width
    set half [expr {$trunk_width / 2.0}]
    foreach bus $wide {
        lassign $bus net y width
        set x [expr {$left + [lsearch $nets $net] * $trunk_pitch}]
        set y1 [expr {$y - $width / 2.0}]
        set y2 [expr {$y + $width / 2.0}]
        rect m2 [expr {[dict get $buses [list $net $y]] - 0.3}] $y1 [expr {$x + $half}] $y2
        rect via2 [expr {$x - $half + 0.1}] [expr {$y1 + 0.1}] [expr {$x + $half - 0.1}] [expr {$y2 - 0.1}]
        lappend low($net) $y1
    }
    foreach net [array names low] {
        set taps {}
        dict for {bus start} $buses {
            if {[lindex $bus 0] eq $net} { lappend taps [lindex $bus 1] }
        }
        set high [expr {max([tcl::mathfunc::max {*}$taps], [tcl::mathfunc::min {*}$taps] + 2.4) + 0.6}]
        set x [expr {$left + [lsearch $nets $net] * $trunk_pitch}]
        rect m3 [expr {$x - $half}] [tcl::mathfunc::min {*}$low($net)] [expr {$x + $half}] $high
    }
}

# finger width, length and finger count of each device
set tail           {16 2 4}
set input_pair     {30 3 10}
set sink           {50 8 6}
set cascode        {30 0.5 5}
set mirror         {32 8 4}
set mirror_cascode {45 2 8}
set gma_sink       {5.4 0.25 1}

# ra width and length
set ra {1.41 13}

# mim unit side and unit count
set cm1 {28.6 6}
set cm2 {28.6 6}

set ports {VDD VSS INP INN OUT N1 N2 VBP VBPC VBNC VBN}
set nets [concat $ports {TAIL FA NB NM PA PB NA}]
source layout/include/common.tcl
start riba_core

region substrate VSS [concat \
    [centroid nfet_01v8 $sink {VBN VSS FA} {VBN VSS NB}] \
    [list [concat [matched nfet_01v8 $cascode {VBNC FA NM} {VBNC NB N1}] gap [fingers nfet_01v8 $gma_sink N1 VSS NA]]]]

# dummies have gate, source and drain on the well, so that netgen drops them
lassign $input_pair w l
set dummy [list pfet_01v8_lvt $w $l TAIL TAIL TAIL]
set rows {}
foreach fingers [centroid pfet_01v8_lvt $input_pair {INN TAIL FA} {INP TAIL NB}] {
    lappend rows [list $dummy {*}$fingers $dummy]
}
region well TAIL $rows

region well VDD [concat \
    [list [matched pfet_01v8_lvt $mirror_cascode {VBPC PA NM} {VBPC PB N1}]] \
    [centroid pfet_01v8_lvt $mirror {NM VDD PA} {NM VDD PB}] \
    [list [fingers pfet_01v8 $tail VBP VDD TAIL]]]

rings

# ra under the sinks, with its na end up and its ends on buses of their own
# capacitance on na costs inner-loop margin at 100 pF, and ra above the wells ran na's trunk the whole height
lassign $ra w l
set cx [expr {$x0 + 2}]
set cy [expr {-$l / 2.0 - 6}]
place $cx $cy sky130::sky130_fd_pr__res_high_po_1p41 w $w l $l guard 0
foreach net {VDD NA} side {-1 1} {
    set end [expr {$cy + $side * ($l / 2.0 + 1.4)}]
    connect $net $cx $end $end
}

# compensation, mim arrays right of the trunks
set trunk_left [expr {$right + 6}]
set mim_left [expr {$trunk_left + [llength $nets] * $trunk_pitch + 6}]

proc mim {size x y top bottom} {
    global bars
    lassign $size side units
    for {set columns 1} {$columns * $columns <= $units} {incr columns} {
        if {$units % $columns == 0} { set across $columns }
    }
    set columns $across
    set rows [expr {$units / $columns}]
    set dx [expr {$side + 3.06}]
    set dy [expr {$side + 1.6}]
    set edge [expr {$rows * $dy / 2.0}]
    set cx [expr {$x + $columns * $dx / 2.0}]
    set cy [expr {$y + $edge + 3}]
    place $cx $cy sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side nx $columns ny $rows

    # the generator joins the units of a column only; this joins the columns
    for {set j 0} {$j < $columns} {incr j} {
        set plate [expr {$cx + ($j - ($columns - 1) / 2.0) * $dx - 0.73}]
        set contact [expr {$plate + $side / 2.0 + 1.4}]
        rect m4 [expr {$plate - 0.26}] $cy [expr {$plate + 0.26}] [expr {$cy + $edge + 1}]
        rect m4 [expr {$contact - 0.26}] [expr {$cy - $edge - 1}] [expr {$contact + 0.26}] $cy
    }
    lappend bars [list $top [expr {$cy + $edge + 1.6}] [expr {$contact + 0.26}]]
    lappend bars [list $bottom [expr {$cy - $edge - 1.6}] [expr {$contact + 0.26}]]
    expr {$cy + $edge + 3}
}

set cm1_bottom [mim $cm2 $mim_left 0 N2 NA]
mim $cm1 $mim_left $cm1_bottom NB OUT

trunks $nets $ports $trunk_left
finish riba_core

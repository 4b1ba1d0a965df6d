# finger width, length and finger count of each device
set inverter_p {1 0.15 1}
set inverter_n {0.42 0.15 1}
set nor_p      {1 0.15 1}
set nor_n      {0.42 0.15 1}
set enable_p   {1 0.15 1}
set enable_n   {0.42 0.15 1}

set ports {VDD VSS G0 G1 EN S0 S1 S2 S3 ENB}
set nets [concat {g0b g1b} $ports]
source layout/include/common.tcl
start riba_decode

# trunks at half the usual pitch, as logic nets carry no current
set trunk_pitch 1.5

# connect also records each terminal along its bus, for the series nodes below
set terminals {}
rename connect bus_connect
proc connect {net x y end args} {
    global terminals
    dict lappend terminals [list $net $y] $x
    bus_connect $net $x $y $end {*}$args
}

# each column: gate, pmos ends and size, nmos ends and size
set columns [list \
    [list G0  VDD g0b $inverter_p  g0b VSS $inverter_n] \
    [list G1  VDD g1b $inverter_p  g1b VSS $inverter_n] \
    [list G1  VDD p0  $nor_p       S0  VSS $nor_n] \
    [list G0  p0  S0  $nor_p       S0  VSS $nor_n] \
    [list G1  VDD p1  $nor_p       S1  VSS $nor_n] \
    [list g0b p1  S1  $nor_p       S1  VSS $nor_n] \
    [list g1b VDD p2  $nor_p       S2  VSS $nor_n] \
    [list G0  p2  S2  $nor_p       S2  VSS $nor_n] \
    [list g1b VDD p3  $nor_p       S3  VSS $nor_n] \
    [list g0b p3  S3  $nor_p       S3  VSS $nor_n] \
    [list EN  VDD ENB $enable_p    ENB VSS $enable_n]]

set pmos {}
set nmos {}
foreach column $columns {
    lassign $column gate p_left p_right p_size n_left n_right n_size
    lappend pmos {*}[fingers pfet_01v8 $p_size $gate $p_left $p_right]
    lappend nmos {*}[fingers nfet_01v8 $n_size $gate $n_left $n_right]
}

# nmos row below, pmos row above in one n-well
region substrate VSS [list $nmos]
region well VDD [list $pmos]
rings

# p0 to p3 on short m2 joins instead of trunks, to keep them light
foreach net {p0 p1 p2 p3} {
    dict for {bus places} $terminals {
        lassign $bus name y
        if {$name ne $net} continue
        rect m2 [expr {[tcl::mathfunc::min {*}$places] - 0.3}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$places] + 0.3}] [expr {$y + 0.2}]
        dict unset buses $bus
    }
}

trunks $nets $ports [expr {$right + 3}]
finish riba_decode

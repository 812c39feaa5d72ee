cellname create rapmix_bias_core
load rapmix_bias_core
box values 0 0 0 0

proc um {value} {return [format "%.3fum" $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

proc track {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

proc column {x y1 y2} {
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc device {type args} {
    return [magic::gencell_makecell sky130::$type {*}$args]
}

# place by the channel centre: a generator centres its bounding box, which
# moves the channel of a device drawn with one row of gate contacts
proc place {cell x y} {
    load $cell
    box values -100000 -100000 100000 100000
    select area nfet,pfet
    set channel [select bbox]
    select clear
    load rapmix_bias_core
    set cx [expr {([lindex $channel 0] + [lindex $channel 2]) / 2}]
    set cy [expr {([lindex $channel 1] + [lindex $channel 3]) / 2}]
    box values 0 0 0 0
    getcell $cell child ${cx}i ${cy}i parent [um $x] [um $y]
}

proc place_origin {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc tap {type x1 x2 y} {
    if {$type eq "p"} {set diff psd; set cut psc} else {set diff nsd; set cut nsc}
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cut [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.02}] [expr {$y - 0.17}] [expr {$x2 - 0.02}] [expr {$y + 0.17}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# strips and gates of a row of fingers, counted from its left end
proc strip_x {center nf pitch j} {expr {$center + ($j - $nf / 2.0) * $pitch}}
proc gate_x {center nf pitch i} {expr {$center + ($i - $nf / 2.0 + 0.5) * $pitch}}

# metal 3 trunks between the pmos array and the capacitor
set trunk [dict create ib_rep 107.0 tia_gate 108.0 core_drain 109.0 \
    core_gate 110.0 mirror_gate 111.0]
proc trunk_x {net} {return [dict get $::trunk $net]}

proc to_trunk {net y x} {
    set t [trunk_x $net]
    track m2 $y [expr {min($x, $t - 0.2)}] [expr {max($x, $t + 0.2)}]
    via 2 $t $y
}

# floorplan
set vdd_spine 106.3
set resistor_x 2.5
set core_x 49.8
set core_y 4.1
set array_x 53.8
set array_y 13.4
set row_pitch 7.6
set small_bottom 4.2
set capacitor_x 128.5
set capacitor_y 24.4

# pmos array, five units of four 5 um fingers a row between two dummy fingers
# at each end. xpa (A) and xpb (B) form a cross-quad about the centre with xoc (C)
# and xot (T) beside it, and the 14 xrep units (R) fill the outer places.
set rows {{R R R R R} {R A C B R} {R B T A R} {R R R R R}}
set unit_net [dict create R ib_rep A core_gate B core_drain C ib_copy T tia_gate]
set unit_track [dict create R -1.0 A 0.0 B 1.0 C 2.0 T 2.0]
set array_nf 24
set array_pitch 4.29
set array_cell [device sky130_fd_pr__pfet_01v8 w 5 l 4 nf $array_nf guard 0]
set pad_half 1.98
proc array_strip {j} {strip_x $::array_x $::array_nf $::array_pitch $j}
proc array_gate {i} {gate_x $::array_x $::array_nf $::array_pitch $i}

for {set r 0} {$r < 4} {incr r} {
    set y [expr {$array_y + $row_pitch * $r}]
    place $array_cell $array_x $y
    set first [dict create]
    for {set j 0} {$j <= $array_nf} {incr j} {
        set x [array_strip $j]
        if {$j < 2 || $j > $array_nf - 2 || $j % 2 == 0} {
            via 1 $x [expr {$y - 2.0}]
            continue
        }
        set kind [lindex $rows $r [expr {($j - 2) / 4}]]
        via 1 $x [expr {$y + [dict get $unit_track $kind]}]
        if {![dict exists $first $kind]} {dict set first $kind $x}
    }

    # gate bar over the units
    set x1 [expr {[array_gate 2] - $pad_half}]
    set x2 [expr {[array_gate [expr {$array_nf - 3}]] + $pad_half}]
    rect m1 $x1 [expr {$y + 2.705}] $x2 [expr {$y + 3.135}]
    via 1 [array_gate [expr {$array_nf - 3}]] [expr {$y + 2.92}]
    to_trunk mirror_gate [expr {$y + 2.92}] [expr {[array_gate [expr {$array_nf - 3}]] - 0.2}]

    # dummy fingers on vdd through their lower gate contacts
    foreach {s0 s1 g0 g1} [list 0 1 0 1 [expr {$array_nf - 1}] $array_nf \
            [expr {$array_nf - 2}] [expr {$array_nf - 1}]] {
        foreach j [list $s0 $s1] {
            set x [array_strip $j]
            rect m1 [expr {$x - 0.115}] [expr {$y - 2.705}] [expr {$x + 0.115}] [expr {$y - 2.5}]
        }
        set left [expr {min([array_strip $s0] - 0.115, [array_gate $g0] - $pad_half)}]
        set right [expr {max([array_strip $s1] + 0.115, [array_gate $g1] + $pad_half)}]
        rect m1 $left [expr {$y - 2.935}] $right [expr {$y - 2.705}]
    }

    # drain and source tracks
    track m2 [expr {$y - 2.0}] 0.1 [expr {[array_strip $array_nf] + 0.2}]
    via 1 0.3 [expr {$y - 2.0}]
    dict for {kind x} $first {
        set net [dict get $unit_net $kind]
        set y_track [expr {$y + [dict get $unit_track $kind]}]
        if {$net eq "ib_copy"} {
            track m2 $y_track [expr {$x - 0.2}] 106.6
        } else {
            to_trunk $net $y_track [expr {$x - 0.2}]
        }
    }
}

# nmos core pair, xma (A) amid the four xmb units (B), dummy devices at both ends
set core_order {B B A B B}
set core_nf 12
set core_pitch 1.29
set unit_pitch [expr {($core_nf + 1) * $core_pitch}]
set core_cell [device sky130_fd_pr__nfet_01v8 w 5 l 1 nf $core_nf guard 0]
set dummy_cell [device sky130_fd_pr__nfet_01v8 w 5 l 1 nf 2 guard 0]
set y_source [expr {$core_y + 1.5}]
set y_vss [expr {$core_y - 1.5}]
for {set k 0} {$k < 5} {incr k} {
    set cx [expr {$core_x + ($k - 2) * $unit_pitch}]
    place $core_cell $cx $core_y
    for {set j 0} {$j <= $core_nf} {incr j} {
        set x [strip_x $cx $core_nf $core_pitch $j]
        switch [lindex $core_order $k]:[expr {$j % 2}] {
            B:0 {via 1 $x $y_source}
            B:1 {via 1 $x $core_y}
            A:0 {via 1 $x $y_vss}
            A:1 {rect m1 [expr {$x - 0.115}] [expr {$core_y + 2.5}] [expr {$x + 0.115}] [expr {$core_y + 2.66}]}
        }
    }
}
set dummy_offset [expr {2 * $unit_pitch + ($core_nf / 2 + 2) * $core_pitch}]
foreach cx [list [expr {$core_x - $dummy_offset}] [expr {$core_x + $dummy_offset}]] {
    place $dummy_cell $cx $core_y
    for {set j 0} {$j <= 2} {incr j} {
        set x [strip_x $cx 2 $core_pitch $j]
        via 1 $x $y_vss
        rect m1 [expr {$x - 0.115}] [expr {$core_y - 2.66}] [expr {$x + 0.115}] [expr {$core_y - 2.5}]
    }
    rect m1 [expr {[strip_x $cx 2 $core_pitch 0] - 0.115}] [expr {$core_y - 2.89}] \
        [expr {[strip_x $cx 2 $core_pitch 2] + 0.115}] [expr {$core_y - 2.66}]
}
set unit_left [expr {$core_x - 2 * $unit_pitch}]
set unit_right [expr {$core_x + 2 * $unit_pitch}]
set x1 [expr {[gate_x $unit_left $core_nf $core_pitch 0] - 0.48}]
set x2 [expr {[gate_x $unit_right $core_nf $core_pitch [expr {$core_nf - 1}]] + 0.48}]
rect m1 $x1 [expr {$core_y + 2.66}] $x2 [expr {$core_y + 3.09}]
set x [gate_x $unit_right $core_nf $core_pitch [expr {$core_nf - 1}]]
via 1 $x [expr {$core_y + 2.875}]
to_trunk core_gate [expr {$core_y + 2.875}] [expr {$x - 0.2}]
set x [strip_x $unit_left $core_nf $core_pitch 1]
to_trunk core_drain $core_y [expr {$x - 0.2}]
set x [strip_x $unit_right $core_nf $core_pitch $core_nf]
track m2 $y_source [expr {$resistor_x - 0.2}] [expr {$x + 0.2}]
track m2 $y_vss 0.1 [expr {$core_x + $dummy_offset + $core_pitch + 0.2}]
via 1 0.3 $y_vss

# the kit has no generator for a 1 um high-poly resistor, so the 1.41 um one
# draws it at w 1; extraction reads it back as the generic device
set resistor_cell [device sky130_fd_pr__res_high_po_1p41 w 1 l 2.3 guard 0]
place_origin $resistor_cell $resistor_x $core_y
via 1 $resistor_x $y_source
via 1 $resistor_x $y_vss

# small devices under the capacitor
set low_tracks [dict create ib_tia 1.1 mirror_gate 1.9 amp_mirror 2.7 start 3.5]
set middle_tracks [dict create core_gate 9.6 core_drain 10.4 start 11.2 amp_mirror 12.0 vss 12.8]
set high_tracks [dict create amp_mirror 16.8 mirror_gate 17.6 start 18.4]
set small_tap 20.0

proc strip_down {x y_bottom net} {
    if {$net eq "vss"} {
        rect m1 [expr {$x - 0.115}] 0.0 [expr {$x + 0.115}] $y_bottom
        return
    }
    set y [dict get $::low_tracks $net]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.2}] [expr {$x + 0.115}] $y_bottom
    via 1 $x $y
}
proc strip_up {x y_top net} {
    if {$net eq "vdd"} {
        rect m1 [expr {$x - 0.115}] $y_top [expr {$x + 0.115}] $::small_tap
        return
    }
    set y [dict get $::high_tracks $net]
    rect m1 [expr {$x - 0.115}] $y_top [expr {$x + 0.115}] [expr {$y + 0.2}]
    via 1 $x $y
}
proc gate_column {x y_pad net} {
    set y [dict get $::middle_tracks $net]
    if {$y > $y_pad} {
        column $x $y_pad [expr {$y + 0.2}]
    } else {
        column $x [expr {$y - 0.2}] $y_pad
    }
    via 1 $x $y
}

# tia sink, xos xod xos between dummy fingers
set sink_x 118.0
set sink_y [expr {$small_bottom + 2.0}]
set sink_cell [device sky130_fd_pr__nfet_01v8 w 4 l 1 nf 8 guard 0 botc 0]
place $sink_cell $sink_x $sink_y
proc sink_strip {j} {strip_x $::sink_x 8 1.29 $j}
proc sink_gate {i} {gate_x $::sink_x 8 1.29 $i}
foreach j {0 1 3 5 7 8} {strip_down [sink_strip $j] $small_bottom vss}
foreach j {2 6} {strip_down [sink_strip $j] $small_bottom ib_tia}
set pad [expr {$sink_y + 2.16}]
rect m1 [expr {[sink_gate 1] - 0.48}] $pad [expr {[sink_gate 6] + 0.48}] [expr {$pad + 0.36}]
rect m1 [expr {[sink_strip 4] - 0.115}] [expr {$sink_y + 2.0}] [expr {[sink_strip 4] + 0.115}] $pad
foreach {j i} {0 0 8 7} {
    set x [sink_strip $j]
    rect m1 [expr {$x - 0.115}] [expr {$sink_y + 2.0}] [expr {$x + 0.115}] [expr {$pad + 0.23}]
    rect m1 [expr {min($x, [sink_gate $i]) - 0.115}] $pad [expr {max($x, [sink_gate $i]) + 0.115}] [expr {$pad + 0.23}]
}
via 1 [sink_gate 1] [expr {$pad + 0.18}]
to_trunk tia_gate [expr {$pad + 0.18}] [expr {[sink_gate 1] + 0.2}]

# core amplifier pair xca1 xca2, sources shared
set amp_x 129.5
set amp_cell [device sky130_fd_pr__nfet_01v8 w 2 l 4 nf 2 guard 0 botc 0]
place $amp_cell $amp_x [expr {$small_bottom + 1.0}]
strip_down [expr {$amp_x - 4.29}] $small_bottom mirror_gate
strip_down $amp_x $small_bottom vss
strip_down [expr {$amp_x + 4.29}] $small_bottom amp_mirror
gate_column [expr {$amp_x - 2.145}] [expr {$small_bottom + 2.16}] core_gate
gate_column [expr {$amp_x + 2.145}] [expr {$small_bottom + 2.16}] core_drain

# start-up pull-down xsu2 as two 4 um devices, and xsu3
set pull_cell [device sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 0 botc 0]
foreach {x side} {135.5 -1 137.0 1} {
    place $pull_cell $x [expr {$small_bottom + 2.0}]
    strip_down [expr {$x + 0.22 * $side}] $small_bottom start
    strip_down [expr {$x - 0.22 * $side}] $small_bottom vss
    gate_column $x [expr {$small_bottom + 4.16}] core_gate
}
set kick_cell [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0]
place $kick_cell 139.5 [expr {$small_bottom + 0.5}]
strip_down 139.28 $small_bottom mirror_gate
strip_down 139.72 $small_bottom vss
gate_column 139.5 [expr {$small_bottom + 1.16}] start

# amplifier load xca3 xca4 and start-up source xsu1, gates down
set pmos_bottom 13.5
set load_x 116.0
set load_cell [device sky130_fd_pr__pfet_01v8 w 2 l 2 nf 2 guard 0 topc 0]
place $load_cell $load_x [expr {$pmos_bottom + 1.0}]
strip_up [expr {$load_x - 2.29}] [expr {$pmos_bottom + 2.0}] amp_mirror
strip_up $load_x [expr {$pmos_bottom + 2.0}] vdd
strip_up [expr {$load_x + 2.29}] [expr {$pmos_bottom + 2.0}] mirror_gate
rect m1 [expr {$load_x - 2.125}] [expr {$pmos_bottom - 0.435}] [expr {$load_x + 2.125}] [expr {$pmos_bottom - 0.205}]
gate_column $load_x [expr {$pmos_bottom - 0.205}] amp_mirror

set source_x 125.0
set source_cell [device sky130_fd_pr__pfet_01v8 w 0.42 l 7.5 nf 1 guard 0 topc 0]
place $source_cell $source_x [expr {$pmos_bottom + 0.21}]
strip_up [expr {$source_x - 3.895}] [expr {$pmos_bottom + 0.42}] start
strip_up [expr {$source_x + 3.895}] [expr {$pmos_bottom + 0.42}] vdd
gate_column $source_x [expr {$pmos_bottom - 0.205}] vss

# small device tracks, joined by metal 1 at the right edge
track m2 [dict get $low_tracks ib_tia] 112.3 [expr {[sink_strip 6] + 0.2}]
to_trunk mirror_gate [dict get $low_tracks mirror_gate] 139.48
to_trunk core_gate [dict get $middle_tracks core_gate] 137.2
to_trunk core_drain [dict get $middle_tracks core_drain] [expr {$amp_x + 2.345}]
to_trunk mirror_gate [dict get $high_tracks mirror_gate] [expr {$load_x + 2.49}]
foreach {net y x1 x2} [list \
        start [dict get $low_tracks start] 135.08 141.2 \
        start [dict get $middle_tracks start] 139.3 141.2 \
        start [dict get $high_tracks start] [expr {$source_x - 4.095}] 141.2 \
        amp_mirror [dict get $low_tracks amp_mirror] [expr {$amp_x + 4.09}] 142.0 \
        amp_mirror [dict get $middle_tracks amp_mirror] [expr {$load_x - 0.2}] 142.0 \
        amp_mirror [dict get $high_tracks amp_mirror] [expr {$load_x - 2.49}] 142.0 \
        vss [dict get $middle_tracks vss] [expr {$source_x - 0.2}] 142.8] {
    track m2 $y $x1 $x2
    via 1 [expr {$x2 - 0.2}] $y
}
column 141.0 [expr {[dict get $low_tracks start] - 0.2}] [expr {[dict get $high_tracks start] + 0.2}]
column 141.8 [expr {[dict get $low_tracks amp_mirror] - 0.2}] [expr {[dict get $high_tracks amp_mirror] + 0.2}]
column 142.6 0.0 [expr {[dict get $middle_tracks vss] + 0.2}]

# compensation capacitor, top plate on mirror_gate
set capacitor_cell [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
place_origin $capacitor_cell $capacitor_x $capacitor_y
via 3 [trunk_x mirror_gate] $capacitor_y
rect m4 [expr {[trunk_x mirror_gate] - 0.25}] [expr {$capacitor_y - 0.3}] \
    [expr {$capacitor_x - 14.9}] [expr {$capacitor_y + 0.3}]
set y_top [expr {$array_y + 3 * $row_pitch + 3.85}]
rect m3 [expr {$capacitor_x - 0.3}] [expr {$capacitor_y + 15.0}] [expr {$capacitor_x + 0.3}] [expr {$y_top + 0.3}]
via 1 $capacitor_x $y_top
via 2 $capacitor_x $y_top

# trunks
foreach {net low high} [list \
        ib_rep [expr {$array_y - 1.0}] [expr {$array_y + 3 * $row_pitch - 1.0}] \
        tia_gate [expr {$sink_y + 2.34}] [expr {$array_y + 2 * $row_pitch + 2.0}] \
        core_drain $core_y [expr {$array_y + 2 * $row_pitch + 1.0}] \
        core_gate [expr {$core_y + 2.875}] [expr {$array_y + 2 * $row_pitch}] \
        mirror_gate [dict get $low_tracks mirror_gate] [expr {$array_y + 3 * $row_pitch + 2.92}]] {
    set x [trunk_x $net]
    rect m3 [expr {$x - 0.25}] [expr {$low - 0.3}] [expr {$x + 0.25}] [expr {$high + 0.3}]
}

# taps, rails and wells
tap p 1.0 141.0 0.0
track m1 0.0 0.0 142.8
tap p 1.0 97.0 8.2
track m1 8.2 0.0 97.0
for {set k 0} {$k <= 4} {incr k} {
    set y [expr {$array_y - 3.75 + $row_pitch * $k}]
    tap n 1.8 105.6 $y
    track m1 $y 0.0 [expr {$vdd_spine + 0.3}]
}
track m1 $y_top [expr {$vdd_spine + 0.3}] [expr {$capacitor_x + 0.3}]
tap n 112.6 141.6 $small_tap
track m1 $small_tap [expr {$vdd_spine - 0.3}] 141.6
rect m1 0.0 -0.2 0.6 8.4
rect m1 0.0 [expr {$array_y - 3.95}] 0.6 [expr {$y_top + 0.2}]
rect m1 [expr {$vdd_spine - 0.3}] [expr {$array_y - 3.95}] [expr {$vdd_spine + 0.3}] [expr {$y_top + 0.2}]
rect nwell 1.4 [expr {$array_y - 4.4}] 106.0 [expr {$y_top + 0.65}]
rect nwell 112.2 9.2 142.0 [expr {$small_tap + 0.5}]

# ports
proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$index > 0} {port make $index}
}
pin ib_rep m3 [trunk_x ib_rep] [expr {$array_y + 1.5 * $row_pitch}] 1
pin tia_gate m3 [trunk_x tia_gate] [expr {$array_y + 1.5 * $row_pitch}] 2
pin ib_tia m2 112.5 [dict get $low_tracks ib_tia] 3
pin ib_copy m2 106.4 [expr {$array_y + $row_pitch + 2.0}] 4
pin vdd m1 0.3 [expr {$array_y + 1.5 * $row_pitch}] 5
pin vss m1 0.3 4.0 6
# a bench probes core_source by name
pin core_source m2 [expr {$resistor_x + 1.0}] $y_source 0

select top cell
gds write rapmix_bias_core
quit -noprompt

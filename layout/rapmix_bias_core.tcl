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
set trunk [dict create mirror_gate 106.0 ib_rep 107.0 tia_gate 108.0 \
    core_drain 109.0 core_gate 110.0 amp_out 111.0]
proc trunk_x {net} {return [dict get $::trunk $net]}

proc to_trunk {net y x} {
    set t [trunk_x $net]
    track m2 $y [expr {min($x, $t - 0.2)}] [expr {max($x, $t + 0.2)}]
    via 2 $t $y
}

# floorplan
set vdd_spine 106.3
set resistor_x 2.3
set core_x 35.0
set core_rows {4.1 12.3}
set array_x 53.8
set array_y 21.6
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

# nmos core pair, two equal rows: dummy, 48 xmb fingers (B), the 12 fingers of
# xma (A), 48 xmb fingers, dummy. each row holds half of every device, so the
# pair shares one centroid
set core_pitch 0.48
set cell_gap 0.7
proc fin_half {nf} {expr {$nf * 0.24 + 0.145}}
proc cstrip {cx nf j} {strip_x $cx $nf $::core_pitch $j}
proc cgate {cx nf i} {gate_x $cx $nf $::core_pitch $i}
set core_cells [list 2 D 48 B 12 A 48 B 2 D]
set core_width [expr {4 * $cell_gap}]
foreach {nf kind} $core_cells {set core_width [expr {$core_width + 2 * [fin_half $nf]}]}
set core_left [expr {$core_x - $core_width / 2}]
set core_right [expr {$core_x + $core_width / 2}]
set nfet_cells [dict create]
foreach nf {2 4 12 48} {
    dict set nfet_cells $nf [device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf $nf guard 0]
}

# gate bars over the pads of fingers first to last, top pads on odd fingers
proc gate_bars {cx nf first last y} {
    set top_first [expr {$first % 2 ? $first : $first + 1}]
    set top_last [expr {$last % 2 ? $last : $last - 1}]
    set bottom_first [expr {$first % 2 ? $first + 1 : $first}]
    set bottom_last [expr {$last % 2 ? $last - 1 : $last}]
    rect m1 [expr {[cgate $cx $nf $top_first] - 0.145}] [expr {$y + 2.66}] \
        [expr {[cgate $cx $nf $top_last] + 0.145}] [expr {$y + 3.09}]
    rect m1 [expr {[cgate $cx $nf $bottom_first] - 0.145}] [expr {$y - 3.09}] \
        [expr {[cgate $cx $nf $bottom_last] + 0.145}] [expr {$y - 2.66}]
}

# a dummy's strips and gates on vss
proc dummy_cell {cx y} {
    place [dict get $::nfet_cells 2] $cx $y
    foreach j {0 2} {via 1 [cstrip $cx 2 $j] [expr {$y - 1.5}]}
    foreach j {0 1} {
        set x [cstrip $cx 2 $j]
        rect m1 [expr {$x - 0.115}] [expr {$y - 2.89}] [expr {$x + 0.115}] [expr {$y - 2.47}]
    }
    rect m1 [expr {[cstrip $cx 2 0] - 0.115}] [expr {$y - 2.89}] [expr {[cstrip $cx 2 1] + 0.115}] [expr {$y - 2.66}]
    set x [cstrip $cx 2 2]
    rect m1 [expr {$x - 0.115}] [expr {$y + 2.47}] [expr {$x + 0.115}] [expr {$y + 2.89}]
    rect m1 [expr {[cgate $cx 2 1] - 0.145}] [expr {$y + 2.66}] [expr {$x + 0.115}] [expr {$y + 2.89}]
}

set row1 [lindex $core_rows 0]
set row2 [lindex $core_rows 1]
foreach y $core_rows {
    set x $core_left
    foreach {nf kind} $core_cells {
        set cx [expr {$x + [fin_half $nf]}]
        set x [expr {$cx + [fin_half $nf] + $cell_gap}]
        if {$kind eq "D"} {
            dummy_cell $cx $y
            continue
        }
        place [dict get $nfet_cells $nf] $cx $y
        gate_bars $cx $nf 0 [expr {$nf - 1}] $y
        for {set j 0} {$j <= $nf} {incr j} {
            set xs [cstrip $cx $nf $j]
            switch $kind:[expr {$j % 2}] {
                B:0 {via 1 $xs [expr {$y + 1.5}]}
                B:1 {via 1 $xs $y}
                A:0 {via 1 $xs [expr {$y - 1.5}]}
                A:1 {rect m1 [expr {$xs - 0.115}] [expr {$y - 3.09}] [expr {$xs + 0.115}] [expr {$y + 3.09}]}
            }
        }
        foreach side {-1 1} {
            via 1 [expr {$cx + $side * ([fin_half $nf] - 1.0)}] [expr {$y + $side * 2.875}]
        }
    }

    # core_source, core_drain, vss and the two core_gate tracks of the row
    track m2 [expr {$y + 1.5}] [expr {$y == $row2 ? $resistor_x - 0.2 : 3.8}] [expr {$core_right - 1.0}]
    track m2 [expr {$y - 1.5}] 0.1 $core_right
    via 1 0.3 [expr {$y - 1.5}]
    foreach side {-1 1} {track m2 [expr {$y + $side * 2.875}] [expr {$core_left + 1.0}] $core_right}
}

# the rows joined: core_source on the left, core_drain and core_gate on the right
set x_source 4.0
set x_drain [expr {$core_right + 1.0}]
set x_gate [expr {$core_right + 2.0}]
track m2 $row1 [expr {$core_left + 1.0}] 74.2
track m2 $row2 [expr {$core_left + 1.0}] [expr {[trunk_x core_drain] + 0.2}]
via 2 [trunk_x core_drain] $row2
track m2 [expr {$row1 + 2.875}] $core_right 94.0
track m2 [expr {$row2 + 2.875}] $core_right [expr {[trunk_x core_gate] + 0.2}]
via 2 [trunk_x core_gate] [expr {$row2 + 2.875}]
track m2 [expr {$row1 - 2.875}] $core_right 72.2
track m2 [expr {$row2 - 2.875}] $core_right [expr {$x_gate + 0.2}]
rect m3 [expr {$x_source - 0.25}] [expr {$row1 + 1.2}] [expr {$x_source + 0.25}] [expr {$row2 + 1.8}]
via 2 $x_source [expr {$row1 + 1.5}]
via 2 $x_source [expr {$row2 + 1.5}]
rect m3 [expr {$x_drain - 0.25}] [expr {$row1 - 0.3}] [expr {$x_drain + 0.25}] [expr {$row2 + 0.3}]
via 2 $x_drain $row1
via 2 $x_drain $row2
rect m3 [expr {$x_gate - 0.25}] [expr {$row1 + 2.575}] [expr {$x_gate + 0.25}] [expr {$row2 - 2.575}]
via 2 $x_gate [expr {$row1 + 2.875}]
via 2 $x_gate [expr {$row2 - 2.875}]

# xrc between row 1's vss and row 2's core_source
set resistor_cell [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 10.75 guard 0]
place_origin $resistor_cell $resistor_x 8.2
via 1 $resistor_x [expr {$row1 - 1.5}]
via 1 $resistor_x [expr {$row2 + 1.5}]

# xcx in two halves, core_drain to core_damp to core_gate
set damper_cell [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 6.5 guard 0]
set damper_x {69.0 72.0}
foreach x $damper_x {
    place_origin $damper_cell $x 8.2
    rect m1 [expr {$x - 0.2}] 3.35 [expr {$x + 0.2}] 4.85
    rect m1 [expr {$x - 0.2}] 11.55 [expr {$x + 0.2}] 13.05
}
via 1 [lindex $damper_x 0] $row1
rect m1 [lindex $damper_x 0] 12.25 [lindex $damper_x 1] 12.65
rect m1 [expr {[lindex $damper_x 1] - 0.2}] [expr {$row1 - 3.075}] [expr {[lindex $damper_x 1] + 0.2}] 3.5
via 1 [lindex $damper_x 1] [expr {$row1 - 2.875}]

# core amplifier inputs: xca1 (A) and xca2 (B) in 5 um fingers as xma's, four
# cells A B B A between dummies. A drains on amp_out, B drains on amp_mirror
set amp_left 76.0
set amp_cells [list 2 D 4 A 4 B 4 B 4 A 2 D]
set amp_gap 1.2
set jog_x 74.0
rect m3 [expr {$jog_x - 0.25}] [expr {$row1 - 3.175}] [expr {$jog_x + 0.25}] [expr {$row1 + 0.3}]
via 2 $jog_x $row1
via 2 $jog_x [expr {$row1 - 2.875}]
set x $amp_left
set amp_centres {}
foreach {nf kind} $amp_cells {
    set cx [expr {$x + [fin_half $nf]}]
    set x [expr {$cx + [fin_half $nf] + $amp_gap}]
    lappend amp_centres $kind $cx
    if {$kind eq "D"} {
        dummy_cell $cx $row1
        continue
    }
    place [dict get $nfet_cells 4] $cx $row1
    gate_bars $cx 4 0 3 $row1
    for {set j 0} {$j <= 4} {incr j} {
        set xs [cstrip $cx 4 $j]
        if {$j % 2 == 0} {
            via 1 $xs [expr {$row1 - 1.5}]
        } elseif {$kind eq "A"} {
            via 1 $xs $row1
        } else {
            via 1 $xs [expr {$row1 + 1.5}]
        }
    }
}
set amp_right [expr {$x - $amp_gap}]
set a1 [lindex $amp_centres 3]
set b1 [lindex $amp_centres 5]
set b2 [lindex $amp_centres 7]
set a2 [lindex $amp_centres 9]

# gate bars joined beside each cell: A on the outer sides, B between the two
foreach {cx side} [list $a1 -1 $a2 1] {
    set xc [expr {$cx + $side * ([fin_half 4] + 0.45)}]
    rect m1 [expr {$xc - 0.115}] [expr {$row1 - 3.09}] [expr {$xc + 0.115}] [expr {$row1 + 3.09}]
    foreach y [list [expr {$row1 - 3.09}] [expr {$row1 + 2.66}]] {
        rect m1 [expr {min($xc, $cx) - 0.115}] $y [expr {max($xc, $cx) + 0.115}] [expr {$y + 0.43}]
    }
    via 1 $cx [expr {$row1 + 2.875}]
}
set xc [expr {($b1 + $b2) / 2}]
rect m1 [expr {$xc - 0.115}] [expr {$row1 - 3.09}] [expr {$xc + 0.115}] [expr {$row1 + 3.09}]
foreach y [list [expr {$row1 - 3.09}] [expr {$row1 + 2.66}]] {
    rect m1 $b1 $y $b2 [expr {$y + 0.43}]
}
via 1 $xc [expr {$row1 - 2.875}]
track m2 [expr {$row1 - 2.875}] [expr {$jog_x - 0.2}] [expr {$xc + 0.2}]

# amplifier tracks: vss joins the core's, amp_out runs to its trunk, amp_mirror
# drops to the low track that reaches the load
track m2 [expr {$row1 - 1.5}] $core_right $amp_right
track m2 $row1 [expr {[cstrip $a1 4 1] - 0.2}] [expr {[trunk_x amp_out] + 0.2}]
via 2 [trunk_x amp_out] $row1
set amp_jog 100.0
track m2 [expr {$row1 + 1.5}] [expr {[cstrip $b1 4 1] - 0.2}] [expr {$amp_jog + 0.2}]
rect m3 [expr {$amp_jog - 0.25}] 2.4 [expr {$amp_jog + 0.25}] [expr {$row1 + 1.8}]
via 2 $amp_jog [expr {$row1 + 1.5}]
via 2 $amp_jog 2.7

# loop break xcb, amp_out below, mirror_gate above. the kit has no generator for
# a 1 um high-poly resistor, so the 1.41 um one draws it at w 1
set break_x 102.5
set break_cell [device sky130_fd_pr__res_high_po_1p41 w 1 l 2 guard 0]
place_origin $break_cell $break_x 12.0
via 1 $break_x 10.5
via 1 $break_x 14.0
track m2 10.5 [expr {$break_x - 0.2}] [expr {[trunk_x amp_out] + 0.2}]
via 2 [trunk_x amp_out] 10.5
track m2 14.0 [expr {$break_x - 0.2}] [expr {[trunk_x mirror_gate] + 0.2}]
via 2 [trunk_x mirror_gate] 14.0

# small devices under the capacitor
set low_tracks [dict create ib_tia 1.1 amp_out 1.9 amp_mirror 2.7 start 3.5]
set middle_tracks [dict create core_gate 9.6 start 11.2 amp_mirror 12.0 vss 12.8]
set high_tracks [dict create amp_mirror 16.8 amp_out 17.6 start 18.4]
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

# start-up pull-down xsu2 as four 4 um devices, and xsu3
set pull_cell [device sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 0 botc 0]
foreach {x side} {131.0 -1 132.5 1 134.0 -1 135.5 1} {
    place $pull_cell $x [expr {$small_bottom + 2.0}]
    strip_down [expr {$x + 0.22 * $side}] $small_bottom start
    strip_down [expr {$x - 0.22 * $side}] $small_bottom vss
    gate_column $x [expr {$small_bottom + 4.16}] core_gate
}
set kick_cell [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0]
place $kick_cell 139.5 [expr {$small_bottom + 0.5}]
strip_down 139.28 $small_bottom amp_out
strip_down 139.72 $small_bottom vss
gate_column 139.5 [expr {$small_bottom + 1.16}] start

# amplifier load xca3 xca4 and start-up source xsu1, gates down
set pmos_bottom 13.5
set load_x 116.0
# xca3 (M) and xca4 (O) in 4 um fingers, M O O M about the shared sources
set load_cell [device sky130_fd_pr__pfet_01v8 w 4 l 1 nf 4 guard 0 topc 0]
place $load_cell $load_x [expr {$pmos_bottom + 2.0}]
foreach j {0 1 2 3 4} net {amp_mirror vdd amp_out vdd amp_mirror} {
    strip_up [strip_x $load_x 4 1.29 $j] [expr {$pmos_bottom + 4.0}] $net
}
rect m1 [expr {$load_x - 2.415}] [expr {$pmos_bottom - 0.435}] [expr {$load_x + 2.415}] [expr {$pmos_bottom - 0.205}]
gate_column $load_x [expr {$pmos_bottom - 0.205}] amp_mirror

set source_x 125.0
set source_cell [device sky130_fd_pr__pfet_01v8 w 0.42 l 7.5 nf 1 guard 0 topc 0]
place $source_cell $source_x [expr {$pmos_bottom + 0.21}]
strip_up [expr {$source_x - 3.895}] [expr {$pmos_bottom + 0.42}] start
strip_up [expr {$source_x + 3.895}] [expr {$pmos_bottom + 0.42}] vdd
gate_column $source_x [expr {$pmos_bottom - 0.205}] vss

# small device tracks, joined by metal 1 at the right edge
track m2 [dict get $low_tracks ib_tia] 112.3 [expr {[sink_strip 6] + 0.2}]
to_trunk amp_out [dict get $low_tracks amp_out] 139.48
to_trunk core_gate [dict get $middle_tracks core_gate] 135.7
to_trunk amp_out [dict get $high_tracks amp_out] [expr {$load_x + 0.2}]
foreach {net y x1 x2} [list \
        start [dict get $low_tracks start] 130.58 141.2 \
        start [dict get $middle_tracks start] 139.3 141.2 \
        start [dict get $high_tracks start] [expr {$source_x - 4.095}] 141.2 \
        amp_mirror [dict get $low_tracks amp_mirror] [expr {$amp_jog - 0.2}] 142.0 \
        amp_mirror [dict get $middle_tracks amp_mirror] [expr {$load_x - 0.2}] 142.0 \
        amp_mirror [dict get $high_tracks amp_mirror] [expr {$load_x - 2.78}] 142.0 \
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
        core_drain $row2 [expr {$array_y + 2 * $row_pitch + 1.0}] \
        core_gate [dict get $middle_tracks core_gate] [expr {$array_y + 2 * $row_pitch}] \
        amp_out [dict get $low_tracks amp_out] [dict get $high_tracks amp_out] \
        mirror_gate 14.0 [expr {$array_y + 3 * $row_pitch + 2.92}]] {
    set x [trunk_x $net]
    rect m3 [expr {$x - 0.25}] [expr {$low - 0.3}] [expr {$x + 0.25}] [expr {$high + 0.3}]
}

# taps, rails and wells
tap p 5.0 141.0 0.0
track m1 0.0 0.0 142.8
tap p 5.0 66.0 8.2
track m1 8.2 0.0 66.0
tap p 5.0 66.0 16.4
track m1 16.4 0.0 66.0
for {set k 0} {$k <= 4} {incr k} {
    set y [expr {$array_y - 3.75 + $row_pitch * $k}]
    tap n 1.8 105.6 $y
    track m1 $y 0.0 [expr {$vdd_spine + 0.3}]
}
track m1 $y_top [expr {$vdd_spine + 0.3}] [expr {$capacitor_x + 0.3}]
tap n 112.6 141.6 $small_tap
track m1 $small_tap [expr {$vdd_spine - 0.3}] 141.6
rect m1 0.0 -0.2 0.6 16.6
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
pin core_source m2 [expr {$x_source + 0.6}] [expr {$row1 + 1.5}] 0
pin amp_out m3 [trunk_x amp_out] 8.0 0
pin mirror_gate m3 [trunk_x mirror_gate] 16.0 0

select top cell
gds write rapmix_bias_core
quit -noprompt

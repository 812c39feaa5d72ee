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
    track m1 $y -1.6 $x2
}

# metal 3 trunks
set trunk [dict create tia_gate 0.5 core_gate 1.5 core_drain 2.5 \
    mirror_gate 3.5 amp_mirror 4.5 start 5.5]
proc trunk_x {net} {return [dict get $::trunk $net]}

# rails and bands
set rail0 0.0
set y_sink 3.4
set rail1 6.9
set y_core 11.2
set rail2 15.5
set rail3 30.2
set y_mirror 34.1
set rail4 38.0

# pmos mirror, common centroid
set order {D A B T C A B C T A B A B B A B A T C B A C T B A D}
set mirror_x0 7.75
set mirror_pitch 1.5
set width [dict create D 5 A 5 B 5 T 4.2 C 4.125]
set mirror_track [dict create vdd -1.6 A -0.8 B 0.0 C 0.8 T 1.6]
set mirror_net [dict create A core_gate B core_drain C ib_copy T tia_gate]
set last [dict create]
set cells [dict create]
foreach kind {A B T C} {
    dict set cells $kind [device sky130_fd_pr__pfet_01v8 w [dict get $width $kind] \
        l 0.5 nf 1 guard 0]
}
dict set cells D [dict get $cells A]
set gate_top [expr {$y_mirror + 2.705}]
for {set i 0} {$i < [llength $order]} {incr i} {
    set kind [lindex $order $i]
    set x [expr {$mirror_x0 + $mirror_pitch * $i}]
    set w [dict get $width $kind]
    place [dict get $cells $kind] $x $y_mirror
    set y_vdd [expr {$y_mirror + [dict get $mirror_track vdd]}]
    via 1 [expr {$x + 0.395}] $y_vdd
    if {$kind eq "D"} {
        rect m1 [expr {$x - 0.51}] [expr {$y_mirror + 2.3}] [expr {$x + 0.51}] [expr {$y_mirror + 2.935}]
        rect m1 [expr {$x - 0.51}] [expr {$y_mirror - 2.935}] [expr {$x + 0.51}] [expr {$y_mirror - 2.3}]
        via 1 [expr {$x - 0.395}] $y_vdd
        continue
    }
    via 1 [expr {$x - 0.395}] [expr {$y_mirror + [dict get $mirror_track $kind]}]
    dict set last $kind $x
    if {$w < 5} {
        rect m1 [expr {$x - 0.23}] [expr {$y_mirror + $w / 2.0 + 0.205}] [expr {$x + 0.23}] [expr {$gate_top + 0.01}]
    }
}
set first_x [expr {$mirror_x0 + $mirror_pitch}]
set last_x [expr {$mirror_x0 + $mirror_pitch * ([llength $order] - 2)}]
rect m1 [expr {$first_x - 0.23}] $gate_top [expr {$last_x + 0.23}] [expr {$gate_top + 0.36}]
set y [expr {$gate_top + 0.18}]
via 1 $first_x $y
track m2 $y [expr {[trunk_x mirror_gate] - 0.2}] [expr {$first_x + 0.2}]
via 2 [trunk_x mirror_gate] $y

set y [expr {$y_mirror + [dict get $mirror_track vdd]}]
track m2 $y -1.6 [expr {$last_x + $mirror_pitch + 0.6}]
via 1 -1.3 $y
foreach kind {A B C T} {
    set net [dict get $mirror_net $kind]
    set y [expr {$y_mirror + [dict get $mirror_track $kind]}]
    set end [expr {[dict get $last $kind] - 0.195}]
    if {$net eq "ib_copy"} {
        track m2 $y -1.6 $end
        continue
    }
    track m2 $y [expr {[trunk_x $net] - 0.2}] $end
    via 2 [trunk_x $net] $y
}

# nmos core pair, common centroid
set core_order {D B B A B B D}
set core_x0 8.0
set core_pitch 2.0
set core_cell [device sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 2 guard 0]
set y_vss [expr {$y_core - 1.6}]
set y_source [expr {$y_core + 1.6}]
for {set i 0} {$i < 7} {incr i} {
    set kind [lindex $core_order $i]
    set x [expr {$core_x0 + $core_pitch * $i}]
    place $core_cell $x $y_core
    switch $kind {
        D {
            rect m1 [expr {$x - 0.595}] [expr {$y_core + 2.3}] [expr {$x + 0.595}] [expr {$y_core + 2.89}]
            rect m1 [expr {$x - 0.595}] [expr {$y_core - 2.89}] [expr {$x + 0.595}] [expr {$y_core - 2.3}]
            via 1 [expr {$x - 0.48}] $y_vss
            via 1 [expr {$x + 0.48}] $y_vss
        }
        A {
            rect m1 [expr {$x - 0.115}] [expr {$y_core - 2.66}] [expr {$x + 0.115}] [expr {$y_core + 2.66}]
            via 1 [expr {$x - 0.48}] $y_vss
            via 1 [expr {$x + 0.48}] $y_vss
        }
        B {
            via 1 $x $y_core
            via 1 [expr {$x - 0.48}] $y_source
            via 1 [expr {$x + 0.48}] $y_source
        }
    }
}
set first_x [expr {$core_x0 + $core_pitch - 0.595}]
set last_x [expr {$core_x0 + $core_pitch * 5 + 0.595}]
rect m1 $first_x [expr {$y_core + 2.66}] $last_x [expr {$y_core + 3.02}]
rect m1 $first_x [expr {$y_core - 3.02}] $last_x [expr {$y_core - 2.66}]
set y [expr {$y_core + 2.84}]
via 1 [expr {$first_x + 0.3}] $y
track m2 $y [expr {[trunk_x core_gate] - 0.2}] [expr {$first_x + 0.5}]
via 2 [trunk_x core_gate] $y
track m2 $y_core [expr {[trunk_x core_drain] - 0.2}] [expr {$last_x - 0.395}]
via 2 [trunk_x core_drain] $y_core

# the kit has no generator for a 1 um high-poly resistor, so the 1.41 um one
# draws it at w 1; extraction reads it back as the generic device
set resistor_cell [device sky130_fd_pr__res_high_po_1p41 w 1 l 2.4 guard 0]
place_origin $resistor_cell 22.5 $y_core
via 1 22.5 $y_source
via 1 22.5 $y_vss
track m2 $y_source [expr {$first_x + 0.115 - 0.2}] 22.7
track m2 $y_vss -1.6 22.7
via 1 -1.3 $y_vss

# tia sink, xos xod xos
set sink_cell [device sky130_fd_pr__nfet_01v8 w 4 l 1 nf 8 guard 0]
place $sink_cell 13.0 $y_sink
set y_vss [expr {$y_sink - 1.0}]
set y_ib_tia [expr {$y_sink + 0.5}]
foreach k {0 1 3 5 7 8} {via 1 [expr {13.0 + ($k - 4) * 1.29}] $y_vss}
foreach k {2 6} {via 1 [expr {13.0 + ($k - 4) * 1.29}] $y_ib_tia}
set strip0 [expr {13.0 - 4 * 1.29}]
set strip8 [expr {13.0 + 4 * 1.29}]
set pad0 [expr {13.0 - 3.5 * 1.29}]
set pad1 [expr {13.0 - 2.5 * 1.29}]
set pad6 [expr {13.0 + 2.5 * 1.29}]
set pad7 [expr {13.0 + 3.5 * 1.29}]
rect m1 [expr {$pad1 - 0.48}] [expr {$y_sink + 2.16}] [expr {$pad6 + 0.48}] [expr {$y_sink + 2.52}]
rect m1 12.835 [expr {$y_sink + 2.0}] 13.165 [expr {$y_sink + 2.16}]
rect m1 [expr {$strip0 - 0.115}] [expr {$y_sink + 2.16}] [expr {$pad0 + 0.48}] [expr {$y_sink + 2.39}]
rect m1 [expr {$strip0 - 0.115}] [expr {$y_sink + 1.9}] [expr {$strip0 + 0.115}] [expr {$y_sink + 2.39}]
rect m1 [expr {$pad7 - 0.48}] [expr {$y_sink + 2.16}] [expr {$strip8 + 0.115}] [expr {$y_sink + 2.39}]
rect m1 [expr {$strip8 - 0.115}] [expr {$y_sink + 1.9}] [expr {$strip8 + 0.115}] [expr {$y_sink + 2.39}]
set y [expr {$y_sink + 2.34}]
via 1 $pad1 $y
track m2 $y [expr {[trunk_x tia_gate] - 0.2}] [expr {$pad1 + 0.2}]
via 2 [trunk_x tia_gate] $y
track m2 $y_vss -1.6 [expr {$strip8 + 0.2}]
via 1 -1.3 $y_vss
track m2 $y_ib_tia -1.6 [expr {13.0 + 2 * 1.29 + 0.2}]

# tracks beside the small devices
set nmos_tracks [dict create mirror_gate 16.4 amp_mirror 17.2 start 18.0]
set middle_tracks [dict create core_gate 21.5 core_drain 22.3 start 23.1 amp_mirror 23.9 vss 24.7]
set pmos_tracks [dict create amp_mirror 27.7 mirror_gate 28.5 start 29.3]

proc strip_down {x y_bottom net} {
    if {$net eq "vss"} {
        rect m1 [expr {$x - 0.115}] [expr {$::rail2 - 0.2}] [expr {$x + 0.115}] $y_bottom
        return
    }
    set y [dict get $::nmos_tracks $net]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.2}] [expr {$x + 0.115}] $y_bottom
    via 1 $x $y
}
proc strip_up {x y_top net} {
    if {$net eq "vdd"} {
        rect m1 [expr {$x - 0.115}] $y_top [expr {$x + 0.115}] [expr {$::rail3 + 0.2}]
        return
    }
    set y [dict get $::pmos_tracks $net]
    rect m1 [expr {$x - 0.115}] $y_top [expr {$x + 0.115}] [expr {$y + 0.2}]
    via 1 $x $y
}
proc gate_column {x y_pad net} {
    set y [dict get $::middle_tracks $net]
    if {$y > $y_pad} {
        rect m1 [expr {$x - 0.2}] $y_pad [expr {$x + 0.2}] [expr {$y + 0.2}]
    } else {
        rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $y_pad
    }
    via 1 $x $y
}

# small nmos, gates up
set nmos_bottom 18.6
set amp_cell [device sky130_fd_pr__nfet_01v8 w 1 l 2 nf 2 guard 0 botc 0]
place $amp_cell 9.8 [expr {$nmos_bottom + 0.5}]
strip_down 7.51 $nmos_bottom mirror_gate
strip_down 9.8 $nmos_bottom vss
strip_down 12.09 $nmos_bottom amp_mirror
gate_column 8.655 [expr {$nmos_bottom + 1.16}] core_gate
gate_column 10.945 [expr {$nmos_bottom + 1.16}] core_drain

set start_pull [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 botc 0]
place $start_pull 14.0 [expr {$nmos_bottom + 1.0}]
strip_down 13.78 $nmos_bottom start
strip_down 14.22 $nmos_bottom vss
gate_column 14.0 [expr {$nmos_bottom + 2.16}] core_gate

set start_kick [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0]
place $start_kick 15.6 [expr {$nmos_bottom + 0.5}]
strip_down 15.38 $nmos_bottom mirror_gate
strip_down 15.82 $nmos_bottom vss
gate_column 15.6 [expr {$nmos_bottom + 1.16}] start

# small pmos, gates down
set pmos_bottom 26.0
set load_cell [device sky130_fd_pr__pfet_01v8 w 1 l 1 nf 2 guard 0 topc 0]
place $load_cell 9.0 [expr {$pmos_bottom + 0.5}]
strip_up 7.71 [expr {$pmos_bottom + 1.0}] amp_mirror
strip_up 9.0 [expr {$pmos_bottom + 1.0}] vdd
strip_up 10.29 [expr {$pmos_bottom + 1.0}] mirror_gate
rect m1 7.875 [expr {$pmos_bottom - 0.435}] 10.125 [expr {$pmos_bottom - 0.205}]
gate_column 9.0 [expr {$pmos_bottom - 0.205}] amp_mirror

set start_source [device sky130_fd_pr__pfet_01v8 w 0.42 l 7.5 nf 1 guard 0 topc 0]
place $start_source 16.0 [expr {$pmos_bottom + 0.21}]
strip_up 12.105 [expr {$pmos_bottom + 0.42}] start
strip_up 19.895 [expr {$pmos_bottom + 0.42}] vdd
gate_column 16.0 [expr {$pmos_bottom - 0.205}] vss

# small device track runs
foreach {net end} {mirror_gate 15.58 amp_mirror 12.29 start 13.98} {
    set y [dict get $nmos_tracks $net]
    track m2 $y [expr {[trunk_x $net] - 0.2}] $end
    via 2 [trunk_x $net] $y
}
foreach {net end} {core_gate 14.2 core_drain 11.145 start 15.8 amp_mirror 9.2} {
    set y [dict get $middle_tracks $net]
    track m2 $y [expr {[trunk_x $net] - 0.2}] $end
    via 2 [trunk_x $net] $y
}
track m2 [dict get $middle_tracks vss] -1.6 16.2
via 1 -1.3 [dict get $middle_tracks vss]
foreach {net end} {amp_mirror 7.91 mirror_gate 10.49 start 12.305} {
    set y [dict get $pmos_tracks $net]
    track m2 $y [expr {[trunk_x $net] - 0.2}] $end
    via 2 [trunk_x $net] $y
}

# compensation capacitor
set capacitor_cell [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
set capacitor_x 40.93
set capacitor_y 14.6
place_origin $capacitor_cell $capacitor_x $capacitor_y
set y 20.0
via 3 [trunk_x mirror_gate] $y
rect m4 [expr {[trunk_x mirror_gate] - 0.2}] [expr {$y - 0.3}] [expr {$capacitor_x - 14.9}] [expr {$y + 0.3}]
rect m3 29.7 [expr {$capacitor_y + 15.0}] 30.3 [expr {$rail3 + 0.3}]
via 1 30.0 $rail3
via 2 30.0 $rail3

# trunks
foreach {net low high} {tia_gate 5.74 35.7 core_gate 14.04 33.3 core_drain 11.2 34.1 \
        mirror_gate 16.4 36.985 amp_mirror 17.2 27.7 start 18.0 29.3} {
    set x [trunk_x $net]
    rect m3 [expr {$x - 0.25}] [expr {$low - 0.3}] [expr {$x + 0.25}] [expr {$high + 0.3}]
}

# taps, rails and well
foreach y [list $rail0 $rail1 $rail2] {tap p 6.5 24.0 $y}
foreach y [list $rail3 $rail4] {tap n 6.8 44.6 $y}
rect m1 -1.6 [expr {$rail0 - 0.2}] -1.0 [expr {[dict get $middle_tracks vss] + 0.2}]
rect m1 -1.6 [expr {$rail3 - 0.2}] -1.0 [expr {$rail4 + 0.2}]
rect nwell 6.0 [expr {$rail3 - 0.6}] 45.0 [expr {$rail4 + 0.5}]
rect nwell 6.0 22.0 21.5 [expr {$rail3 - 0.6}]

# ports
proc pin {name layer x y index} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}
pin core_gate m3 [trunk_x core_gate] 25.0 1
pin tia_gate m3 [trunk_x tia_gate] 20.0 2
pin ib_tia m2 -1.4 $y_ib_tia 3
pin ib_copy m2 -1.4 [expr {$y_mirror + [dict get $mirror_track C]}] 4
pin vdd m1 -1.3 34.0 5
pin vss m1 -1.3 12.0 6

select top cell
gds write rapmix_bias_core
quit -noprompt

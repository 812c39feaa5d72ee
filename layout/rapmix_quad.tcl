drc off
units internal
snap internal
load rapmix_quad

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc via1 {x y {height 0.26}} {
    set h [expr {$height / 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $h}] [expr {$x + 0.13}] [expr {$y + $h}]
    rect m1 [expr {$x - 0.13}] [expr {$y - $h - 0.05}] [expr {$x + 0.13}] [expr {$y + $h + 0.05}]
    rect m2 [expr {$x - 0.18}] [expr {$y - $h}] [expr {$x + 0.18}] [expr {$y + $h}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc pin {name layer x y} {
    box values [expr {$x - 0.2}]um [expr {$y - 0.1}]um [expr {$x + 0.2}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# devices
set pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 5 l 0.15 nf 34 guard 1]
set coupling [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 28 l 28]
set term [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    w 5.73 l 0.52 guard 1]

# each leg 9.86 so that the extracted length, bends included, is 40.0
set bias [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w 0.69 l 9.86 nx 4 snake 1 guard 1 viagt 100]
load rapmix_quad

# floorplan, pair b the mirror image of pair a
set pair_x 13.2
set well_x 10.03
set well_y 4.58
set cap_x 22.0
set cap_y 24.2
set bias_x 3.2
set bias_y 17.4
set term_y 29.0
set drain_y 1.8
set near_y 6.25
set far_y 7.55
set link_x 1.0
set bus_x [expr {$pair_x + 8.56}]
set gate_x [expr {$pair_x + 7.8}]

place $pair 0 -$pair_x 0
place $pair h $pair_x 0
place $coupling 0 -$cap_x $cap_y
place $coupling h $cap_x $cap_y
place $bias 0 -$bias_x $bias_y
place $bias h $bias_x $bias_y
place $term 90 0 $term_y

# a pair has 34 fingers, gate k at -7.92 + 0.48 k and strip j at -8.16 + 0.48 j;
# fingers 0 and 33 are dummies, unit u is fingers 2u+1 and 2u+2 around drain strip 2u+2,
# units in ABBA order, A on gate_p and B on gate_n
proc unit_type {u} {
    if {[lsearch {0 3} [expr {$u % 4}]] >= 0} {return A}
    return B
}

proc draw_pair {center side top_unit} {
    global well_x well_y drain_y near_y far_y

    box values [expr {$center - $well_x}]um -${well_y}um [expr {$center + $well_x}]um ${well_y}um
    sky130::deep_nwell_draw

    # strips to the source bus in the middle and the drain buses above and below
    for {set j 0} {$j <= 34} {incr j} {
        set x [expr {$center + $side * (-8.16 + 0.48 * $j)}]
        if {$j % 2 == 1 || $j == 0 || $j == 34} {
            via1 $x 0.0 0.6
        } elseif {[unit_type [expr {($j - 2) / 2}]] eq $top_unit} {
            via1 $x $drain_y 0.6
        } else {
            via1 $x -$drain_y 0.6
        }
    }
    rect m2 [expr {$center - 8.56}] -0.5 [expr {$center + 8.56}] 0.5

    # gate stubs: gate_p on the near bus above and the far bus below, gate_n the other way
    for {set u 0} {$u < 16} {incr u} {
        set top [expr {$center + $side * (-7.92 + 0.48 * (2 * $u + 1))}]
        set bottom [expr {$center + $side * (-7.92 + 0.48 * (2 * $u + 2))}]
        if {[unit_type $u] eq "A"} {
            set y_top $near_y
            set y_bottom -$far_y
        } else {
            set y_top $far_y
            set y_bottom -$near_y
        }
        rect m1 [expr {$top - 0.13}] 2.66 [expr {$top + 0.13}] [expr {$y_top + 0.18}]
        via1 $top $y_top
        rect m1 [expr {$bottom - 0.13}] [expr {$y_bottom - 0.18}] [expr {$bottom + 0.13}] -2.66
        via1 $bottom $y_bottom
    }

    # dummy gates, end strips and the p-well tap ring joined in local interconnect
    set first [expr {$center - $side * 7.92}]
    set last [expr {$center + $side * 7.92}]
    rect li [expr {$first - 0.085}] -3.3 [expr {$first + 0.085}] -2.7
    rect li [expr {$last - 0.085}] 2.7 [expr {$last + 0.085}] 3.3
    rect li [expr {$center - 8.73}] -0.4 [expr {$center - 8.16}] 0.4
    rect li [expr {$center + 8.16}] -0.4 [expr {$center + 8.73}] 0.4

    # the bare dummy gate pads are under the minimum metal 1 area
    rect m1 [expr {$first - 0.145}] -3.0 [expr {$first + 0.145}] -2.66
    rect m1 [expr {$last - 0.145}] 2.66 [expr {$last + 0.145}] 3.0
}

# x_p on top: pair a's A units (xma1) and pair b's B units (xmb2)
draw_pair -$pair_x 1 A
draw_pair $pair_x -1 B

# buses shared by both pairs
rect m2 -$bus_x [expr {$drain_y - 0.5}] $bus_x [expr {$drain_y + 0.5}]
rect m2 -$bus_x [expr {-$drain_y - 0.5}] $bus_x [expr {-$drain_y + 0.5}]
foreach y [list $near_y $far_y -$near_y -$far_y] {
    rect m2 -$gate_x [expr {$y - 0.25}] $gate_x [expr {$y + 0.25}]
}

# gate links on metal 3, up to the coupling capacitor top plates on metal 4
rect m3 [expr {-$link_x - 0.3}] [expr {-$far_y - 0.25}] [expr {-$link_x + 0.3}] 9.4
rect m3 [expr {$link_x - 0.3}] [expr {-$far_y - 0.25}] [expr {$link_x + 0.3}] 9.4
via2 -$link_x $near_y
via2 -$link_x -$far_y
via2 $link_x $far_y
via2 $link_x -$near_y
via3 -$link_x 9.0
via3 $link_x 9.0
rect m4 -10.2 8.6 -9.4 11.0
rect m4 -10.2 8.6 -0.75 9.4
rect m4 9.4 8.6 10.2 11.0
rect m4 0.75 8.6 10.2 9.4

# bias resistors, outer leg to the gate and inner legs to vlo_cm
foreach side {-1 1} {
    set outer [expr {$side * ($bias_x + 1.755)}]
    set inner [expr {$side * ($bias_x - 1.755)}]
    foreach x [list $outer $inner] {
        box values [expr {$x - 0.085}]um [expr {$bias_y - 6.2}]um [expr {$x + 0.085}]um [expr {$bias_y - 4.32}]um
        sky130::mcon_draw vert
    }
    rect m1 [expr {$outer - 0.13}] 8.82 [expr {$outer + 0.13}] [expr {$bias_y - 4.5}]
    via1 $outer 9.0
    via2 $outer 9.0
    via3 $outer 9.0
}
rect m1 [expr {-$bias_x + 1.6}] 11.8 [expr {$bias_x - 1.6}] 12.2

# termination across the bottom plates
foreach side {-1 1} {
    set inner [expr {$side * 0.9}]
    set outer [expr {$side * 1.9}]
    set x1 [expr {min($inner, $outer)}]
    set x2 [expr {max($inner, $outer)}]
    rect via1 $x1 [expr {$term_y - 1.0}] $x2 [expr {$term_y + 1.0}]
    rect via2 $x1 [expr {$term_y - 1.0}] $x2 [expr {$term_y + 1.0}]
    rect m2 [expr {$x1 - 0.1}] [expr {$term_y - 1.1}] [expr {$x2 + 0.1}] [expr {$term_y + 1.1}]
    set x1 [expr {min($side * 0.7, $side * 7.5)}]
    set x2 [expr {max($side * 0.7, $side * 7.5)}]
    rect m3 $x1 [expr {$term_y - 1.5}] $x2 [expr {$term_y + 1.5}]
}

# substrate ties of the resistors
rect m1 -5.9 24.2 5.9 24.41
rect li -0.2 24.2 0.2 25.7
box values -0.085um 24.22um 0.085um 24.39um
sky130::mcon_draw

# supply to both n-well rings
foreach x {-3.14 3.14} {
    box values [expr {$x - 0.085}]um -3.5um [expr {$x + 0.085}]um 3.5um
    sky130::mcon_draw vert
}
rect m1 -3.2 -0.4 3.2 0.4

# ports
pin vdd m1 0 0
pin vss m1 0 24.3
pin vlo_cm m1 0 12.0
pin lo_p m3 -4.8 $term_y
pin lo_n m3 4.8 $term_y
pin gate_p m3 -$link_x 3.2
pin gate_n m3 $link_x 3.2
pin x_p m2 0 $drain_y
pin x_n m2 0 -$drain_y
pin out_p m2 [expr {-$pair_x - 6.0}] 0
pin out_n m2 [expr {$pair_x + 6.0}] 0

gds write rapmix_quad
quit -noprompt

drc off
load rapmix_micro
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::${kind}_draw
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# device rows share one height: fingers 5 um, diffusion at -2.5..2.5
set finger 5
set ring_y 3.285
set pad_lo 2.66
set pad_hi 2.89

# the generator stretches the finger pitch to 0.48 um at l=0.15 (min_effl)
set cg_x 0.0
set cg_nf 40
set cg_pitch 0.54
set cg_ring [expr {($cg_nf*$cg_pitch + 1.14)/2}]

set row_x 27.7
set row_nf 50
set row_pitch 0.48
set row_ring [expr {($row_nf*$row_pitch + 1.14)/2}]
set right [expr {$row_x + $row_ring + 0.63}]

proc strip {center nf pitch k} {expr {$center + ($k - $nf/2.0)*$pitch}}
proc gate {center nf pitch k} {expr {$center + ($k - $nf/2.0 + 0.5)*$pitch}}

# xm1, common gate, alone in its p-well; the generator's ring is the p-well tap
box values [expr {$cg_x - $cg_ring}]um -${ring_y}um [expr {$cg_x - $cg_ring}]um -${ring_y}um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xm1 w $finger l 0.25 nf $cg_nf \
    guard 1 topc 1 botc 1 viagl 0 viagr 100 viagt 0 viagb 0

# xm2 diode and xm3 mirror in one row; the ring is the substrate tap
box values [expr {$row_x - $row_ring}]um -${ring_y}um [expr {$row_x - $row_ring}]um -${ring_y}um
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xm23 w $finger l 0.15 nf $row_nf \
    guard 1 topc 1 botc 1 viagl 100 viagr 100 viagt 0 viagb 0

# deep n-well under xm1, ring at vdd
# the box keeps 0.6 um from the p-well tap to the n-well, which reaches 1.03 um inside
box values -13.1um -5.0um 13.1um 5.0um
sky130::deep_nwell_draw
via mcon -12.0 4.945 12.0 5.115
rect m1 -12.0 4.915 -9.0 6.5

# xm1 gate: contacts alternate top and bottom, joined at the left
rect m1 -12.3 -$pad_hi [expr {[gate $cg_x $cg_nf $cg_pitch 38] + 0.145}] -$pad_lo
rect m1 -12.3 $pad_lo [expr {[gate $cg_x $cg_nf $cg_pitch 39] + 0.145}] $pad_hi
rect m1 -12.3 -$pad_hi -11.9 $pad_hi
rect m1 -13.5 -0.2 -11.9 0.2

# xm1 drains on odd strips, sources and p-well ring on even
rect m2 -10.56 0.3 10.56 2.35
rect m2 -11.1 -2.35 11.75 -0.3
for {set k 0} {$k <= $cg_nf} {incr k} {
    set x [strip $cg_x $cg_nf $cg_pitch $k]
    if {$k % 2} {
        via via1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] 2.25
    } else {
        via via1 [expr {$x - 0.13}] -2.25 [expr {$x + 0.13}] -0.4
    }
}
set x [expr {$cg_x + $cg_ring}]
via via1 [expr {$x - 0.13}] -2.25 [expr {$x + 0.13}] -0.4

# xm2 and xm3 finger pairs around each drain, abba for one centroid
set diode_strips {}
set mirror_strips {}
for {set j 1} {$j <= 24} {incr j} {
    if {$j % 4 < 2} {
        lappend diode_strips [expr {2*$j}]
    } else {
        lappend mirror_strips [expr {2*$j}]
    }
}

# diode drains run into both gate bars
foreach k $diode_strips {
    set x [strip $row_x $row_nf $row_pitch $k]
    rect m1 [expr {$x - 0.115}] -$pad_hi [expr {$x + 0.115}] $pad_hi
}
set first [strip $row_x $row_nf $row_pitch 2]
set last [strip $row_x $row_nf $row_pitch 48]
rect m1 [expr {[gate $row_x $row_nf $row_pitch 1] - 0.145}] $pad_lo [expr {$last + 0.115}] $pad_hi
rect m1 [expr {$first - 0.115}] -4.1 [expr {[gate $row_x $row_nf $row_pitch 48] + 0.145}] -$pad_lo

# end fingers are dummies: gate, source and drain on vss
set x0 [strip $row_x $row_nf $row_pitch 0]
set x1 [strip $row_x $row_nf $row_pitch 1]
rect m1 [expr {$x0 - 0.115}] -$pad_hi [expr {$x1 + 0.115}] -2.4
set x0 [strip $row_x $row_nf $row_pitch 49]
set x1 [strip $row_x $row_nf $row_pitch 50]
rect m1 [expr {$x0 - 0.115}] 2.4 [expr {$x1 + 0.115}] $pad_hi

# mirror drains, sources with the ring
set x0 [strip $row_x $row_nf $row_pitch [lindex $mirror_strips 0]]
set x1 [strip $row_x $row_nf $row_pitch [lindex $mirror_strips end]]
rect m2 [expr {$x0 - 0.3}] 0.3 [expr {$x1 + 0.3}] 2.35
foreach k $mirror_strips {
    set x [strip $row_x $row_nf $row_pitch $k]
    via via1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] 2.25
}
rect m2 [expr {$row_x - $row_ring - 0.23}] -2.35 $right -0.3
for {set k 1} {$k < $row_nf} {incr k 2} {
    set x [strip $row_x $row_nf $row_pitch $k]
    via via1 [expr {$x - 0.13}] -2.25 [expr {$x + 0.13}] -0.4
}
foreach x [list [expr {$row_x - $row_ring}] [expr {$row_x + $row_ring}]] {
    via via1 [expr {$x - 0.13}] -2.25 [expr {$x + 0.13}] -0.4
}

# rf plate from xm1 sources down to the lower gate bar
via via1 [expr {$first + 0.04}] -3.95 [expr {$last + 0.06}] -3.65
rect m2 [expr {$first - 0.06}] -5.2 [expr {$last + 0.26}] -3.55
via via2 [expr {$first + 0.14}] -5.0 [expr {$last + 0.06}] -4.4
via via2 -10.8 -2.2 11.4 -0.45
rect m3 -11.2 -5.8 14.5 -0.35
rect m3 -11.2 -5.8 [expr {$last + 0.46}] -2.75

# outputs: equal m3 runs from the strap to the top edge
foreach x [list $cg_x $row_x] {
    via via2 [expr {$x - 1.8}] 0.45 [expr {$x + 1.8}] 2.2
    rect m3 [expr {$x - 2.0}] 0.35 [expr {$x + 2.0}] 6.5
}

port_label rf m3 12.5 -5.8 14.0 -5.5
port_label vb_cg m1 -13.5 -0.2 -13.2 0.2
port_label out_p m3 [expr {$cg_x - 2.0}] 6.2 [expr {$cg_x + 2.0}] 6.5
port_label out_n m3 [expr {$row_x - 2.0}] 6.2 [expr {$row_x + 2.0}] 6.5
port_label vdd m1 -12.0 6.2 -9.0 6.5
port_label vss m2 40.6 -2.35 $right -0.3

select top cell
gds write rapmix_micro
quit -noprompt

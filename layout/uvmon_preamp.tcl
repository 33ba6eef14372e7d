set name uvmon_preamp
set out_dir build/layout
file mkdir $out_dir

load $name -silent

source layout/draw.tcl

# Gate of a finger joined in local interconnect to the contact beside it (diode)
proc tie_gate {row i k} {
    set top [expr {[dict get $row y] + [dict get $row w] / 2.0}]
    set gate [finger_x $row $i]
    set contact [contact_x $row $k]
    set low [expr {$top + [dict get $row pad]}]
    set high [expr {$low + 0.17}]
    paint_rect locali [expr {min($gate, $contact) - 0.085}] $low [expr {max($gate, $contact) + 0.085}] $high
    paint_rect locali [expr {$contact - 0.085}] [expr {$top - 0.1}] [expr {$contact + 0.085}] $high
}

# FLOORPLAN
# One column of rows, from vdd at the top to vss at the bottom: the tail units, the input pair in
# a well of its own, the loads, the bleed sinks and two rows of floor diodes. Second-metal tracks
# run across the rows and third-metal trunks carry outp, outn and floor down between them.
# The gate pads of the generators sit 0.235 um (PMOS) or 0.19 um (NMOS) beyond the diffusion and
# are 0.17 um tall.
set left -8.6
set right 8.6
set pitch_long 1.29   ;# finger pitch at L = 1 um
set pitch_short 0.48  ;# finger pitch at L = 0.16 um, stretched by the generator

set tail [dict create x 0 y 16 w 8 nf 10 pitch $pitch_long pad 0.235]
set pair [dict create x 0 y 0 w 18.75 nf 10 pitch $pitch_short pad 0.235]
set load [dict create x 0 y -13.5 w 3 nf 4 pitch $pitch_long pad 0.19]
set bleed_left [dict create x -3 y -18.5 w 4 nf 4 pitch $pitch_long pad 0.19]
set bleed_right [dict create x 3 y -18.5 w 4 nf 4 pitch $pitch_long pad 0.19]
set floor_upper [dict create x 0 y -32 w 20 nf 12 pitch $pitch_long pad 0.19]
set floor_lower [dict create x 0 y -53.5 w 20 nf 12 pitch $pitch_long pad 0.19]

set outn_trunk -1.0
set outp_trunk 1.0
set floor_trunk 0

# DEVICES
draw_fet pfet 8 1 10 0 16
draw_fet pfet 18.75 0.16 10 0 0
draw_fet nfet 3 1 4 0 -13.5
draw_fet nfet 4 1 4 -3 -18.5
draw_fet nfet 4 1 4 3 -18.5
draw_fet nfet 20 1 12 0 -32
draw_fet nfet 20 1 12 0 -53.5

# RAILS AND WELLS
set vdd_low 20.61
tap_rail nsub $left $vdd_low $right [expr {$vdd_low + 0.29}]
paint_rect nwell [expr {$left - 0.18}] 11.4 [expr {$right + 0.18}] [expr {$vdd_low + 0.47}]

# Each rail under a floor row is kept 0.25 um from the gate contacts above it (licon.9).
set vss_rails {-11.29 -42.9 -64.4}
foreach low $vss_rails {
    tap_rail psub $left $low $right [expr {$low + 0.29}]
    foreach x [list [expr {$left + 0.2}] [expr {$right - 0.2}]] { via1 $x [expr {$low + 0.145}] }
}
foreach x [list [expr {$left + 0.2}] [expr {$right - 0.2}]] {
    paint_rect metal2 [expr {$x - 0.2}] [expr {[lindex $vss_rails end] + 0.015}] [expr {$x + 0.2}] [expr {[lindex $vss_rails 0] + 0.275}]
}

# TAIL
# Even contacts are sources on vdd, odd ones drains on the tail bus below the row. The bottom gate
# pads are joined in local interconnect and carry pbias out to the left.
foreach k {0 2 4 6 8 10} { extend_contact $tail $k [expr {$vdd_low + 0.145}] }
foreach k {1 3 5 7 9} { extend_contact $tail $k 11.2 }
paint_rect metal1 [expr {[contact_x $tail 1] - 0.115}] 11.0 [expr {[contact_x $tail 9] + 0.115}] 11.4
foreach x {-2.0 2.0} {
    via1 $x 11.2
    paint_rect metal2 [expr {$x - 0.2}] 8.325 [expr {$x + 0.2}] 11.33
}
paint_rect locali -7.45 11.595 [expr {[finger_x $tail 9] + 0.5}] 11.765
mcon -7.3 11.68
paint_rect metal1 $left 11.53 -7.15 11.83

# INPUT PAIR
# Ten fingers in one diffusion: a dummy, then two-finger groups A B B A sharing their drains, then
# a dummy. A is the inp side, draining to outn. Every other contact is the common source on the
# tail, and so are both ends, which short the dummies.
# Below 0.26 um the generator puts the gate pads of neighbouring fingers on opposite sides, odd
# fingers on top. The B pads on each side are joined in a bar next to the diffusion, the A pads
# in a bar outside it, and each bar leaves the row on metal (A to the left, B to the right).
set pair_tail_contacts {0 1 3 5 7 9 10}
set pair_drain_contacts {2 4 6 8}
set pair_drains {
    outn
    outp
    outp
    outn
}
foreach side {1 -1} {
    set edge [expr {$side * 9.375}]
    set inner [expr {$edge + $side * 0.32}]
    set outer [expr {$edge + $side * 0.66}]
    set escape [expr {$edge + $side * 1.05}]
    if {$side > 0} {
        set a_fingers {1 7}
        set b_fingers {3 5}
        set dummy 9
        set dummy_contact 10
        set b_via -0.24
    } else {
        set a_fingers {2 8}
        set b_fingers {4 6}
        set dummy 0
        set dummy_contact 0
        set b_via 0.24
    }

    # dummy gate to the tail
    set gate [finger_x $pair $dummy]
    set contact [contact_x $pair $dummy_contact]
    paint_rect locali [expr {min($gate - 0.165, $contact - 0.085)}] [expr {$inner - 0.085}] [expr {max($gate + 0.165, $contact + 0.085)}] [expr {$inner + 0.085}]
    paint_rect locali [expr {$contact - 0.085}] [expr {min($inner, $edge - $side * 0.1)}] [expr {$contact + 0.085}] [expr {max($inner, $edge - $side * 0.1)}]

    # inn bar
    paint_rect locali [expr {[finger_x $pair [lindex $b_fingers 0]] - 0.165}] [expr {$inner - 0.085}] [expr {[finger_x $pair [lindex $b_fingers end]] + 0.165}] [expr {$inner + 0.085}]
    mcon $b_via $inner
    paint_rect metal1 [expr {$b_via - 0.13}] [expr {min($inner - $side * 0.145, $escape + $side * 0.15)}] [expr {$b_via + 0.13}] [expr {max($inner - $side * 0.145, $escape + $side * 0.15)}]
    paint_rect metal1 [expr {$b_via - 0.13}] [expr {$escape - 0.15}] 3.65 [expr {$escape + 0.15}]

    # inp bar
    foreach i $a_fingers {
        set x [finger_x $pair $i]
        paint_rect locali [expr {$x - 0.085}] [expr {min($inner, $outer)}] [expr {$x + 0.085}] [expr {max($inner, $outer)}]
    }
    paint_rect locali -3.65 [expr {$outer - 0.085}] [expr {[finger_x $pair [lindex $a_fingers end]] + 0.085}] [expr {$outer + 0.085}]
    mcon -3.5 $outer
}
paint_rect metal1 -3.65 -10.18 -3.35 10.18
paint_rect metal1 3.35 -10.575 3.65 10.575

# well on the tail, tapped at both ends of the row
paint_rect nwell -3.325 -9.875 3.325 9.875
tap_column nsub -3.145 -9.375 -2.855 9.375
tap_column nsub 2.855 -9.375 3.145 9.375

# tracks over the pair: tail, outn and outp in turn from the top
for {set j 0} {$j < 12} {incr j} {
    set y [expr {8.475 - 1.5 * $j}]
    set net [lindex {tail outn outp} [expr {$j % 3}]]
    if {$net eq "tail"} {
        track $pair $y -3.16 3.16 $pair_tail_contacts
        via1 -3.0 $y
        via1 3.0 $y
        continue
    }
    set columns {}
    foreach k $pair_drain_contacts drain $pair_drains {
        if {$drain eq $net} { lappend columns $k }
    }
    track $pair $y -1.6 1.6 $columns
    via2 [set ${net}_trunk] $y
}

# LOADS
# Diodes in the order outp outn outn outp, each gate tied to its drain over the top of the row.
# The sources go up to the rail.
tie_gate $load 0 0
tie_gate $load 1 2
tie_gate $load 2 2
tie_gate $load 3 4
foreach k {1 3} { extend_contact $load $k -11.145 }
track $load -12.9 -2.75 2.75 {0 4}
track $load -14.1 -2.75 2.75 {2}
via2 $outp_trunk -12.9
via2 $outn_trunk -14.1

# BLEED
# Two rows of four, outp outn outn outp and then outn outp outp outn, sources on the floor.
# One bar over all the top gate pads carries nbias out to the left.
paint_rect locali -6.45 -16.31 [expr {[finger_x $bleed_right 3] + 0.5}] -16.14
mcon -6.3 -16.225
paint_rect metal1 $left -16.375 -6.15 -16.075
foreach y {-17.5 -18.5 -19.5} { paint_rect metal2 -5.75 [expr {$y - 0.15}] 5.75 [expr {$y + 0.15}] }
foreach row [list $bleed_left $bleed_right] outp {{0 4} {2}} outn {{2} {0 4}} {
    foreach k $outp { via1 [contact_x $row $k] -17.5 }
    foreach k $outn { via1 [contact_x $row $k] -18.5 }
    foreach k {1 3} { via1 [contact_x $row $k] -19.5 }
}
via2 $outp_trunk -17.5
via2 $outn_trunk -18.5
via2 $floor_trunk -19.5

# FLOOR
# Odd contacts are the diode drains, tied to the gate bar over the top of the row. Even contacts
# are sources on the rail below.
foreach row [list $floor_upper $floor_lower] rail [lrange $vss_rails 1 2] {
    set y [dict get $row y]
    set bar [expr {$y + 10.19}]
    paint_rect locali [expr {[finger_x $row 0] - 0.5}] $bar [expr {[finger_x $row 11] + 0.5}] [expr {$bar + 0.17}]
    foreach k {1 3 5 7 9 11} {
        set x [contact_x $row $k]
        paint_rect locali [expr {$x - 0.085}] [expr {$y + 9.9}] [expr {$x + 0.085}] [expr {$bar + 0.17}]
    }
    foreach k {0 2 4 6 8 10 12} { extend_contact $row $k [expr {$rail + 0.145}] }
    foreach offset {5 -5} {
        track $row [expr {$y + $offset}] -6.65 6.65 {1 3 5 7 9 11}
        via2 $floor_trunk [expr {$y + $offset}]
    }
}

# Both floor rows are tapped at their ends as well, because the middle of a 20 um row is more than
# 15 um from either rail (LU.2).
foreach x [list $left [expr {$right - 0.29}]] {
    tap_column psub $x [lindex $vss_rails 2] [expr {$x + 0.29}] [expr {[dict get $floor_upper y] + 10}]
}

# TRUNKS
paint_rect metal3 [expr {$outn_trunk - 0.2}] -18.7 [expr {$outn_trunk + 0.2}] 7.175
paint_rect metal3 [expr {$outp_trunk - 0.2}] -17.7 [expr {$outp_trunk + 0.2}] 5.675
paint_rect metal3 [expr {$floor_trunk - 0.2}] -58.7 [expr {$floor_trunk + 0.2}] -19.3

# PORTS
paint_rect metal1 $left -0.15 -3.35 0.15
paint_rect metal1 3.35 -0.15 $right 0.15
label_port inp metal1 1 $left -0.15 -7.6 0.15
label_port inn metal1 2 7.6 -0.15 $right 0.15
label_port outp metal3 3 [expr {$outp_trunk - 0.2}] -16.5 [expr {$outp_trunk + 0.2}] -15.5
label_port outn metal3 4 [expr {$outn_trunk - 0.2}] -16.5 [expr {$outn_trunk + 0.2}] -15.5
label_port pbias metal1 5 $left 11.53 -7.6 11.83
label_port nbias metal1 6 $left -16.375 -7.6 -16.075
label_port vdd metal1 7 $left $vdd_low $right [expr {$vdd_low + 0.29}]
label_port vss metal1 8 $left [lindex $vss_rails end] $right [expr {[lindex $vss_rails end] + 0.29}]

# VIEWS
cd $out_dir
save $name
gds write $name.gds
quit -noprompt

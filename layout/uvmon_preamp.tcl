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

# Tap column without first metal
proc well_tap {x1 y1 x2 y2} {
    paint_rect nsubdiff $x1 $y1 $x2 $y2
    paint_rect nsubdiffcont [expr {$x1 + 0.06}] [expr {$y1 + 0.12}] [expr {$x2 - 0.06}] [expr {$y2 - 0.12}]
    paint_rect locali [expr {$x1 + 0.06}] [expr {$y1 + 0.04}] [expr {$x2 - 0.06}] [expr {$y2 - 0.04}]
}

# Second-metal track over contacts that stop on local interconnect
proc drop_track {row y columns} {
    set x1 [expr {[contact_x $row [lindex $columns 0]] - 0.2}]
    set x2 [expr {[contact_x $row [lindex $columns end]] + 0.2}]
    wire2 $y $x1 $x2
    foreach k $columns { drop [contact_x $row $k] $y }
}

# FLOORPLAN
# The core column on the left runs from vdd at the top through the tail units, the input pair in a
# well of its own and the loads down to the two bleed rows. The floor diodes stand away from the
# outputs, in two rows on the right and three units on each side of the pair. Third-metal trunks
# carry outp and outn down the middle of the core, where nothing else runs.
# The gate pads of the generators sit 0.235 um (PMOS) or 0.19 um (NMOS) beyond the diffusion and
# are 0.17 um tall.
set left -8.9
set core_right 8.9
set pitch_long 1.29   ;# finger pitch at L = 1 um
set pitch_load 0.79   ;# finger pitch at L = 0.5 um
set pitch_short 0.48  ;# finger pitch at L = 0.16 um, stretched by the generator

set tail [dict create x 0 y 16 w 8 nf 12 pitch $pitch_long pad 0.235]
set pair [dict create x 0 y 0 w 18.75 nf 10 pitch $pitch_short pad 0.235]
set load [dict create x 0 y -14.5 w 5 nf 4 pitch $pitch_load pad 0.19]
set bleed_left [dict create x -5.16 y -20.5 w 4 nf 5 pitch $pitch_long pad 0.19]
set bleed_right [dict create x 5.16 y -20.5 w 4 nf 5 pitch $pitch_long pad 0.19]
set floor_x 18.2
set floor_upper [dict create x $floor_x y 9.0 w 20 nf 12 pitch $pitch_long pad 0.19]
set floor_lower [dict create x $floor_x y -12.5 w 20 nf 12 pitch $pitch_long pad 0.19]
set floor_inp [dict create x -6.25 y 0 w 20 nf 3 pitch $pitch_long pad 0.19]
set floor_inn [dict create x 6.25 y 0 w 20 nf 3 pitch $pitch_long pad 0.19]
set floor_left 9.6
set right 26.8

set outn_trunk -1.0
set outp_trunk 1.0
set floor_trunk $floor_x

# DEVICES
# Output contacts stop on local interconnect, with vias only where a track crosses.
draw_fet pfet 8 1 12 0 16
draw_fet pfet 18.75 0.16 10 0 0 {viasrc 0 viadrn 0}
draw_fet nfet 5 0.5 4 0 -14.5 {viadrn 0}
draw_fet nfet 4 1 5 -5.16 -20.5 {viadrn 0}
draw_fet nfet 4 1 5 5.16 -20.5 {viadrn 0}
draw_fet nfet 20 1 12 $floor_x 9.0
draw_fet nfet 20 1 12 $floor_x -12.5
draw_fet nfet 20 1 3 -6.25 0 {viasrc 0}
draw_fet nfet 20 1 3 6.25 0 {viadrn 0}

# RAILS AND WELLS
set vdd_low 20.61
tap_rail nsub $left $vdd_low $core_right [expr {$vdd_low + 0.29}]
paint_rect nwell [expr {$left - 0.18}] 11.4 [expr {$core_right + 0.18}] [expr {$vdd_low + 0.47}]

# Each rail under a floor row is kept 0.25 um from the gate contacts above it (licon.9).
set load_rail -11.29
set floor_rail -1.9
set vss_low -23.4
tap_rail psub $left $load_rail [expr {$floor_left + 0.29}] [expr {$load_rail + 0.29}]
tap_rail psub $floor_left $floor_rail $right [expr {$floor_rail + 0.29}]
tap_rail psub $left $vss_low $right [expr {$vss_low + 0.29}]

# The floor rows are tapped at their ends as well, because the top of a 20 um row is more than
# 15 um from the rail below it (LU.2). The columns also join the three vss rails.
set floor_top [expr {[dict get $floor_upper y] + 10}]
foreach x [list $floor_left [expr {$right - 0.29}]] {
    tap_column psub $x $vss_low [expr {$x + 0.29}] $floor_top
}
tap_column psub $left $load_rail [expr {$left + 0.29}] 10.0  ;# side units of the floor

# TAIL
# Even contacts are sources on vdd, odd ones drains on the tail bus below the row. The bottom gate
# pads are joined in local interconnect and carry pbias out to the left.
foreach k {0 2 4 6 8 10 12} { extend_contact $tail $k [expr {$vdd_low + 0.145}] }
foreach k {1 3 5 7 9 11} { extend_contact $tail $k 11.2 }
paint_rect metal1 [expr {[contact_x $tail 1] - 0.115}] 11.0 [expr {[contact_x $tail 11] + 0.115}] 11.4
foreach x {-2.0 2.0} {
    via1 $x 11.2
    paint_rect metal2 [expr {$x - 0.2}] 8.325 [expr {$x + 0.2}] 11.33
}
paint_rect locali -8.75 11.595 [expr {[finger_x $tail 11] + 0.5}] 11.765
mcon -8.55 11.68
paint_rect metal1 $left 11.53 -8.4 11.83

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

# drain contacts cut back to the bottom third
# A full-height drain strip put 2.5 fF on its output against the tail strips beside it. The
# diffusion above the cut adds only drain resistance, which a saturated pair does not feel.
set drain_cut -3.0
foreach k $pair_drain_contacts {
    set x [contact_x $pair $k]
    place_box [expr {$x - 0.085}] $drain_cut [expr {$x + 0.085}] 9.56
    erase locali
    erase pdiffc
    paint_rect pdiff [expr {$x - 0.085}] $drain_cut [expr {$x + 0.085}] 9.375
    paint_rect locali [expr {$x - 0.085}] $drain_cut [expr {$x + 0.085}] [expr {$drain_cut + 0.08}]
}

# well on the tail, tapped at both ends of the row
# The taps stop on local interconnect. With first metal on them they put 1.1 fF on the input column
# beside each.
paint_rect nwell -3.325 -9.875 3.325 9.875
well_tap -3.145 -9.375 -2.855 9.375
well_tap 2.855 -9.375 3.145 9.375

# one track a net, the tail's at the top and the outputs' next to the loads
set tail_track 8.475
set outn_track -7.9
set outp_track -8.6
drop_track $pair $tail_track $pair_tail_contacts
wire2 $tail_track -3.16 3.16
drop -3.0 $tail_track
drop 3.0 $tail_track
foreach net {outn outp} {
    set columns {}
    foreach k $pair_drain_contacts drain $pair_drains {
        if {$drain eq $net} { lappend columns $k }
    }
    set y [set ${net}_track]
    set trunk [set ${net}_trunk]
    drop_track $pair $y $columns
    wire2 $y [expr {min($trunk - 0.3, [contact_x $pair [lindex $columns 0]])}] [expr {max($trunk + 0.3, [contact_x $pair [lindex $columns end]])}]
    via2 $trunk $y
}

# LOADS
# Diodes in the order outp outn outn outp, each gate tied to its drain over the top of the row.
# The sources go up to the rail.
tie_gate $load 0 0
tie_gate $load 1 2
tie_gate $load 2 2
tie_gate $load 3 4
foreach k {1 3} { extend_contact $load $k [expr {$load_rail + 0.145}] }
set load_outp -13.0
set load_outn -14.2
drop_track $load $load_outp {0 4}
via2 $outp_trunk $load_outp
drop [contact_x $load 2] $load_outn
wire2 $load_outn [expr {$outn_trunk - 0.3}] [expr {[contact_x $load 2] + 0.2}]
via2 $outn_trunk $load_outn

# BLEED
# Fingers n p p n n on the left and p p p n n on the right, by drain. With five fingers in a row
# the two sides share a centroid only at a row spacing of 10.32 um (eight half pitches), so the
# rows must not be moved closer. The floor track runs between the output tracks to keep them
# apart. One bar over all the top gate pads carries nbias out to the left.
set bleed_outp -19.4
set bleed_outn -21.6
set bleed_floor -20.5
paint_rect locali -8.75 -18.31 [expr {[finger_x $bleed_right 4] + 0.5}] -18.14
mcon -8.55 -18.225
paint_rect metal1 $left -18.375 -8.4 -18.075
foreach row [list $bleed_left $bleed_right] outp {{2} {0 2}} outn {{0 4} {4}} {
    foreach k $outp { drop [contact_x $row $k] $bleed_outp }
    foreach k $outn { drop [contact_x $row $k] $bleed_outn }
    foreach k {1 3 5} { via1 [contact_x $row $k] $bleed_floor }
}
wire2 $bleed_outp [expr {[contact_x $bleed_left 2] - 0.2}] [expr {[contact_x $bleed_right 2] + 0.2}]
wire2 $bleed_outn [expr {[contact_x $bleed_left 0] - 0.2}] [expr {[contact_x $bleed_right 4] + 0.2}]
via2 $outp_trunk $bleed_outp
via2 $outn_trunk $bleed_outn

# FLOOR
# Twelve units a row on the right and three on each side of the pair. The diode drains are tied to
# the gate bar over the top of the row, and the sources go down to the rail below. The bleed's floor
# track runs on over the lower row.
# Next to the input columns each side row has a drain on local interconnect only. A first-metal
# strip there put 0.4 fF on the input beside it.
set floor_rows [list \
    $floor_upper $floor_rail {1 3 5 7 9 11} {0 2 4 6 8 10 12} \
    $floor_lower $vss_low {1 3 5 7 9 11} {0 2 4 6 8 10 12} \
    $floor_inp $load_rail {1 3} {0 2} \
    $floor_inn $load_rail {0 2} {1 3} \
]
foreach {row rail drains sources} $floor_rows {
    set y [dict get $row y]
    set nf [dict get $row nf]
    set bar [expr {$y + 10.19}]
    set bar_start [expr {min([finger_x $row 0] - 0.5, [contact_x $row [lindex $drains 0]] - 0.085)}]
    set bar_end [expr {max([finger_x $row [expr {$nf - 1}]] + 0.5, [contact_x $row [lindex $drains end]] + 0.085)}]
    paint_rect locali $bar_start $bar $bar_end [expr {$bar + 0.17}]
    foreach k $drains {
        set x [contact_x $row $k]
        paint_rect locali [expr {$x - 0.085}] [expr {$y + 9.9}] [expr {$x + 0.085}] [expr {$bar + 0.17}]
    }
    foreach k $sources { extend_contact $row $k [expr {$rail + 0.145}] }
}
set floor_track [expr {[dict get $floor_upper y] - 5}]
set floor_drains {1 3 5 7 9 11}
track $floor_upper $floor_track [expr {[contact_x $floor_upper 1] - 0.2}] [expr {[contact_x $floor_upper 11] + 0.2}] $floor_drains
track $floor_lower $bleed_floor [expr {[contact_x $bleed_left 1] - 0.2}] [expr {[contact_x $floor_lower 11] + 0.2}] $floor_drains
via2 $floor_trunk $floor_track
via2 $floor_trunk $bleed_floor

# side units down to the bleed's floor track, clear of the inputs' ports
set side_track 5.0
foreach row [list $floor_inp $floor_inn] drains {{1 3} {0 2}} {
    drop_track $row $side_track $drains
    set x [dict get $row x]
    via2 $x $side_track
    via2 $x $bleed_floor
    trunk $x [expr {$bleed_floor - 0.3}] [expr {$side_track + 0.3}]
}

# TRUNKS
trunk $outn_trunk [expr {$bleed_outn - 0.3}] [expr {$outn_track + 0.3}]
trunk $outp_trunk [expr {$bleed_outp - 0.3}] [expr {$outp_track + 0.3}]
trunk $floor_trunk [expr {$bleed_floor - 0.3}] [expr {$floor_track + 0.3}]

# PORTS
# The inputs leave in second metal over the side floor units. inn is labelled at the core's right
# edge, in the channel beside the floor rows.
foreach x {-3.5 3.5} { via1 $x 0 }
wire2 0 $left -3.3
wire2 0 3.3 $core_right
label_port inp metal2 1 $left -0.15 -7.6 0.15
label_port inn metal2 2 7.6 -0.15 $core_right 0.15
label_port outp metal3 3 [expr {$outp_trunk - 0.2}] -17.0 [expr {$outp_trunk + 0.2}] -16.0
label_port outn metal3 4 [expr {$outn_trunk - 0.2}] -17.0 [expr {$outn_trunk + 0.2}] -16.0
label_port pbias metal1 5 $left 11.53 -8.4 11.83
label_port nbias metal1 6 $left -18.375 -8.4 -18.075
label_port vdd metal1 7 $left $vdd_low $core_right [expr {$vdd_low + 0.29}]
label_port vss metal1 8 $left $vss_low $right [expr {$vss_low + 0.29}]

# VIEWS
cd $out_dir
save $name
gds write $name.gds
quit -noprompt

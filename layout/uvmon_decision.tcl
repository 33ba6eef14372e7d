set name uvmon_decision
set out_dir build/layout
file mkdir $out_dir

load $name -silent

source layout/draw.tcl

# Viali and first metal on a contact strip that the generator left in local interconnect
proc strap {row k y1 y2} {
    set x [contact_x $row $k]
    set edge [expr {[dict get $row y] - [dict get $row w] / 2.0}]
    paint_rect viali [expr {$x - 0.085}] [expr {$edge + 0.06}] [expr {$x + 0.085}] [expr {$edge + [dict get $row w] - 0.06}]
    paint_rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# FLOORPLAN
# From vdd at the top: the bias units in two rows, the input pair in a well of its own with the
# timer capacitor beside it, then a strip of small devices with its NMOS row under the vss rail and
# its PMOS row over a second vdd rail. The mirror and the gain stage sit in the strip right under
# the pair, so stage, diode and decide stay inside a few microns of the strip.
set left -0.3
set right 33.28
set pitch_unit 1.29   ;# finger pitch at L = 1 um
set pitch_pair 0.48   ;# finger pitch at L = 0.15 um, stretched by the generator
set pitch_mirror 0.79 ;# finger pitch at L = 0.5 um

# Left units: charge, the timer stack, vdd and tail in turn, the clamp stack ending on clampgate.
# Right units: the hysteresis stack folded about its middle, with the four first-level units about
# two vdd contacts and steer at both ends.
set units_left [dict create x 8.185 y 0 w 8 nf 12 pitch $pitch_unit]
set units_right [dict create x 24.755 y 0 w 8 nf 12 pitch $pitch_unit]
set pair_x 12.4
set pair [dict create x $pair_x y -14.2 w 15 nf 10 pitch $pitch_pair]
set charge_x 4.6
set charge_y -18.56

# Strip: NMOS bottoms on strip_n, PMOS tops on strip_p
set strip_n -26.13
set strip_p [expr {$strip_n - 0.94}]
set mirror [dict create x $pair_x y [expr {$strip_n + 0.5}] w 1 nf 6 pitch $pitch_mirror]
set reference_x 17.0
set gain_x [expr {$reference_x + 2.5 * $pitch_mirror}]
set reference_n [dict create x $reference_x y [expr {$strip_n + 0.5}] w 1 nf 1 pitch $pitch_mirror]
set gain_n [dict create x $gain_x y [expr {$strip_n + 0.5}] w 1 nf 2 pitch $pitch_mirror]
set gain_p_top [expr {$strip_p - 0.3}]  ;# clear of the NMOS gate pads, which are on other nets
set gain_p [dict create x [expr {$gain_x - $pitch_mirror / 2.0}] y [expr {$gain_p_top - 0.75}] w 1.5 nf 3 pitch $pitch_mirror]
set clampref_x 7.4
set clampfoot_x 8.9

set tail_trunk $pair_x
set stage_trunk [expr {$pair_x + 1.0}]
set diode_trunk $pair_x
set clampgate_trunk 8.0
set steer_trunk 31.88
set inp_column [expr {$pair_x - 3.48}]
set inn_column [expr {$pair_x + 3.48}]

# DEVICES
draw_fet pfet 8 1 12 [dict get $units_left x] 0
draw_fet pfet 8 1 12 [dict get $units_right x] 0
# The pair's and the mirror's contacts stop on local interconnect. A full-height first-metal strip
# on every contact put some 10 fF on stage and on diode against the tail strips beside them.
draw_fet pfet 15 0.15 10 $pair_x -14.2 {viasrc 0 viadrn 0}
draw_fet nfet 1 0.5 6 $pair_x [dict get $mirror y] {viasrc 0 viadrn 0}
draw_fet nfet 1 0.5 1 $reference_x [dict get $reference_n y]
draw_fet nfet 1 0.5 2 $gain_x [dict get $gain_n y]
draw_fet pfet 1.5 0.5 3 [dict get $gain_p x] [dict get $gain_p y]
draw_fet nfet 0.42 0.5 1 $clampref_x [expr {$strip_n + 0.21}]
draw_fet nfet 1 0.5 1 $clampfoot_x [expr {$strip_n + 0.5}]
draw_fet nfet 8 5 1 $charge_x $charge_y

# strip columns: x, NMOS width and length, PMOS width and length, rails on the left contacts
set strip_columns {
    enable     1.0   0.42 0.15 0.84 0.15 {n p}
    reset      2.6   0.42 0.15 0    0    {n}
    blank      4.2   0.42 0.15 0.84 0.15 {n p}
    presetb    5.8   0.42 0.15 0.84 0.15 {n p}
    preset     15.8  1    0.15 0    0    {}
    gainswitch 20.95 2    0.15 0    0    {}
    force      22.5  0.42 0.15 0    0    {n}
    out        24.1  0.42 0.3  2    0.15 {n p}
    outb       25.7  0.42 0.15 0.84 0.15 {n p}
    steerbad   27.3  0    0    0.42 0.15 {}
    steergood  28.9  0    0    0.42 0.15 {}
}
foreach {column x wn ln wp lp rails} $strip_columns {
    set offset_n [expr {($ln + 0.29) / 2.0}]
    set offset_p [expr {($lp + 0.29) / 2.0}]
    set gate_x($column) [expr {$x - max($offset_n, $offset_p) - 0.48}]
    set source_n($column) [expr {$x - $offset_n}]
    set drain_n($column) [expr {$x + $offset_n}]
    set source_p($column) [expr {$x - $offset_p}]
    set drain_p($column) [expr {$x + $offset_p}]
    if {$wn > 0} { draw_fet nfet $wn $ln 1 $x [expr {$strip_n + $wn / 2.0}] }
    if {$wp > 0} { draw_fet pfet $wp $lp 1 $x [expr {$strip_p - $wp / 2.0}] }
}

# RAILS AND WELLS
set vdd_top 4.61
set vss_low [expr {$strip_n + 2.64}]
set vdd_low [expr {$strip_p - 4.3}]
tap_rail nsub $left $vdd_top $right [expr {$vdd_top + 0.29}]
tap_rail psub $left $vss_low $right [expr {$vss_low + 0.29}]
tap_rail nsub $left $vdd_low $right [expr {$vdd_low + 0.29}]
paint_rect nwell [expr {$left - 0.18}] -4.5 [expr {$right + 0.18}] [expr {$vdd_top + 0.47}]
paint_rect nwell [expr {$left - 0.18}] [expr {$vdd_low - 0.18}] [expr {$right + 0.18}] [expr {$strip_n - 0.44}]

# Both vdd rails are joined over the right edge.
set vdd_link 32.98
stack $vdd_link [expr {$vdd_top + 0.145}]
stack $vdd_link [expr {$vdd_low + 0.145}]
trunk $vdd_link [expr {$vdd_low - 0.1}] [expr {$vdd_top + 0.39}]

# BIAS UNITS
foreach k {4 6 8} { extend_contact $units_left $k [expr {$vdd_top + 0.145}] }
foreach k {5 7} { extend_contact $units_right $k [expr {$vdd_top + 0.145}] }

# tail
track $units_left -2.5 [expr {[contact_x $units_left 5] - 0.2}] [expr {$tail_trunk + 0.2}] {5 7}
via2 $tail_trunk -2.5

# clampgate
set clampgate_x [contact_x $units_left 12]
via1 $clampgate_x -3.6
wire2 -3.6 [expr {$clampgate_trunk - 0.2}] [expr {$clampgate_x + 0.2}]
via2 $clampgate_trunk -3.6

# steer and the hold nodes, each level on contacts mirrored about the middle
track $units_right -3.0 [expr {[contact_x $units_right 0] - 0.2}] [expr {[contact_x $units_right 12] + 0.2}] {0 12}
via2 $steer_trunk -3.0
foreach columns {{4 6 8} {3 9} {2 10} {1 11}} y {-1.5 -0.5 0.5 1.5} {
    set x1 [expr {[contact_x $units_right [lindex $columns 0]] - 0.2}]
    set x2 [expr {[contact_x $units_right [lindex $columns end]] + 0.2}]
    track $units_right $y $x1 $x2 $columns
}

# Every bottom gate pad reaches down to one pbias bar in local interconnect, which leaves on the
# left. The four first-level units of the hysteresis stack share a stub of their own.
set bar_low -4.8
set bar_high -4.63
paint_rect locali [expr {[finger_x $units_left 0] - 0.5}] $bar_low [expr {[finger_x $units_right 11] + 0.5}] $bar_high
foreach row [list $units_left $units_right] {
    for {set i 0} {$i < [dict get $row nf]} {incr i} {
        if {$row eq $units_right && $i >= 4 && $i <= 7} { continue }
        set x [finger_x $row $i]
        paint_rect locali [expr {$x - 0.3}] $bar_low [expr {$x + 0.3}] -4.235
    }
}
set hysteresis_first [finger_x $units_right 4]
set hysteresis_last [finger_x $units_right 7]
paint_rect locali [expr {$hysteresis_first - 0.3}] $bar_low [expr {$hysteresis_last + 0.3}] -4.235
mcon 0.7 [expr {($bar_low + $bar_high) / 2.0}]
paint_rect metal1 $left -4.865 0.845 -4.565

# charge goes down the left edge in second metal
set charge_down [contact_x $units_left 0]
via1 $charge_down -3.6

# INPUT PAIR
# Ten fingers in one diffusion: a dummy, then two-finger groups A B B A sharing their drains, then
# a dummy. A is the inp side, draining to stage. Every other contact is the common source on the
# tail, and so are both ends, which short the dummies.
# Below 0.26 um the generator puts the gate pads of neighbouring fingers on opposite sides, odd
# fingers on top. On each side the B pads are joined by a first-metal bar over the pads, which
# leaves to the right, and the A pads reach out in local interconnect to a bar outside it, which
# leaves to the left.
set pair_y [dict get $pair y]
set pair_tail_contacts {0 1 3 5 7 9 10}
set pair_drain_contacts {2 4 6 8}
set pair_drains {stage diode diode stage}
foreach side {1 -1} {
    set edge [expr {$pair_y + $side * 7.5}]
    set inner [expr {$edge + $side * 0.32}]
    set outer [expr {$edge + $side * 0.66}]
    if {$side > 0} {
        set a_fingers {1 7}
        set b_fingers {3 5}
        set dummy 9
        set dummy_contact 10
    } else {
        set a_fingers {2 8}
        set b_fingers {4 6}
        set dummy 0
        set dummy_contact 0
    }

    # dummy gate to the tail
    set gate [finger_x $pair $dummy]
    set contact [contact_x $pair $dummy_contact]
    paint_rect locali [expr {min($gate - 0.165, $contact - 0.085)}] [expr {$inner - 0.085}] [expr {max($gate + 0.165, $contact + 0.085)}] [expr {$inner + 0.085}]
    paint_rect locali [expr {$contact - 0.085}] [expr {min($inner, $edge - $side * 0.1)}] [expr {$contact + 0.085}] [expr {max($inner, $edge - $side * 0.1)}]

    # inn bar
    foreach i $b_fingers { mcon [finger_x $pair $i] $inner }
    paint_rect metal1 [expr {[finger_x $pair [lindex $b_fingers 0]] - 0.15}] [expr {$inner - 0.115}] [expr {$inn_column + 0.15}] [expr {$inner + 0.115}]

    # inp bar
    foreach i $a_fingers {
        set x [finger_x $pair $i]
        paint_rect locali [expr {$x - 0.085}] [expr {min($inner, $outer)}] [expr {$x + 0.085}] [expr {max($inner, $outer)}]
    }
    paint_rect locali [expr {$inp_column - 0.15}] [expr {$outer - 0.085}] [expr {[finger_x $pair [lindex $a_fingers end]] + 0.085}] [expr {$outer + 0.085}]
    mcon $inp_column $outer
}
set pair_bottom [expr {$pair_y - 8.6}]
paint_rect metal1 [expr {$inp_column - 0.15}] [expr {$pair_bottom - 0.16}] [expr {$inp_column + 0.15}] [expr {$pair_y + 8.275}]
paint_rect metal1 [expr {$inn_column - 0.15}] [expr {$pair_bottom - 0.16}] [expr {$inn_column + 0.15}] [expr {$pair_y + 7.935}]
stack $inp_column $pair_bottom
stack $inn_column $pair_bottom

# well on the tail, tapped at both ends of the row
set pair_tap [expr {[contact_x $pair 10] - $pair_x + 0.455}]
paint_rect nwell [expr {$pair_x - $pair_tap - 0.47}] [expr {$pair_y - 8.0}] [expr {$pair_x + $pair_tap + 0.47}] [expr {$pair_y + 8.0}]
tap_column nsub [expr {$pair_x - $pair_tap - 0.29}] [expr {$pair_y - 7.5}] [expr {$pair_x - $pair_tap}] [expr {$pair_y + 7.5}]
tap_column nsub [expr {$pair_x + $pair_tap}] [expr {$pair_y - 7.5}] [expr {$pair_x + $pair_tap + 0.29}] [expr {$pair_y + 7.5}]

# tracks over the pair: tail at the top, diode and stage at the bottom next to the mirror
set tail_track [expr {$pair_y + 6.75}]
set diode_track [expr {$pair_y - 5.25}]
set stage_track [expr {$pair_y - 6.75}]
set tap_middle [expr {$pair_tap + 0.145}]
wire2 $tail_track [expr {$pair_x - $tap_middle - 0.2}] [expr {$pair_x + $tap_middle + 0.2}]
foreach k $pair_tail_contacts { drop [contact_x $pair $k] $tail_track }
via1 [expr {$pair_x - $tap_middle}] $tail_track
via1 [expr {$pair_x + $tap_middle}] $tail_track
via2 $tail_trunk $tail_track
foreach net {stage diode} {
    set columns {}
    foreach k $pair_drain_contacts drain $pair_drains {
        if {$drain eq $net} { lappend columns $k }
    }
    set y [set ${net}_track]
    set x1 [expr {min([contact_x $pair [lindex $columns 0]], [set ${net}_trunk]) - 0.2}]
    set x2 [expr {max([contact_x $pair [lindex $columns end]], [set ${net}_trunk]) + 0.2}]
    wire2 $y $x1 $x2
    foreach k $columns { drop [contact_x $pair $k] $y }
    via2 [set ${net}_trunk] $y
}

# TIMER CAPACITOR
# Gate pads on charge above and below, diffusion on vss down to the rail.
set charge_top [expr {$charge_y + 4.275}]
set charge_bottom [expr {$charge_y - 4.275}]
foreach x [list [expr {$charge_x - 2.645}] [expr {$charge_x + 2.645}]] {
    paint_rect metal1 [expr {$x - 0.115}] [expr {$vss_low + 0.145}] [expr {$x + 0.115}] [expr {$charge_y - 4}]
}
set charge_pad [expr {$charge_x - 2.2}]
paint_rect metal2 [expr {$charge_down - 0.15}] [expr {$charge_top - 0.15}] [expr {$charge_down + 0.15}] -3.4
wire2 $charge_top [expr {$charge_down - 0.15}] [expr {$charge_pad + 0.2}]
drop $charge_pad $charge_top

# MIRROR AND CLAMP
# Six fingers C D M M D C: the clamps at the ends, the diodes and the mirror devices between them,
# so both pairs share one centroid. Contacts: stage, diode, vss, stage, vss, diode, stage.
set stage_strip [expr {$strip_n + 0.25}]
set diode_strip [expr {$strip_n + 0.75}]
set clampgate_bar [expr {$strip_n + 1.275}]
set mirror_low [expr {$strip_n - 0.36}]
set mirror_high [expr {$strip_n - 0.19}]
foreach k {2 4} { strap $mirror $k $strip_n [expr {$vss_low + 0.145}] }
foreach k {0 3 6} { drop [contact_x $mirror $k] $stage_strip }
drop [contact_x $mirror 5] $diode_strip
strap $mirror 1 [expr {$strip_n - 0.39}] [expr {$strip_n + 1.0}]
via1 [contact_x $mirror 1] $diode_strip

# The diode and mirror gates meet in local interconnect below the row and reach the diode contact
# in first metal, because local interconnect from a contact into the pad row comes too close to
# the clamp pad beside it.
paint_rect locali [expr {[finger_x $mirror 1] - 0.25}] $mirror_low [expr {[finger_x $mirror 4] + 0.25}] $mirror_high
mcon [finger_x $mirror 1] [expr {$strip_n - 0.275}]
paint_rect metal1 [expr {[contact_x $mirror 1] - 0.115}] [expr {$strip_n - 0.39}] [expr {[finger_x $mirror 1] + 0.145}] [expr {$strip_n - 0.16}]

# clamp gates on the pads above the row
foreach i {0 5} {
    mcon [finger_x $mirror $i] $clampgate_bar
    via1 [finger_x $mirror $i] $clampgate_bar
}
wire2 $clampgate_bar [expr {$clampref_x - 0.395 - 0.2}] [expr {[finger_x $mirror 5] + 0.2}]
via2 $clampgate_trunk $clampgate_bar

# clamp reference on its foot, each gate tied to its drain above the row
foreach {x w} [list $clampref_x 0.42 $clampfoot_x 1] {
    set pad [expr {$strip_n + $w + 0.19}]
    paint_rect locali [expr {$x - 0.48}] $pad [expr {$x + 0.25}] [expr {$pad + 0.17}]
    paint_rect locali [expr {$x - 0.48}] [expr {$strip_n + $w - 0.1}] [expr {$x - 0.31}] [expr {$pad + 0.17}]
}
line1 [expr {$clampref_x - 0.395}] [expr {$strip_n + 0.42}] [expr {$clampgate_bar + 0.16}]
via1 [expr {$clampref_x - 0.395}] $clampgate_bar
paint_rect metal1 [expr {$clampref_x + 0.28}] [expr {$strip_n + 0.08}] [expr {$clampfoot_x - 0.28}] [expr {$strip_n + 0.34}]
line1 [expr {$clampfoot_x + 0.395}] [expr {$strip_n + 1.0}] [expr {$vss_low + 0.145}]

# GAIN STAGE
# NMOS contacts: vss and reference on the reference device, then gainfoot, decide, gainfoot on the
# two gain fingers. PMOS contacts: reference, vdd, decide, vdd, so that reference and decide meet
# the NMOS contacts straight across the gap. The reference gate is on diode and the gain gates on
# stage, reached from the pads above the row, and the PMOS gates are tied to reference in the gap.
set gain_top [expr {$strip_n + 1.275}]
set reference_gate [finger_x $reference_n 0]
set stage_gate [finger_x $gain_n 0]
paint_rect locali [expr {$stage_gate - 0.25}] [expr {$gain_top - 0.085}] [expr {[finger_x $gain_n 1] + 0.25}] [expr {$gain_top + 0.085}]
foreach x [list $reference_gate $stage_gate] net {diode stage} {
    mcon $x $gain_top
    line1 $x [set ${net}_strip] [expr {$gain_top + 0.145}]
    via1 $x [set ${net}_strip]
}
line1 [contact_x $reference_n 0] [expr {$strip_n + 1.0}] [expr {$vss_low + 0.145}]
foreach k {1 3} { line1 [contact_x $gain_p $k] [expr {$vdd_low + 0.145}] [expr {$gain_p_top - 1.5}] }
paint_rect locali [expr {[contact_x $gain_p 0] - 0.085}] [expr {$gain_p_top + 0.235}] [expr {[finger_x $gain_p 2] + 0.25}] [expr {$gain_p_top + 0.405}]
paint_rect locali [expr {[contact_x $gain_p 0] - 0.085}] [expr {$gain_p_top - 0.1}] [expr {[contact_x $gain_p 0] + 0.085}] [expr {$gain_p_top + 0.405}]
foreach k {0 2} { line1 [contact_x $gain_p $k] $gain_p_top $strip_n }

# gainfoot over the gain fingers to the switch
# The switch has gainfoot on its left contact, next to the gain fingers, and vss on its right.
set gainfoot_bar [expr {$strip_n + 1.9}]
foreach k {0 2} { line1 [contact_x $gain_n $k] [expr {$strip_n + 1.0}] [expr {$gainfoot_bar + 0.115}] }
paint_rect metal1 [expr {[contact_x $gain_n 0] - 0.115}] [expr {$gainfoot_bar - 0.115}] [expr {$source_n(gainswitch) + 0.115}] [expr {$gainfoot_bar + 0.115}]
line1 $drain_n(gainswitch) [expr {$strip_n + 2.0}] [expr {$vss_low + 0.145}]

# STRIP
# Each gate pad in the gap leaves to the left in local interconnect, up to a first-metal pad. An
# inverter's two pads are joined in poly and local interconnect. Rails come off the left contacts.
foreach {column x wn ln wp lp rails} $strip_columns {
    set g $gate_x($column)
    paint_rect locali [expr {$g - 0.15}] [expr {$strip_n - 0.705}] [expr {$x + 0.165}] [expr {$strip_n - 0.19}]
    mcon $g [expr {$strip_n - 0.405}]
    paint_rect metal1 [expr {$g - 0.145}] [expr {$strip_n - 0.55}] [expr {$g + 0.145}] [expr {$strip_n - 0.26}]
    if {$wn > 0 && $wp > 0} {
        paint_rect poly [expr {$x - 0.165}] [expr {$strip_n - 0.455}] [expr {$x + 0.165}] [expr {$strip_n - 0.44}]
        paint_rect metal1 [expr {min($drain_n($column), $drain_p($column)) - 0.115}] $strip_p [expr {max($drain_n($column), $drain_p($column)) + 0.115}] [expr {$strip_n + $wn}]
    }
    if {"n" in $rails} { line1 $source_n($column) [expr {$strip_n + $wn}] [expr {$vss_low + 0.145}] }
    if {"p" in $rails} { line1 $source_p($column) [expr {$vdd_low + 0.145}] [expr {$strip_p - $wp}] }
}

# gates stretched to the tracks
proc gate_up {column y} {
    upvar gate_x gate_x strip_n strip_n
    set g $gate_x($column)
    paint_rect metal1 [expr {$g - 0.145}] [expr {$strip_n - 0.55}] [expr {$g + 0.145}] $y
}
proc gate_down {column y} {
    upvar gate_x gate_x strip_n strip_n
    set g $gate_x($column)
    paint_rect metal1 [expr {$g - 0.145}] $y [expr {$g + 0.145}] [expr {$strip_n - 0.26}]
}

# drain of one column to the gate of the next, across the gap
proc chain {from to} {
    upvar drain_n drain_n gate_x gate_x strip_n strip_n
    paint_rect metal1 [expr {$drain_n($from) - 0.115}] [expr {$strip_n - 0.55}] [expr {$gate_x($to) - 0.145}] [expr {$strip_n - 0.26}]
}
chain enable reset
chain reset blank
chain out outb
chain outb steerbad

set track_out [expr {$strip_n + 0.21}]
set track_decide [expr {$strip_n + 0.75}]
set track_gap [expr {$strip_n - 0.405}]
set track_steer [expr {$strip_p - 0.7}]
set track_blank [expr {$strip_p - 1.2}]
set track_presetb [expr {$strip_p - 1.8}]
set track_inp [expr {$strip_p - 2.4}]
set track_inn [expr {$strip_p - 3.0}]

# decide
wire2 $track_decide [expr {$gain_x - 0.2}] [expr {$gate_x(out) + 0.2}]
via1 $gain_x $track_decide
line1 $drain_n(force) [expr {$strip_n + 0.42}] [expr {$track_decide + 0.16}]
via1 $drain_n(force) $track_decide
gate_up out [expr {$track_decide + 0.16}]
via1 $gate_x(out) $track_decide

# stage and diode along the strip, with preset between them
wire2 $stage_strip [expr {[contact_x $mirror 0] - 0.2}] [expr {$stage_gate + 0.2}]
wire2 $diode_strip [expr {[contact_x $mirror 1] - 0.2}] [expr {$reference_gate + 0.2}]
via2 $stage_trunk $stage_strip
via2 $diode_trunk $diode_strip
via1 $source_n(preset) $stage_strip
via1 $drain_n(preset) $diode_strip

# preset and presetb
wire2 $track_gap [expr {$gate_x(presetb) - 0.2}] $right
via1 $gate_x(presetb) $track_gap
via1 $gate_x(preset) $track_gap
line1 $drain_p(presetb) [expr {$track_presetb - 0.16}] $strip_p
via1 $drain_p(presetb) $track_presetb
wire2 $track_presetb [expr {$drain_p(presetb) - 0.2}] [expr {$gate_x(gainswitch) + 0.2}]
gate_down gainswitch [expr {$track_presetb - 0.16}]
via1 $gate_x(gainswitch) $track_presetb

# blank
line1 $drain_p(blank) [expr {$track_blank - 0.16}] $strip_p
via1 $drain_p(blank) $track_blank
wire2 $track_blank [expr {$drain_p(blank) - 0.2}] [expr {$gate_x(force) + 0.2}]
gate_down force [expr {$track_blank - 0.16}]
via1 $gate_x(force) $track_blank

# out
via1 $drain_n(out) $track_out
wire2 $track_out [expr {$drain_n(out) - 0.2}] $right
gate_up steergood [expr {$track_out + 0.16}]
via1 $gate_x(steergood) $track_out

# en
via1 $gate_x(enable) $track_gap
paint_rect metal2 [expr {$gate_x(enable) - 0.15}] $vdd_low [expr {$gate_x(enable) + 0.15}] [expr {$track_gap + 0.2}]

# charge crosses the vss rail in second metal
set jumper_low [expr {$strip_n + 2.3}]
line1 $drain_n(reset) [expr {$strip_n - 0.55}] [expr {$jumper_low + 0.16}]
via1 $drain_n(reset) $jumper_low
paint_rect metal2 [expr {$drain_n(reset) - 0.15}] [expr {$jumper_low - 0.2}] [expr {$drain_n(reset) + 0.15}] [expr {$charge_bottom + 0.2}]
drop $drain_n(reset) $charge_bottom

# steer and the switches' drains
foreach column {steerbad steergood} {
    line1 $source_p($column) [expr {$track_steer - 0.16}] [expr {$strip_p - 0.42}]
    via1 $source_p($column) $track_steer
}
wire2 $track_steer [expr {$source_p(steerbad) - 0.2}] [expr {$steer_trunk + 0.2}]
via2 $steer_trunk $track_steer
foreach column {steerbad steergood} net {inn inp} {
    line1 $drain_p($column) [expr {[set track_$net] - 0.16}] [expr {$strip_p - 0.42}]
    via1 $drain_p($column) [set track_$net]
    wire2 [set track_$net] [expr {[set ${net}_column] - 0.2}] [expr {$drain_p($column) + 0.2}]
    via2 [set ${net}_column] [set track_$net]
}

# TRUNKS
trunk $tail_trunk [expr {$tail_track - 0.3}] -2.2
trunk $stage_trunk [expr {$stage_strip - 0.3}] [expr {$stage_track + 0.3}]
trunk $diode_trunk [expr {$diode_strip - 0.3}] [expr {$diode_track + 0.3}]
trunk $clampgate_trunk [expr {$clampgate_bar - 0.3}] -3.3
trunk $steer_trunk [expr {$track_steer - 0.3}] -2.7
trunk $inp_column [expr {$track_inp - 0.3}] [expr {$pair_bottom + 0.3}]
trunk $inn_column [expr {$track_inn - 0.3}] [expr {$pair_bottom + 0.3}]

# PORTS
set port_y -8.0
paint_rect metal1 $left [expr {$port_y - 0.15}] $inp_column [expr {$port_y + 0.15}]
paint_rect metal1 $inn_column [expr {$port_y - 0.15}] $right [expr {$port_y + 0.15}]
label_port inp metal1 1 $left [expr {$port_y - 0.15}] 0.2 [expr {$port_y + 0.15}]
label_port inn metal1 2 32.78 [expr {$port_y - 0.15}] $right [expr {$port_y + 0.15}]
label_port out metal2 3 32.78 [expr {$track_out - 0.15}] $right [expr {$track_out + 0.15}]
label_port preset metal2 4 32.78 [expr {$track_gap - 0.15}] $right [expr {$track_gap + 0.15}]
label_port en metal2 5 [expr {$gate_x(enable) - 0.15}] $vdd_low [expr {$gate_x(enable) + 0.15}] [expr {$vdd_low + 0.5}]
label_port pbias metal1 6 $left -4.865 0.2 -4.565
label_port vdd metal1 7 $left $vdd_top $right [expr {$vdd_top + 0.29}]
label_port vss metal1 8 $left $vss_low $right [expr {$vss_low + 0.29}]

# VIEWS
cd $out_dir
save $name
gds write $name.gds
quit -noprompt

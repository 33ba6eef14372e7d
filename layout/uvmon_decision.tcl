set name uvmon_decision
set out_dir build/layout
file mkdir $out_dir

load $name -silent

source layout/draw.tcl

# FLOORPLAN
# From vdd at the top: the bias units in one row, the input pair in a well of its own with the
# timer capacitor beside it, then a strip of small devices with its NMOS row under the vss rail and
# its PMOS row over a second vdd rail, as in the buffer turned upside down. Second-metal tracks run
# across the rows and third-metal trunks carry the nets between them.
set left -11.8
set right 11.8
set pitch_unit 1.29   ;# finger pitch at L = 1 um
set pitch_pair 0.48   ;# finger pitch at L = 0.15 um, stretched by the generator
set pitch_mirror 0.79 ;# finger pitch at L = 0.5 um

# Units in two diffusions of eight. Contacts of the left one: decide, then vdd and tail in turn,
# then hold1, hold2 and steer, so the hysteresis stack sits between the two groups of tail units.
# The right one: vdd and tail in turn, then the timer stack ending on charge.
set units_left [dict create x -5.9 y 0 w 8 nf 8 pitch $pitch_unit]
set units_right [dict create x 5.9 y 0 w 8 nf 8 pitch $pitch_unit]
set pair [dict create x 0 y -14.2 w 15 nf 18 pitch $pitch_pair]
set mirror [dict create x 0 y -25.13 w 2 nf 4 pitch $pitch_mirror]
set charge_x 8.7
set charge_y -18.56

# Strip: NMOS bottoms on strip_n, PMOS tops on strip_p
set strip_n -26.13
set strip_p [expr {$strip_n - 0.94}]

set tail_trunk 0
set stage_trunk 1.0
set diode_trunk -1.0
set en_trunk -4.0
set steer_trunk -6.4
set inn_trunk 5.4

# DEVICES
draw_fet pfet 8 1 8 -5.9 0
draw_fet pfet 8 1 8 5.9 0
# The pair's contacts stop on local interconnect. A full-height first-metal strip on every contact
# put some 10 fF on stage and on diode against the tail strips beside them.
draw_fet pfet 15 0.15 18 0 -14.2 {viasrc 0 viadrn 0}
draw_fet nfet 2 0.5 4 0 -25.13 {viadrn 0}
draw_fet nfet 8 5 1 $charge_x $charge_y

# strip columns: x, NMOS width, PMOS width, gate offset
set strip_columns {
    out      -10.2 0.42 0.84 0.7
    outb     -8.6  0.42 0.84 0.7
    steerbad -7.0  0    0.42 0.7
    steergood -5.4 0    0.42 0.7
    enable   -3.3  0.42 0.84 0.7
    gain     3.0   1    0    0.85
    preset   4.6   0.42 0    0.7
    reset    6.6   0.42 0    0.7
    blank    8.2   0.42 0.84 0.7
    force    9.8   0.42 0    0.7
}
foreach {column x wn wp offset} $strip_columns {
    set gate_x($column) [expr {$x - $offset}]
    set contact_offset [expr {$wn == 1 ? 0.395 : 0.22}]
    set source_x($column) [expr {$x - $contact_offset}]
    set drain_x($column) [expr {$x + $contact_offset}]
    if {$wn > 0} {
        set l [expr {$wn == 1 ? 0.5 : 0.15}]
        draw_fet nfet $wn $l 1 $x [expr {$strip_n + $wn / 2.0}]
    }
    if {$wp > 0} { draw_fet pfet $wp 0.15 1 $x [expr {$strip_p - $wp / 2.0}] }
}

# RAILS AND WELLS
set vdd_top 4.61
set vss_low [expr {$strip_n + 2.64}]
set vdd_low [expr {$strip_p - 1.74}]
tap_rail nsub $left $vdd_top $right [expr {$vdd_top + 0.29}]
tap_rail psub $left $vss_low $right [expr {$vss_low + 0.29}]
tap_rail nsub $left $vdd_low $right [expr {$vdd_low + 0.29}]
paint_rect nwell [expr {$left - 0.18}] -4.5 [expr {$right + 0.18}] [expr {$vdd_top + 0.47}]
paint_rect nwell [expr {$left - 0.18}] [expr {$vdd_low - 0.18}] [expr {$right + 0.18}] [expr {$strip_n - 0.44}]

# Both vdd rails are joined over the right edge.
set vdd_link 11.5
stack $vdd_link [expr {$vdd_top + 0.145}]
stack $vdd_link [expr {$vdd_low + 0.145}]
trunk $vdd_link [expr {$vdd_low - 0.1}] [expr {$vdd_top + 0.39}]

# BIAS UNITS
foreach k {1 3 5} { extend_contact $units_left $k [expr {$vdd_top + 0.145}] }
foreach k {0 2 4} { extend_contact $units_right $k [expr {$vdd_top + 0.145}] }
track $units_left -2.5 [expr {[contact_x $units_left 2] - 0.2}] 0.15 {2 4}
track $units_right -2.5 -0.15 [expr {[contact_x $units_right 3] + 0.2}] {1 3}
via2 $tail_trunk -2.5

# Every bottom gate pad reaches down to one pbias bar in local interconnect, which leaves on the
# left. The first hysteresis unit has its stub on a line of its own.
set bar_low -4.8
set bar_high -4.63
paint_rect locali [expr {[finger_x $units_left 0] - 0.5}] $bar_low [expr {[finger_x $units_right 7] + 0.5}] $bar_high
foreach row [list $units_left $units_right] {
    for {set i 0} {$i < 8} {incr i} {
        if {$row eq $units_left && $i == 5} { continue }
        set x [finger_x $row $i]
        paint_rect locali [expr {$x - 0.3}] $bar_low [expr {$x + 0.3}] -4.235
    }
}
set hysteresis_gate [finger_x $units_left 5]
paint_rect locali [expr {$hysteresis_gate - 0.3}] $bar_low [expr {$hysteresis_gate + 0.3}] -4.235
mcon -10.7 [expr {($bar_low + $bar_high) / 2.0}]
paint_rect metal1 $left -4.865 -10.555 -4.565

# decide leaves on the left and charge on the right, both in second metal
set decide_x [contact_x $units_left 0]
via1 $decide_x -3.6
set charge_down 10.9
via1 [contact_x $units_right 8] -3.6
paint_rect metal2 [expr {$charge_down - 0.15}] -3.75 [expr {[contact_x $units_right 8] + 0.2}] -3.45
paint_rect metal2 [expr {$charge_down - 0.15}] -14.485 [expr {$charge_down + 0.15}] -3.45

# steer goes down on the left of the pair
set steer_x [contact_x $units_left 8]
extend_contact $units_left 8 -5.16
via1 $steer_x -5.0
wire2 -5.0 [expr {$steer_trunk - 0.2}] [expr {$steer_x + 0.2}]
via2 $steer_trunk -5.0

# INPUT PAIR
# Eighteen fingers in one diffusion: a dummy, then two-finger groups A B B A A B B A sharing their
# drains, then a dummy. A is the inp side, draining to stage. Every other contact is the common
# source on the tail, and so are both ends, which short the dummies.
# Below 0.26 um the generator puts the gate pads of neighbouring fingers on opposite sides, odd
# fingers on top. On each side the B pads are joined by a first-metal bar over the pads, which
# leaves to the right, and the A pads reach out in local interconnect to a bar outside it, which
# leaves to the left.
set pair_y [dict get $pair y]
set pair_tail_contacts {0 1 3 5 7 9 11 13 15 17 18}
set pair_drain_contacts {2 4 6 8 10 12 14 16}
set pair_drains {stage diode diode stage stage diode diode stage}
set inp_column -5.4
set inn_column 5.4
foreach side {1 -1} {
    set edge [expr {$pair_y + $side * 7.5}]
    set inner [expr {$edge + $side * 0.32}]
    set outer [expr {$edge + $side * 0.66}]
    if {$side > 0} {
        set a_fingers {1 7 9 15}
        set b_fingers {3 5 11 13}
        set dummy 17
        set dummy_contact 18
    } else {
        set a_fingers {2 8 10 16}
        set b_fingers {4 6 12 14}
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
paint_rect nwell -5.245 [expr {$pair_y - 8.0}] 5.245 [expr {$pair_y + 8.0}]
tap_column nsub -5.065 [expr {$pair_y - 7.5}] -4.775 [expr {$pair_y + 7.5}]
tap_column nsub 4.775 [expr {$pair_y - 7.5}] 5.065 [expr {$pair_y + 7.5}]

# tracks over the pair: tail at the top, diode and stage at the bottom next to the mirror
set tail_track [expr {$pair_y + 6.75}]
set diode_track [expr {$pair_y - 5.25}]
set stage_track [expr {$pair_y - 6.75}]
paint_rect metal2 -5.12 [expr {$tail_track - 0.15}] 5.12 [expr {$tail_track + 0.15}]
foreach k $pair_tail_contacts { drop [contact_x $pair $k] $tail_track }
via1 -4.92 $tail_track
via1 4.92 $tail_track
via2 $tail_trunk $tail_track
foreach net {stage diode} {
    set columns {}
    foreach k $pair_drain_contacts drain $pair_drains {
        if {$drain eq $net} { lappend columns $k }
    }
    set y [set ${net}_track]
    wire2 $y [expr {[contact_x $pair [lindex $columns 0]] - 0.2}] [expr {[contact_x $pair [lindex $columns end]] + 0.2}]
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
mcon 10.5 $charge_top
via1 $charge_down $charge_top
paint_rect metal1 10.37 [expr {$charge_top - 0.16}] [expr {$charge_down + 0.13}] [expr {$charge_top + 0.16}]

# MIRROR
# Diodes at both ends and the mirror devices between them (ABBA). Every gate pad below the row is
# joined to the diode contacts at the ends.
set mirror_low [expr {$strip_n - 0.36}]
paint_rect locali [expr {[contact_x $mirror 0] - 0.085}] $mirror_low [expr {[contact_x $mirror 4] + 0.085}] [expr {$strip_n - 0.19}]
foreach k {0 4} {
    set x [contact_x $mirror $k]
    paint_rect locali [expr {$x - 0.085}] $mirror_low [expr {$x + 0.085}] [expr {$strip_n + 0.1}]
}
foreach k {1 3} { extend_contact $mirror $k [expr {$vss_low + 0.145}] }

# STRIP
# Each gate pad in the gap leaves to the left in local interconnect, up to a first-metal pad. An
# inverter's two pads are joined in poly and local interconnect. Sources go out to the rails.
foreach {column x wn wp offset} $strip_columns {
    set g $gate_x($column)
    paint_rect locali [expr {$g - 0.15}] [expr {$strip_n - 0.705}] [expr {$x + ($wn == 1 ? 0.25 : 0.165)}] [expr {$strip_n - 0.19}]
    mcon $g [expr {$strip_n - 0.405}]
    paint_rect metal1 [expr {$g - 0.145}] [expr {$strip_n - 0.55}] [expr {$g + 0.145}] [expr {$strip_n - 0.26}]
    if {$wn > 0 && $wp > 0} {
        paint_rect poly [expr {$x - 0.165}] [expr {$strip_n - 0.455}] [expr {$x + 0.165}] [expr {$strip_n - 0.44}]
    }
    if {$wn > 0} { line1 $source_x($column) [expr {$strip_n + $wn}] [expr {$vss_low + 0.145}] }
    if {$wp > 0 && $wn > 0} {
        line1 $source_x($column) [expr {$vdd_low + 0.145}] [expr {$strip_p - $wp}]
        line1 $drain_x($column) $strip_p $strip_n
    }
}

# gates stretched up to the tracks
proc gate_up {column y} {
    upvar gate_x gate_x strip_n strip_n
    set g $gate_x($column)
    paint_rect metal1 [expr {$g - 0.145}] [expr {$strip_n - 0.55}] [expr {$g + 0.145}] $y
}

# drain of one column to the gate of the next, across the gap
proc chain {from to} {
    upvar drain_x drain_x gate_x gate_x strip_n strip_n
    paint_rect metal1 [expr {$drain_x($from) - 0.115}] [expr {$strip_n - 0.55}] [expr {$gate_x($to) - 0.145}] [expr {$strip_n - 0.26}]
}
chain out outb
chain outb steerbad
chain reset blank
chain blank force

set track_out [expr {$strip_n + 0.21}]
set track_decide [expr {$strip_n + 0.8}]
set track_stage [expr {$strip_n + 1.35}]
set track_upper [expr {$strip_n + 1.8}]
set track_steer [expr {$strip_p - 0.3}]
set track_inn [expr {$strip_p - 0.9}]

# out and enableb
gate_up steergood [expr {$track_out + 0.16}]
wire2 $track_out $left [expr {$gate_x(steergood) + 0.2}]
via1 $drain_x(out) $track_out
via1 $gate_x(steergood) $track_out
wire2 $track_out [expr {$drain_x(enable) - 0.2}] [expr {$gate_x(reset) + 0.2}]
via1 $drain_x(enable) $track_out
gate_up reset [expr {$track_out + 0.16}]
via1 $gate_x(reset) $track_out

# decide
# The run across the strip is in fourth metal, clear of the second-metal tracks for out, enableb
# and stage that ran beside it.
paint_rect metal2 [expr {$decide_x - 0.15}] [expr {$track_decide - 0.15}] [expr {$decide_x + 0.15}] -3.4
wire2 $track_decide [expr {$decide_x - 0.2}] [expr {$gate_x(out) + 0.15}]
gate_up out [expr {$track_decide + 0.16}]
stack4 $gate_x(out) $track_decide
line1 $drain_x(gain) $strip_n [expr {$track_decide + 0.16}]
stack4 $drain_x(gain) $track_decide
line1 $drain_x(force) $strip_n [expr {$track_decide + 0.16}]
stack4 $drain_x(force) $track_decide
paint_rect metal4 [expr {$gate_x(out) - 0.25}] [expr {$track_decide - 0.15}] [expr {$drain_x(force) + 0.25}] [expr {$track_decide + 0.15}]

# stage
wire2 $track_stage [expr {[contact_x $mirror 2] - 0.2}] [expr {$drain_x(preset) + 0.2}]
drop [contact_x $mirror 2] $track_stage
via2 $stage_trunk $track_stage
gate_up gain [expr {$track_stage + 0.16}]
via1 $gate_x(gain) $track_stage
line1 $drain_x(preset) $strip_n [expr {$track_stage + 0.16}]
via1 $drain_x(preset) $track_stage

# diode and preset share the upper track
wire2 $track_upper [expr {[contact_x $mirror 0] - 0.2}] [expr {[contact_x $mirror 4] + 0.2}]
drop [contact_x $mirror 0] $track_upper
drop [contact_x $mirror 4] $track_upper
via2 $diode_trunk $track_upper
wire2 $track_upper [expr {$gate_x(preset) - 0.2}] $right
gate_up preset [expr {$track_upper + 0.16}]
via1 $gate_x(preset) $track_upper

# en
gate_up enable [expr {$track_stage + 0.16}]
stack $gate_x(enable) $track_stage

# charge crosses the vss rail in second metal
set jumper_low [expr {$strip_n + 2.3}]
set jumper_high [expr {$charge_bottom}]
line1 $drain_x(reset) [expr {$strip_n - 0.55}] [expr {$jumper_low + 0.16}]
via1 $drain_x(reset) $jumper_low
paint_rect metal2 [expr {$drain_x(reset) - 0.15}] [expr {$jumper_low - 0.2}] [expr {$drain_x(reset) + 0.15}] [expr {$jumper_high + 0.2}]
via1 $drain_x(reset) $jumper_high
mcon 7.3 $jumper_high
paint_rect metal1 [expr {$drain_x(reset) - 0.13}] [expr {$jumper_high - 0.16}] 7.43 [expr {$jumper_high + 0.16}]

# steer and the switches' drains
foreach column {steerbad steergood} {
    line1 $source_x($column) [expr {$strip_p - 0.42}] [expr {$track_steer + 0.16}]
    via1 $source_x($column) $track_steer
}
wire2 $track_steer [expr {$source_x(steerbad) - 0.2}] [expr {$source_x(steergood) + 0.2}]
via2 $steer_trunk $track_steer
line1 $drain_x(steerbad) [expr {$track_inn - 0.16}] $strip_p
via1 $drain_x(steerbad) $track_inn
wire2 $track_inn [expr {$drain_x(steerbad) - 0.2}] [expr {$inn_trunk + 0.2}]
via2 $inn_trunk $track_inn
set gap_middle [expr {$strip_n - 0.47}]
line1 $drain_x(steergood) $strip_p [expr {$gap_middle + 0.16}]
stack $drain_x(steergood) $gap_middle

# TRUNKS
trunk $tail_trunk [expr {$tail_track - 0.3}] -2.2
trunk $stage_trunk [expr {$track_stage - 0.3}] [expr {$stage_track + 0.3}]
trunk $diode_trunk [expr {$track_upper - 0.3}] [expr {$diode_track + 0.3}]
trunk $steer_trunk [expr {$track_steer - 0.3}] -4.7
trunk $en_trunk [expr {$track_stage - 0.3}] -4.1
trunk $inn_trunk [expr {$track_inn - 0.3}] [expr {$pair_bottom + 0.3}]
paint_rect metal3 [expr {$inp_column - 0.2}] [expr {$gap_middle - 0.3}] [expr {$drain_x(steergood) + 0.2}] [expr {$pair_bottom + 0.3}]

# PORTS
set port_y -8.0
paint_rect metal1 $left [expr {$port_y - 0.15}] $inp_column [expr {$port_y + 0.15}]
paint_rect metal1 $inn_column [expr {$port_y - 0.15}] $right [expr {$port_y + 0.15}]
label_port inp metal1 1 $left [expr {$port_y - 0.15}] -10.8 [expr {$port_y + 0.15}]
label_port inn metal1 2 10.8 [expr {$port_y - 0.15}] $right [expr {$port_y + 0.15}]
label_port out metal2 3 $left [expr {$track_out - 0.15}] -11.3 [expr {$track_out + 0.15}]
label_port preset metal2 4 11.3 [expr {$track_upper - 0.15}] $right [expr {$track_upper + 0.15}]
label_port en metal3 5 [expr {$en_trunk - 0.2}] -12.0 [expr {$en_trunk + 0.2}] -11.0
label_port pbias metal1 6 $left -4.865 -11.3 -4.565
label_port vdd metal1 7 $left $vdd_top $right [expr {$vdd_top + 0.29}]
label_port vss metal1 8 $left $vss_low $right [expr {$vss_low + 0.29}]

# VIEWS
cd $out_dir
save $name
gds write $name.gds
quit -noprompt

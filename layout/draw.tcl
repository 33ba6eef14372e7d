proc place_box {x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    paint $layer
}

proc paint_square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} { paint_square viali $x $y 0.17 }
# Each via gets a first-metal pad 0.03 um past it above and below, because the contact strips of the
# generators are 0.23 um wide, narrower than the via (via.5a in Magic).
proc via1 {x y} {
    paint_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_square via1 $x $y 0.26
}
proc via2 {x y} { paint_square via2 $x $y 0.28 }

# Second metal down to a contact strip that has local interconnect only
proc drop {x y} {
    mcon $x $y
    via1 $x $y
}

# First metal up to third at one point
proc stack {x y} {
    via1 $x $y
    paint_rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via2 $x $y
    paint_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}

proc stack4 {x y} {
    stack $x $y
    paint_square via3 $x $y 0.32
    paint_square metal4 $x $y 0.5
}

# The generators always draw at the origin of the edit cell, so each device is drawn in a cell of
# its own and flattened into the top cell where it is placed.
proc draw_fet {type w l nf x y {options {}}} {
    set parameters [sky130::sky130_fd_pr__${type}_01v8_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 0    ;# taps are strips beside the rows
    dict set parameters viagate 0  ;# gate contacts stop on local interconnect, so metal can cross them
    set parameters [dict merge $parameters $options]
    set top [cellname list self]
    load device -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__${type}_01v8_draw $parameters
    load $top
    place_box $x $y $x $y
    getcell device child 0 0
    flatten -doinplace
    cellname delete device
}

# Diffusion contacts of a row are numbered from 0 at the left, fingers likewise.
proc contact_x {row k} {
    dict with row { expr {$x + ($k - $nf / 2.0) * $pitch} }
}

proc finger_x {row i} {
    dict with row { expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch} }
}

# Horizontal strips of tap under a first-metal rail
proc tap_rail {kind x1 y1 x2 y2} {
    paint_rect ${kind}diff $x1 $y1 $x2 $y2
    paint_rect ${kind}diffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.06}] [expr {$x2 - 0.12}] [expr {$y2 - 0.06}]
    paint_rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.06}] [expr {$x2 - 0.04}] [expr {$y2 - 0.06}]
    paint_rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.06}] [expr {$x2 - 0.12}] [expr {$y2 - 0.06}]
    paint_rect metal1 $x1 $y1 $x2 $y2
}

proc tap_column {kind x1 y1 x2 y2} {
    paint_rect ${kind}diff $x1 $y1 $x2 $y2
    paint_rect ${kind}diffcont [expr {$x1 + 0.06}] [expr {$y1 + 0.12}] [expr {$x2 - 0.06}] [expr {$y2 - 0.12}]
    paint_rect locali [expr {$x1 + 0.06}] [expr {$y1 + 0.04}] [expr {$x2 - 0.06}] [expr {$y2 - 0.04}]
    paint_rect viali [expr {$x1 + 0.06}] [expr {$y1 + 0.12}] [expr {$x2 - 0.06}] [expr {$y2 - 0.12}]
    paint_rect metal1 $x1 $y1 $x2 $y2
}

# First metal of a diffusion contact, stretched from the row edge to y
proc extend_contact {row k y} {
    set x [contact_x $row $k]
    set edge [dict get $row y]
    if {$y > $edge} {
        set edge [expr {$edge + [dict get $row w] / 2.0}]
    } else {
        set edge [expr {$edge - [dict get $row w] / 2.0}]
    }
    paint_rect metal1 [expr {$x - 0.115}] [tcl::mathfunc::min $y $edge] [expr {$x + 0.115}] [tcl::mathfunc::max $y $edge]
}

# Second-metal track across a row, with a via onto every contact of its net
proc track {row y x1 x2 columns} {
    paint_rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    foreach k $columns { via1 [contact_x $row $k] $y }
}

proc wire2 {y x1 x2} { paint_rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc line1 {x y1 y2} { paint_rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc trunk {x y1 y2} { paint_rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

proc label_port {text layer index x1 y1 x2 y2} {
    place_box $x1 $y1 $x2 $y2
    label $text c $layer
    port make $index
}

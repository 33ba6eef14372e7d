set name uvmon_buffer
set out_dir build/layout
file mkdir $out_dir

load $name -silent

source layout/draw.tcl

# FLOORPLAN
# The NMOS row hangs down from y = 0 and the PMOS row stands on y = gap, one column for each
# inverter. Sources sit on the left of every device and go outward to the rails, drains on the
# right meet in the gap.
# The gap is 0.94 um so that the two gate contacts of a column keep 0.17 um apart. The PMOS
# generator wraps nwell 0.5 um beyond its diffusion, which stays 0.44 um from the NMOS diffusion.
set gap 0.94
set columns {0 1.6}
set nmos_widths {0.5 1}
set pmos_widths {1 2}
set left -1.2
set right 2.4

# DEVICES
foreach x $columns wn $nmos_widths wp $pmos_widths {
    draw_fet nfet $wn 0.15 1 $x [expr {-$wn / 2.0}]
    draw_fet pfet $wp 0.15 1 $x [expr {$gap + $wp / 2.0}]
}

# TAPS AND RAILS
# Each rail lies on a tap strip, 0.2 um beyond the outer gate contact of the widest device.
set rail 0.29
set vss_high [expr {-[tcl::mathfunc::max {*}$nmos_widths] - 0.64}]
set vss_low [expr {$vss_high - $rail}]
set vdd_low [expr {$gap + [tcl::mathfunc::max {*}$pmos_widths] + 0.61}]
set vdd_high [expr {$vdd_low + $rail}]
paint_rect nwell [expr {$left - 0.18}] [expr {$gap - 0.5}] [expr {$right + 0.18}] [expr {$vdd_high + 0.18}]
foreach {low diffusion contact} [list $vss_low psubdiff psubdiffcont $vdd_low nsubdiff nsubdiffcont] {
    set high [expr {$low + $rail}]
    paint_rect $diffusion $left $low $right $high
    paint_rect $contact [expr {$left + 0.12}] [expr {$low + 0.06}] [expr {$right - 0.12}] [expr {$high - 0.06}]
    paint_rect locali [expr {$left + 0.04}] [expr {$low + 0.06}] [expr {$right - 0.04}] [expr {$high - 0.06}]
    paint_rect viali [expr {$left + 0.12}] [expr {$low + 0.06}] [expr {$right - 0.12}] [expr {$high - 0.06}]
    paint_rect metal1 $left $low $right $high
}
foreach x $columns wn $nmos_widths wp $pmos_widths {
    paint_rect metal1 [expr {$x - 0.335}] $vss_high [expr {$x - 0.105}] [expr {-$wn}]
    paint_rect metal1 [expr {$x - 0.335}] [expr {$gap + $wp}] [expr {$x - 0.105}] $vdd_low
}

# GATES AND DRAINS
# The generators put the gate contact 0.19 to 0.36 um beyond NMOS diffusion and 0.235 to 0.405 um
# beyond PMOS diffusion. Both contacts of a column are joined in poly and local interconnect, and
# a stub to the left carries the gate to metal, clear of the drain wire.
foreach x $columns {
    paint_rect poly [expr {$x - 0.165}] 0.44 [expr {$x + 0.165}] [expr {$gap - 0.485}]
    paint_rect locali [expr {$x - 0.165}] 0.19 [expr {$x + 0.165}] [expr {$gap - 0.235}]
    paint_rect locali [expr {$x - 0.85}] 0.19 $x [expr {$gap - 0.235}]
    paint_rect viali [expr {$x - 0.785}] 0.32 [expr {$x - 0.615}] 0.49
    paint_rect metal1 [expr {$x - 0.845}] 0.26 [expr {$x - 0.555}] 0.55
    paint_rect metal1 [expr {$x + 0.105}] 0 [expr {$x + 0.335}] $gap
}

set first [lindex $columns 0]
set second [lindex $columns 1]
paint_rect metal1 [expr {$first + 0.105}] 0.26 [expr {$second - 0.555}] 0.55
paint_rect metal1 [expr {$second + 0.105}] 0.26 [expr {$second + 0.8}] 0.55

# PORTS
label_port in metal1 1 [expr {$first - 0.845}] 0.26 [expr {$first - 0.555}] 0.55
label_port out metal1 2 [expr {$second + 0.4}] 0.26 [expr {$second + 0.8}] 0.55
label_port vdd metal1 3 $left $vdd_low $right $vdd_high
label_port vss metal1 4 $left $vss_low $right $vss_high

# VIEWS
cd $out_dir
save $name
gds write $name.gds
quit -noprompt

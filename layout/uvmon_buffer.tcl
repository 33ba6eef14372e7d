set name uvmon_buffer
set out_dir build/layout
file mkdir $out_dir

load $name -silent

source layout/draw.tcl

# FLOORPLAN
# The NMOS row hangs down from y = 0 and the PMOS row stands on y = gap. From the left: the en
# column of the NAND, its in column, then the second inverter. Each device has its contacts 0.22 um
# either side of its gate, and the outer contacts of the en and second columns go to the rails.
# The gap is 0.94 um so that the two gate contacts of a column keep 0.17 um apart. The PMOS
# generator wraps nwell 0.5 um beyond its diffusion, which stays 0.44 um from the NMOS diffusion.
set gap 0.94
set enable 0
set first 1.2
set second 2.4
set left -0.6
set right 3.0

# DEVICES
draw_fet nfet 1 0.15 1 $enable -0.5
draw_fet pfet 0.42 0.15 1 $enable [expr {$gap + 0.21}]
draw_fet nfet 1 0.15 1 $first -0.5
draw_fet pfet 1 0.15 1 $first [expr {$gap + 0.5}]
draw_fet nfet 1 0.15 1 $second -0.5
draw_fet pfet 2 0.15 1 $second [expr {$gap + 1}]

# TAPS AND RAILS
# Each rail lies on a tap strip, 0.2 um beyond the outer gate contact of the widest device.
set rail 0.29
set vss_high -1.64
set vss_low [expr {$vss_high - $rail}]
set vdd_low [expr {$gap + 2.61}]
set vdd_high [expr {$vdd_low + $rail}]
paint_rect nwell [expr {$left - 0.18}] [expr {$gap - 0.5}] [expr {$right + 0.18}] [expr {$vdd_high + 0.18}]
tap_rail psub $left $vss_low $right $vss_high
tap_rail nsub $left $vdd_low $right $vdd_high
line1 [expr {$enable - 0.22}] $vss_high -1
line1 [expr {$second - 0.22}] $vss_high -1
line1 [expr {$enable - 0.22}] [expr {$gap + 0.42}] $vdd_low
line1 [expr {$first + 0.22}] [expr {$gap + 1}] $vdd_low
line1 [expr {$second - 0.22}] [expr {$gap + 2}] $vdd_low

# GATES
# The generators put the gate contact 0.19 to 0.36 um beyond NMOS diffusion and 0.235 to 0.405 um
# beyond PMOS diffusion. Both contacts of a column are joined in poly and local interconnect.
foreach x [list $enable $first $second] {
    paint_rect poly [expr {$x - 0.165}] 0.44 [expr {$x + 0.165}] [expr {$gap - 0.485}]
    paint_rect locali [expr {$x - 0.165}] 0.19 [expr {$x + 0.165}] [expr {$gap - 0.235}]
}

# en leaves on first metal straight from its gate
mcon $enable 0.405
paint_rect metal1 $left 0.26 [expr {$enable + 0.145}] 0.55

# The in and second gates reach metal on a stub to the left, clear of the middle wire. The stub
# stays level with its via, so that it keeps 0.17 um from the en drain contact below it.
foreach x [list $first $second] {
    paint_rect locali [expr {$x - 0.785}] 0.32 $x 0.49
    mcon [expr {$x - 0.7}] 0.405
    paint_rect metal1 [expr {$x - 0.845}] 0.26 [expr {$x - 0.555}] 0.55
}

# in crosses the en column in second metal
via1 [expr {$first - 0.7}] 0.405
wire2 0.405 $left [expr {$first - 0.5}]

# NAND
# Both NMOS meet in their own row, the PMOS drains in the PMOS row, and the middle wire crosses the
# in gate in the gap to the NMOS drain and on to the second gate.
paint_rect metal1 [expr {$enable + 0.105}] -0.65 [expr {$first - 0.105}] -0.35
paint_rect metal1 [expr {$enable + 0.105}] [expr {$gap + 0.06}] [expr {$first - 0.105}] [expr {$gap + 0.36}]
line1 [expr {$first - 0.22}] 0.26 $gap
line1 [expr {$first + 0.22}] 0 0.55
paint_rect metal1 [expr {$first - 0.335}] 0.26 [expr {$second - 0.555}] 0.55

# SECOND INVERTER
line1 [expr {$second + 0.22}] 0 $gap
paint_rect metal1 [expr {$second + 0.105}] 0.26 $right 0.55

# PORTS
label_port in metal2 1 $left 0.255 [expr {$left + 0.4}] 0.555
label_port en metal1 2 $left 0.26 [expr {$left + 0.4}] 0.55
label_port out metal1 3 [expr {$right - 0.4}] 0.26 $right 0.55
label_port vdd metal1 4 $left $vdd_low $right $vdd_high
label_port vss metal1 5 $left $vss_low $right $vss_high

# VIEWS
cd $out_dir
save $name
gds write $name.gds
quit -noprompt

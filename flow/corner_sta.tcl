# LOAD ONE CORNER
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# CELLS WITHOUT TIMING
set untimed 0
foreach cell [get_cells *] {
  if { [get_property $cell liberty_cell] eq "" } {
    puts "no Liberty cell: [get_full_name $cell]"
    incr untimed
  }
}
puts "cells_without_liberty = $untimed"

# NETS WITHOUT PARASITICS
# The tree builder leaves dummy loads with a floating output, so only drivers of a net with loads count.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set block [ord::get_db_block]
set unannotated 0
foreach line [split $annotation "\n"] {
  set pin [string trim $line]
  if { $pin eq "" || [string match "Found *" $pin] } {
    continue
  }
  set term [$block findITerm $pin]
  if { $term eq "NULL" } {
    set term [$block findBTerm $pin]
  }
  if { $term eq "NULL" } {
    error "unknown driver $pin in the parasitic annotation report"
  }
  set net [$term getNet]
  if { $net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 } {
    puts "no parasitics: $pin"
    incr unannotated
  }
}
if { ![regexp {Found (\d+) unannotated drivers} $annotation]
     || ![regexp {Found (\d+) partially unannotated drivers} $annotation] } {
  error "unreadable parasitic annotation report"
}
puts "unannotated_drivers = $unannotated"

# CONSTRAINTS
# check_setup prints a warning for each unclocked register, unconstrained endpoint or loop.
check_setup -verbose

# SLACK
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# ANTENNAS
puts "antenna_nets = [check_antennas]"

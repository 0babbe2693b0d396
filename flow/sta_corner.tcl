# ------------------------------------------------------------------------------
# sta_corner.tcl    final timing of trim_ctrl at one corner
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(TSURU_LIB)
read_db $::env(TSURU_ODB)

# Neither the flow's tech LEF nor the extraction rules hold a cut resistance,
# so each cut layer takes the ohms per cut of the kit's tech LEF for this
# corner before extraction.
set cut_ohms [dict create]
set layer ""
set cut 0
set handle [open $::env(TSURU_TLEF)]
while {[gets $handle line] >= 0} {
  if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> name]} {
    set layer $name
    set cut 0
  } elseif {[regexp {^\s*TYPE\s+CUT\s*;} $line]} {
    set cut 1
  } elseif {$cut && [regexp {^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;} $line -> ohms]} {
    dict set cut_ohms $layer $ohms
  }
}
close $handle

foreach layer {mcon via via2 via3 via4} {
  if {![dict exists $cut_ohms $layer]} {
    error "$::env(TSURU_TLEF) gives no resistance for cut layer $layer"
  }
  [[ord::get_db_tech] findLayer $layer] setResistance [dict get $cut_ohms $layer]
  puts "CUT $layer [dict get $cut_ohms $layer]"
}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TSURU_RULES)
write_spef $::env(TSURU_SPEF)

# The clock arrivals that the SDC asks for need the parasitics in place
read_spef $::env(TSURU_SPEF)

# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(TSURU_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# A load set after the parasitics is timed wrongly until they are read again
read_spef $::env(TSURU_SPEF)

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $::env(TSURU_REPORT).setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $::env(TSURU_REPORT).hold.rpt

# An infinite slack means that no path was timed, which must not pass as met
foreach {check side} {setup -max hold -min} {
  set slack [sta::worst_slack $side]
  if { abs($slack) > 1e6 } {
    error "no constrained $check path"
  }
  puts "SLACK $check [format %.3f $slack]"
}

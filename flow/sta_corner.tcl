# ------------------------------------------------------------------------------
# sta_corner.tcl    final timing of trim_ctrl at one corner
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(TSURU_LIB)
read_db $::env(TSURU_ODB)

# Neither the tech LEF nor the extraction rules hold a cut resistance, so the
# kit's typical ohms per cut are set before extraction.
foreach {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} {
  [[ord::get_db_tech] findLayer $layer] setResistance $ohms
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

# ------------------------------------------------------------------------------
# post_cts.tcl    timing repair against the built clock tree
# ------------------------------------------------------------------------------

# Port delays reference a register's clock pin once the tree exists, so the
# SDC is read again here. The flow has dropped SDC_FILE by this stage.
set ::clock_tree_built 1
source $::env(TSURU_SDC)
set_propagated_clock [all_clocks]

# set_load after parasitics leaves stale net models until they are rebuilt
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose

# ==============================================================================
# post_cts.tcl: port delays against the built tree, then repair
# ==============================================================================

# The SDC propagates the clock once the tree is built, so it is read again
# here and repair runs on the tree's own latencies.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement failed after repair: $message"
}
check_placement -verbose

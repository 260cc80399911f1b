# ==============================================================================
# post_cts.tcl : timing repair after the clock tree
# ==============================================================================

set ::clock_tree_built 1
read_sdc $::env(ERMIS_SDC)

repair_timing_helper

set failed [catch { detailed_placement } message]
if { $failed } {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose

set ::clock_tree_built 1
source $::env(ZINTAP_SDC)

estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the post-tree repair failed: $message"
}
check_placement -verbose

# ORFS declares MAX_REPAIR_TIMING_ITER in variables.yaml, but no stock script passes it to
# repair_timing. This hook, sourced before each stage that repairs timing, wraps the command so
# that every call made by the stage is bounded by it.
if { [info commands ::stock_repair_timing] == "" } {
  rename ::repair_timing ::stock_repair_timing
  proc ::repair_timing { args } {
    if { [lsearch -exact $args -max_iterations] < 0 } {
      lappend args -max_iterations $::env(MAX_REPAIR_TIMING_ITER)
    }
    puts "repair_timing bounded to $::env(MAX_REPAIR_TIMING_ITER) iterations"
    ::stock_repair_timing {*}$args
  }
}

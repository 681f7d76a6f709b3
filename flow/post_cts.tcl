#-------------------------------------------------------------------------------
# post_cts.tcl  Timing repair once the clock tree is built
#-------------------------------------------------------------------------------

set ::clock_tree_built 1
read_sdc $::env(THADRZ_SDC)

repair_timing_helper

if {[catch {detailed_placement} message]} {
    error "detailed placement after timing repair failed: $message"
}
check_placement -verbose

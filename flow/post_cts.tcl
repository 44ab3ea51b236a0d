# Timing repair after the clock tree
# The port delays count from the mean clock arrival at the registers, which
# only exists once the tree is built, so the SDC is read again here.

set ::clock_tree_built 1
source $::env(CIELO_SDC)
repair_timing_helper

set result [catch {detailed_placement} message]
if {$result} {
    error "detailed placement after timing repair failed: $message"
}
check_placement -verbose

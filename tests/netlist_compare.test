source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl netlist_compare.tcl]

set script [file join $::root tcl netlist_compare.tcl]
set base [file join $::cases compare_base.spice]

proc verdict {case} {
    lindex [compare::files $::base [file join $::cases $case]] 0
}

test same-lines {the same lines in another order are identical after sorting} -body {
    compare::files $base [file join $::cases compare_sorted.spice]
} -result {same {{identical after sorting}}}

test default-renamed {a default net given a name maps one to one} -body {
    compare::files $base [file join $::cases compare_renamed.spice]
} -result {same {{mapped: cell: net1 -> shunt} {same circuit through the mapping above}}}

test swapped-pair {two nets swapped on one device are caught} -body {
    verdict compare_swapped.spice
} -result differ

test changed-value {a changed width is caught} -body {
    verdict compare_value.spice
} -result differ

test named-renamed {a named net may not change its name} -body {
    set old [compare::parse ".subckt cell A B\nR1 A mid 1k\nR2 mid B 1k\n.ends"]
    set new [compare::parse ".subckt cell A B\nR1 A middle 1k\nR2 middle B 1k\n.ends"]
    lindex [compare::run $old $new] 0
} -result {{cell: net mid renamed middle}}

test two-defaults-merged {two default nets joined into one are caught} -body {
    set old [compare::parse ".subckt cell A B\nR1 A net1 1k\nR2 net2 B 1k\n.ends"]
    set new [compare::parse ".subckt cell A B\nR1 A mid 1k\nR2 mid B 1k\n.ends"]
    llength [lindex [compare::run $old $new] 0]
} -result 1

test missing-device {a device left out is caught} -body {
    set old [compare::parse ".subckt cell A B\nR1 A B 1k\nC1 A B 1f\n.ends"]
    set new [compare::parse ".subckt cell A B\nR1 A B 1k\n.ends"]
    lindex [compare::run $old $new] 0
} -result {{cell: C1 missing}}

test exit-code {the command exits 1 on a difference and 0 on the same circuit} -body {
    list [catch {exec [info nameofexecutable] $script $base [file join $::cases compare_value.spice]}] \
        [catch {exec [info nameofexecutable] $script $base [file join $::cases compare_renamed.spice]}]
} -result {1 0}

test truncated-input {a netlist cut before its .ends fails} -body {
    compare::parse ".subckt cell A B\nR1 A B 1k"
} -returnCodes error -result {compare: no .ends after cell}

cleanupTests

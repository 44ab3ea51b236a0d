source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl logic.tcl]

test counts {the closing counts are read as printed, each to its own name} -body {
    set work [scratch logic_counts]
    set counts [logic::simulate counts [list [file join $::cases counts_tb.sv]] $work]
    list [dict get $counts failures] [dict get $counts unknown_outputs]
} -result {3 2}

test silent {a testbench without its counts fails} -body {
    logic::simulate silent [list [file join $::cases silent_tb.sv]] [scratch logic_silent]
} -returnCodes error -match glob -result {*printed no 'failures' line*}

test missing-source {a missing source fails} -body {
    logic::simulate missing [list [file join $::cases nothing.sv]] [scratch logic_missing]
} -returnCodes error -match glob -result {*does not compile*}

cleanupTests

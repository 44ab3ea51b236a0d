source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl trim_procedure.tcl]

test options-default {a nominal typical die by default} -body {
    set options [procedure::options {}]
    list [dict get $options -process] [dict get $options -res] [dict get $options -seed]
} -result {tt typ {}}

test options-process {an unknown process fails} -body {
    procedure::options {-process nokit}
} -returnCodes error -match glob -result {*process must be*}

test options-seed {a seed that is no positive integer fails} -body {
    procedure::options {-seed 0.5}
} -returnCodes error -match glob -result {*seed must be*}

test options-unknown {an unknown option fails} -body {
    procedure::options {-corner tt}
} -returnCodes error -match glob -result {*unknown option*}

test header-mismatch {a seed selects the mismatch models, the seed and 27 C} -body {
    set work [scratch trim_header]
    procedure::header $work [procedure::options {-process ss -res bcs -seed 5}]
    set channel [open [file join $work header.spice]]
    set text [read $channel]
    close $channel
    list [regexp {mos_ss_mismatch} $text] [regexp {res_bcs_mismatch} $text] \
        [regexp {cap_bcs_mismatch} $text] [regexp {seed=5} $text] [regexp {\.temp 27\.0} $text]
} -result {1 1 1 1 1}

test header-nominal {without a seed the nominal models, no seed} -body {
    set work [scratch trim_header_nominal]
    procedure::header $work [procedure::options {-process ff}]
    set channel [open [file join $work header.spice]]
    set text [read $channel]
    close $channel
    list [regexp {mos_ff\s} $text] [regexp {mismatch} $text] [regexp {seed} $text]
} -result {1 0 0}

cleanupTests

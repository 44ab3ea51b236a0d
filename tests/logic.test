source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl logic.tcl]

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# the ideal parameter file with its lines passed through a lambda
proc spoilt_params {name change} {
    set work [scratch $name]
    set lines [lmap line [split [case_text ideal_params.txt] \n] {apply $change $line}]
    set path [file join $work params.txt]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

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

test missing-failures {a log that stops before its failures line fails} -body {
    logic::counts [case_text logic_no_failures.log] {failures unknown_outputs} test
} -returnCodes error -match glob -result {*printed no 'failures' line*}

test garbled-failures {a failures line that is not 'failures = N' fails} -body {
    logic::counts [case_text logic_garbled.log] {failures unknown_outputs} test
} -returnCodes error -match glob -result {*garbled 'failures' line: 'failures = 0x'*}

test repeated-count {a count printed twice fails} -body {
    logic::counts "failures = 0\nunknown_outputs = 0\nfailures = 1\n" {failures unknown_outputs} test
} -returnCodes error -match glob -result {*'failures' 2 times*}

test ideal-model {the model bench passes an ideal attenuator} -body {
    set counts [logic::model $::root [file join $::cases ideal_params.txt] [scratch logic_ideal]]
    list [dict get $counts failures] [dict get $counts unknown_outputs]
} -result {0 0}

test wrong-bit {a 1 dB cell of 1.4 dB fails the states that use it} -body {
    set params [spoilt_params logic_wrong_bit {{line} {
        regsub {^(att1 1 0 \d+ 0 0) \S+ 0 \S+} $line {\1 8.511380382e-01 0 8.511380382e-01}
    }}]
    set counts [logic::model $::root $params [file dirname $params]]
    expr {[dict get $counts failures] >= 32}
} -result 1

test trim-reversed {a 16 dB trim that runs backwards fails on TRIM16 alone} -body {
    set params [spoilt_params logic_trim_reversed {{line} {
        if {[regexp {^att16 1 ([0-7]) (.*)$} $line -> code rest]} {
            set line "att16 1 [expr {7 - $code}] $rest"
        }
        return $line
    }}]
    set counts [logic::model $::root $params [file dirname $params]]
    set channel [open [file join [file dirname $params] model.log]]
    set log [read $channel]
    close $channel
    list [expr {[dict get $counts failures] > 0}] [regexp {TRIM16 from 0 to 1 moves state} $log] \
        [regexp {TRIM8 } $log]
} -result {1 1 0}

cleanupTests

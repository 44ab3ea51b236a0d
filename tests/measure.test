source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl measure.tcl]

# S21 of state s at exactly 0.5 s dB below the reference, then with one state 0.3 dB heavy
proc ideal_s21 {{heavy -1}} {
    set result {}
    for {set state 0} {$state < 64} {incr state} {
        set loss [expr {1.0 + 0.5 * $state + ($state == $heavy ? 0.3 : 0.0)}]
        lappend result [list [expr {pow(10, -$loss / 20)}] 0.0]
    }
    return $result
}

test errors-ideal {an ideal attenuator has no error} -body {
    measure::rms [measure::errors [ideal_s21]]
} -match glob -result {*e-1[4-6]}

test errors-sign {a state 0.3 dB heavy has error +0.3, not -0.3} -body {
    format %.6f [lindex [measure::errors [ideal_s21 63]] 63]
} -result 0.300000

test rms-over-64 {one error of 0.8 dB in 64 states is 0.1 dB RMS} -body {
    set values [lrepeat 64 0.0]
    lset values 5 0.8
    format %.6f [measure::rms $values]
} -result 0.100000

test worst-max-both-orders {the largest value wins, whichever comes first} -body {
    list [measure::worst {0.2 0.7 0.1} max] [measure::worst {0.7 0.2 0.1} max] [measure::worst {0.1 0.2 0.7} max]
} -result {{0.7 1} {0.7 0} {0.7 2}}

test worst-min-both-orders {the smallest value wins, whichever comes first} -body {
    list [measure::worst {12.0 9.5} min] [measure::worst {9.5 12.0} min]
} -result {{9.5 1} {9.5 0}}

test worst-empty {the worst of nothing fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*nothing*}

test worst-garbled {a value that is no number fails} -body {
    measure::worst {1.0 abc}
} -returnCodes error -match glob -result {*not a number*}

test phase-wrap {wrapping keeps the deviation near zero across the branch cut} -body {
    list [measure::wrap 359.0] [measure::wrap -181.0] [measure::wrap 180.0]
} -result {-1.0 179.0 180.0}

test phase-deviation-both-orders {the largest phase step is found, both signs and orders} -body {
    set reference {1.0 0.0}
    set lead [list [expr {cos(0.1)}] [expr {sin(0.1)}]]
    set lag [list [expr {cos(-0.05)}] [expr {sin(-0.05)}]]
    list [format %.4f [lindex [measure::phase_deviation [list $reference $lead $lag]] 0]] \
        [lindex [measure::phase_deviation [list $reference $lead $lag]] 1] \
        [lindex [measure::phase_deviation [list $reference $lag $lead]] 1]
} -result {5.7296 1 2}

test return-loss {S11 of 1/3 is 9.54 dB of return loss} -body {
    format %.4f [measure::return_loss [list [expr {1/3.}] 0.0]]
} -result 9.5424

cleanupTests

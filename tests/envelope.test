source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl envelope.tcl]

# a tone on an uneven grid, as a transient gives it
proc tone {amplitude phase frequency start stop {step_amplitude {}} {step_time 0}} {
    set times {}
    set values {}
    set t $start
    set k 0
    while {$t <= $stop} {
        set a $amplitude
        if {$step_amplitude ne "" && $t >= $step_time} {
            set a $step_amplitude
        }
        lappend times $t
        lappend values [expr {$a * cos(2 * acos(-1) * $frequency * $t + $phase * acos(-1) / 180)}]
        set t [expr {$t + 3e-12 + 5e-12 * (($k * 7) % 5) / 4.0}]
        incr k
    }
    return [list $times $values]
}

test iq-known-tone {0.3 V at 40 degrees reads back from an uneven grid} -body {
    lassign [tone 0.3 40 8.4e9 0 5e-9] times values
    lassign [envelope::iq $times $values 8.4e9 0.5e-9 4.9e-9] amplitude phase
    list [near $amplitude 0.3 2e-4] [near $phase 40 0.2]
} -result {1 1}

test iq-other-frequency {a tone at another frequency over whole periods reads near zero} -body {
    lassign [tone 0.3 0 8.45e9 0 21e-9] times values
    lassign [envelope::iq $times $values 8.4e9 0 20e-9] amplitude
    expr {$amplitude < 1e-3}
} -result 1

test iq-no-whole-period {a window shorter than a period fails} -body {
    lassign [tone 0.3 0 8.4e9 0 1e-9] times values
    envelope::iq $times $values 8.4e9 0 0.1e-9
} -returnCodes error -match glob -result {*no whole period*}

test iq-outside {a window beyond the data fails} -body {
    lassign [tone 0.3 0 8.4e9 0 1e-9] times values
    envelope::iq $times $values 8.4e9 0 3e-9
} -returnCodes error -match glob -result {*outside the data*}

test track-step {a step from 0.2 to 0.1 V shows in the sliding windows on the right side} -body {
    lassign [tone 0.2 10 8.4e9 0 10e-9 0.1 5e-9] times values
    set track [envelope::track $times $values 8.4e9 0 9.9e-9 4]
    set first [lindex $track 0 1]
    set last [lindex $track end 1]
    list [near $first 0.2 2e-4] [near $last 0.1 2e-4] [expr {[lindex $track end 0] > [lindex $track 0 0]}]
} -result {1 1 1}

cleanupTests

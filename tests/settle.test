#!/usr/bin/env tclsh
# Tests of the settle bench's detector and settling-time pick

source [file join [file dirname [info script]] support.tcl]
source [file join $root tcl settle.tcl]

# Reference and 31.5 dB levels at RFOUT, and the settling of a state that moves
# exponentially with time constant tau from 1 ns after the edge.
set high 0.07
set low [expr {0.07 * pow(10.0, -31.5 / 20.0)}]
set delay 1e-9

proc expected_up {tau} {
    global high low delay
    expr {$delay + $tau * log(($high - $low) / ($low * (pow(10.0, 0.1 / 20.0) - 1.0)))}
}

proc expected_down {tau} {
    global high low delay
    expr {$delay + $tau * log(($high - $low) / ($high * (1.0 - pow(10.0, -0.1 / 20.0))))}
}

# A run of the bench as the deck times it: LEN falls at 290 and 600 ns, the tone is on from
# 10 ns before each fall to 45.5 ns after. A slow pulse of pulse volts with time constant 5 ns
# stands for the charge that the switch gates inject at RFOUT after each fall.
proc synthetic_run {path tau_up tau_down {pulse 0.6e-3} {moves 1}} {
    global high low delay
    set frequency 8.4e9
    set step [expr {1.0 / $frequency / 32}]
    set falls {290e-9 600e-9}

    set times {}
    for {set t 0.0} {$t <= 650e-9} {set t [expr {$t + 5e-9}]} {
        lappend times $t
    }
    foreach fall $falls {
        lappend times [expr {$fall - 0.25e-9}] [expr {$fall + 0.25e-9}] \
            [expr {$fall + 49.75e-9}] [expr {$fall + 50.25e-9}]
        for {set t [expr {$fall - 10.5e-9}]} {$t <= $fall + 46e-9} {set t [expr {$t + $step}]} {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]

    set pi [expr {acos(-1)}]
    set output {}
    set len {}
    set gate {}
    lassign $falls up down
    foreach t $times {
        set on [expr {($t >= $up - 10e-9 && $t <= $up + 45.5e-9) || ($t >= $down - 10e-9 && $t <= $down + 45.5e-9)}]

        set amplitude $high
        set slow 0.0
        if {$moves && $t > $up + $delay} {
            set s [expr {$t - $up - $delay}]
            set amplitude [expr {$low + ($high - $low) * exp(-$s / $tau_up)}]
            set slow [expr {$pulse * exp(-$s / 5e-9)}]
        }
        if {$moves && $t > $down + $delay} {
            set s [expr {$t - $down - $delay}]
            set amplitude [expr {$high + ($low - $high) * exp(-$s / $tau_down)}]
            set slow [expr {-$pulse * exp(-$s / 5e-9)}]
        }
        lappend output [expr {$on * $amplitude * sin(2 * $pi * $frequency * $t + 0.7) + $slow}]

        set level 1.2
        foreach fall $falls {
            if {$t > $fall - 0.25e-9 && $t < $fall + 50.25e-9} {
                set level [expr {$t < $fall + 0.25e-9 ? 0.6 - 2.4e9 * ($t - $fall)
                                 : ($t > $fall + 49.75e-9 ? 0.6 + 2.4e9 * ($t - $fall - 50e-9) : 0.0)}]
            }
        }
        lappend len $level
        lappend gate [expr {double($on)}]
    }
    write_raw $path [list [list "Transient Analysis" {time v(rfout) v(len) v(gate)} \
        [list $times $output $len $gate]]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# settling-time pick on a given track

test settle-pick-last {the last excursion counts, not the first} -body {
    set track {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {100e-9 + $k * 0.25e-9}]
        set amplitude [expr {$k < 20 ? 0.5 : 1.0}]
        if {$k == 60} {
            set amplitude 1.02
        }
        lappend track [list $t $amplitude]
    }
    near [settle::settling_time $track 0.1e-9 100e-9] 15e-9 1e-12
} -result ok

test settle-pick-tolerance {0.09 dB off is settled, 0.11 dB is not} -body {
    set track {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {100e-9 + $k * 0.25e-9}]
        set amplitude 1.0
        if {$k == 20} {
            set amplitude [expr {pow(10.0, 0.11 / 20.0)}]
        }
        if {$k == 40} {
            set amplitude [expr {pow(10.0, -0.09 / 20.0)}]
        }
        lappend track [list $t $amplitude]
    }
    near [settle::settling_time $track 0.1e-9 100e-9] 5e-9 1e-12
} -result ok

test settle-pick-before-edge {excursions before the edge do not count} -body {
    set track {}
    for {set k 0} {$k <= 240} {incr k} {
        set t [expr {90e-9 + $k * 0.25e-9}]
        lappend track [list $t [expr {$t < 100e-9 ? 0.1 : 1.0}]]
    }
    settle::settling_time $track 0.1e-9 100e-9
} -result 0.0

test settle-worst-first {worst of two edges, larger first} -body {
    lindex [measure::worst {7.5e-9 3.2e-9} max] 0
} -result 7.5e-9

test settle-worst-second {worst of two edges, larger second} -body {
    lindex [measure::worst {3.2e-9 7.5e-9} max] 0
} -result 7.5e-9

# detector on synthetic runs

test settle-measure-known {known steps with a slow gate-charge pulse added} -setup {
    set path [file join [temporaryDirectory] settle_known.raw]
    synthetic_run $path 1e-9 2e-9
} -body {
    lassign [settle::measure $path] up down
    list [near [lindex $up 0] [expected_up 1e-9] 0.15e-9] [near [lindex $up 1] 31.5 0.01] \
        [near [lindex $down 0] [expected_down 2e-9] 0.15e-9] [near [lindex $down 1] -31.5 0.01]
} -cleanup {
    file delete $path
} -result {ok ok ok ok}

test settle-measure-worst-down {the slower edge is picked when it comes second} -setup {
    set path [file join [temporaryDirectory] settle_down.raw]
    synthetic_run $path 0.5e-9 2e-9
} -body {
    near [lindex [measure::worst [lmap edge [settle::measure $path] {lindex $edge 0}] max] 0] [expected_down 2e-9] 0.15e-9
} -cleanup {
    file delete $path
} -result ok

test settle-measure-worst-up {the slower edge is picked when it comes first} -setup {
    set path [file join [temporaryDirectory] settle_up.raw]
    synthetic_run $path 2e-9 0.5e-9
} -body {
    near [lindex [measure::worst [lmap edge [settle::measure $path] {lindex $edge 0}] max] 0] [expected_up 2e-9] 0.15e-9
} -cleanup {
    file delete $path
} -result ok

# the bench's own printout, through settle::main

proc main_figures {path} {
    set output [exec [info nameofexecutable] [file join $::root tcl settle.tcl] $path]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name number]} {
            set value($name) $number
        }
    }
    lmap name {t_settle_up_ns t_settle_down_ns t_settle_ns} {set value($name)}
}

test settle-main-slower-first {t_settle_ns is the rising edge when it is the slower} -setup {
    set path [file join [temporaryDirectory] settle_main_up.raw]
    synthetic_run $path 2e-9 0.5e-9
} -body {
    lassign [main_figures $path] up down worst
    list [near $up [expr {[expected_up 2e-9] * 1e9}] 0.15] [near $down [expr {[expected_down 0.5e-9] * 1e9}] 0.15] \
        [expr {$worst == $up}]
} -cleanup {
    file delete $path
} -result {ok ok 1}

test settle-main-slower-second {t_settle_ns is the falling edge when it is the slower} -setup {
    set path [file join [temporaryDirectory] settle_main_down.raw]
    synthetic_run $path 0.5e-9 2e-9
} -body {
    lassign [main_figures $path] up down worst
    list [near $up [expr {[expected_up 0.5e-9] * 1e9}] 0.15] [near $down [expr {[expected_down 2e-9] * 1e9}] 0.15] \
        [expr {$worst == $down}]
} -cleanup {
    file delete $path
} -result {ok ok 1}

test settle-main-missing {the bench fails on a missing raw file} -body {
    main_figures [file join [temporaryDirectory] no_such_run.raw]
} -returnCodes error -match glob -result {*cannot read*}

test settle-measure-no-step {a LEN fall that changes nothing fails} -setup {
    set path [file join [temporaryDirectory] settle_still.raw]
    synthetic_run $path 1e-9 1e-9 0.0 0
} -body {
    settle::measure $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*moved S21 by only*}

test settle-measure-missing {a missing raw file fails} -body {
    settle::measure [file join [temporaryDirectory] no_such_run.raw]
} -returnCodes error -match glob -result {*cannot read*}

test settle-measure-garbled {a truncated raw file fails} -body {
    settle::measure [file join $root tests cases truncated_raw.txt]
} -returnCodes error -match glob -result {*truncated*}

test settle-measure-no-gate {a raw file without the tone gate fails} -body {
    settle::measure [file join $root tests cases no_gate_raw.txt]
} -returnCodes error -match glob -result {*no vector 'v(gate)'*}

cleanupTests

# Tests of the iip3 bench's measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl iip3.tcl]

# ASCII raw file with one plot a run {title gain_db c3}: two tones of open-circuit
# amplitude 0.2 V (-10 dBm available each) at the source, and at RFOUT
# gain * (u + 0.3 u^2 + c3 u^3) with u = v(source)/2, the voltage at a matched input.
# The grid is 3 ps with a few extra points, as the bench's fixed step and breakpoints give.
proc write_runs {path runs} {
    set w1 [expr {2.0 * acos(-1) * 8.40e9}]
    set w2 [expr {2.0 * acos(-1) * 8.45e9}]
    set times {}
    for {set k 0} {$k <= 9500} {incr k} {
        lappend times [expr {$k * 3e-12}]
        if {$k % 997 == 0} {
            lappend times [expr {$k * 3e-12 + 1.1e-12}]
        }
    }
    set channel [open $path w]
    foreach run $runs {
        lassign $run title gain c3
        set scale [expr {pow(10.0, $gain / 20.0)}]
        puts $channel "Title: $title"
        puts $channel "Date: test"
        puts $channel "Plotname: Transient Analysis"
        puts $channel "Flags: real"
        puts $channel "No. Variables: 3"
        puts $channel "No. Points: [llength $times]"
        puts $channel "Variables:"
        puts $channel "\t0\ttime\ttime"
        puts $channel "\t1\tv(source)\tvoltage"
        puts $channel "\t2\tv(rfout)\tvoltage"
        puts $channel "Values:"
        set index 0
        foreach t $times {
            set source [expr {0.2 * (sin($w1 * $t) + sin($w2 * $t + 1.0))}]
            set u [expr {$source / 2.0}]
            set output [expr {$scale * ($u + 0.3 * $u * $u + $c3 * $u * $u * $u)}]
            puts $channel " $index\t$t\n\t$source\n\t$output"
            incr index
        }
        puts $channel ""
    }
    close $channel
}

# IIP3 that the method must give for tones of amplitude a at the input: fundamental
# a + (9/4) c3 a^3 against IM3 (3/4) |c3| a^3, from -10 dBm a tone
proc expected {c3} {
    set a 0.1
    expr {-10.0 + 10.0 * log10(($a + 2.25 * $c3 * $a ** 3) / (0.75 * abs($c3) * $a ** 3))}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# c3 = 4/(3 A^2) with A^2 = 100 W * P gives the textbook intercept P
proc c3_for {dbm} {
    expr {4.0 / (300.0 * pow(10.0, $dbm / 10.0) * 1e-3)}
}

test iip3-1 {planted compressive cubic term, +20 dBm} -setup {
    set path [makeFile {} compressive.raw]
    write_runs $path [list [list "state 0" -3.4 [expr {-[c3_for 20]}]] [list "state 63" -35.0 [expr {-[c3_for 26]}]]]
} -body {
    set results [iip3::measure $path]
    lassign [dict get $results 0] intercept drive
    list [near $intercept [expected [expr {-[c3_for 20]}]] 0.01] [near $intercept 20.0 0.05] [near $drive -10.0 0.001]
} -cleanup {
    removeFile compressive.raw
} -result {1 1 1}

test iip3-2 {planted expansive cubic term reads the same to within its fundamental growth} -setup {
    set path [makeFile {} expansive.raw]
    write_runs $path [list [list "state 0" -3.4 [c3_for 20]] [list "state 63" -35.0 [c3_for 26]]]
} -body {
    set results [iip3::measure $path]
    set intercept [lindex [dict get $results 0] 0]
    list [near $intercept [expected [c3_for 20]] 0.01] [near [lindex [dict get $results 63] 0] [expected [c3_for 26]] 0.01]
} -cleanup {
    removeFile expansive.raw
} -result {1 1}

test iip3-3 {worst intercept in both orders} -body {
    list [lindex [measure::worst {20.0 26.0} min] 0] [lindex [measure::worst {26.0 20.0} min] 0]
} -result {20.0 20.0}

test iip3-3b {larger IM3 product in both orders, half the level difference} -body {
    list [lindex [iip3::intercept_from -10.0 {-20.0 -20.0} {-80.0 -90.0}] 0] \
        [lindex [iip3::intercept_from -10.0 {-20.5 -19.5} {-90.0 -80.0}] 0]
} -result {20.0 20.0}

test iip3-4 {main prints the lower intercept of the two states} -setup {
    set path [makeFile {} states.raw]
    write_runs $path [list [list "state 0" -3.4 [expr {-[c3_for 26]}]] [list "state 63" -35.0 [expr {-[c3_for 20]}]]]
} -body {
    set printed [exec [info nameofexecutable] [file join $root tcl iip3.tcl] $path]
    regexp -line {^iip3_dbm = (\S+)$} $printed -> figure
    near $figure [expected [expr {-[c3_for 20]}]] 0.01
} -cleanup {
    removeFile states.raw
} -result 1

test iip3-5 {a linear output has no IM3 to measure and fails} -setup {
    set path [makeFile {} linear.raw]
    write_runs $path [list [list "state 0" -3.4 0.0] [list "state 63" -35.0 0.0]]
} -body {
    iip3::measure $path
} -cleanup {
    removeFile linear.raw
} -returnCodes error -match glob -result {*below what the bench resolves*}

test iip3-6 {missing raw file fails} -body {
    iip3::measure [file join [temporaryDirectory] absent.raw]
} -returnCodes error -match glob -result *

test iip3-7 {truncated raw file fails} -body {
    iip3::measure [file join $root tests cases iip3_truncated.txt]
} -returnCodes error -match glob -result {*is truncated*}

test iip3-8 {a run without the 31.5 dB state fails} -setup {
    set path [makeFile {} one.raw]
    write_runs $path [list [list "state 0" -3.4 [expr {-[c3_for 20]}]]]
} -body {
    iip3::measure $path
} -cleanup {
    removeFile one.raw
} -returnCodes error -result {no run of state 63}

cleanupTests

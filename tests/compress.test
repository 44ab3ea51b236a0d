# Tests of the compress bench's measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl compress.tcl]

# ASCII raw file with one transient plot a run; each run is {title gain_db}, the tone
# at 8.4 GHz on an uneven grid, with a third harmonic at RFOUT that must be rejected
proc write_runs {path runs} {
    expr {srand(7)}
    set omega [expr {2.0 * acos(-1) * 8.4e9}]
    set channel [open $path w]
    foreach run $runs {
        lassign $run title gain
        set times {}
        set t 0.0
        while {$t < 3.6e-9} {
            lappend times $t
            set t [expr {$t + 2e-12 + 2e-12 * rand()}]
        }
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
        set scale [expr {0.9 * pow(10.0, $gain / 20.0)}]
        set index 0
        foreach t $times {
            set source [expr {0.9 * sin($omega * $t)}]
            set output [expr {$scale * (sin($omega * $t + 0.7) + 0.05 * sin(3.0 * $omega * $t))}]
            puts $channel " $index\t$t\n\t$source\n\t$output"
            incr index
        }
        puts $channel ""
    }
    close $channel
}

proc runs {table} {
    set runs {}
    foreach {state small large} $table {
        lappend runs [list "state $state drive -20" $small] [list "state $state drive 3" $large]
    }
    return $runs
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test compress-1 {compressing core: each figure is the drop of the gain} -setup {
    set path [makeFile {} compressing.raw]
    write_runs $path [runs {0 -9.0 -9.5  63 -40.0 -40.2  4 -11.0 -11.1  31 -24.0 -24.3  32 -25.0 -25.05  48 -33.0 -33.15}]
} -body {
    set figures [compress::measure $path]
    list [near [dict get $figures ref] 0.5 0.002] [near [dict get $figures max] 0.2 0.002] \
        [near [dict get $figures other] 0.3 0.002] [near [dict get $figures state_32] 0.05 0.002] \
        [near [dict get $figures state_48] 0.15 0.002]
} -cleanup {
    removeFile compressing.raw
} -result {1 1 1 1 1}

test compress-2 {expanding core counts as a deviation too, worst other state picked the other way round} -setup {
    set path [makeFile {} expanding.raw]
    write_runs $path [runs {0 -9.0 -8.7  63 -40.0 -39.6  4 -11.0 -10.65  31 -24.0 -24.1  32 -25.0 -24.8  48 -33.0 -33.1}]
} -body {
    set figures [compress::measure $path]
    list [near [dict get $figures ref] 0.3 0.002] [near [dict get $figures max] 0.4 0.002] \
        [near [dict get $figures other] 0.35 0.002] [near [dict get $figures state_32] 0.2 0.002]
} -cleanup {
    removeFile expanding.raw
} -result {1 1 1 1}

test compress-3 {the deviation is the gain difference, not twice or half of it} -body {
    set deviations [compress::deviations {0 {-20 -9.0 3 -10.0} 63 {-20 -40.0 3 -39.75}}]
    list [dict get $deviations 0] [dict get $deviations 63]
} -result {1.0 0.25}

test compress-4 {missing raw file fails} -body {
    compress::measure [file join [temporaryDirectory] absent.raw]
} -returnCodes error -match glob -result *

test compress-5 {truncated raw file fails} -body {
    compress::measure [file join $root tests cases compress_truncated.txt]
} -returnCodes error -match glob -result {*is truncated*}

test compress-6 {a state run at one drive only fails} -setup {
    set path [makeFile {} halfway.raw]
    write_runs $path [list {"state 0 drive -20" -9.0} {"state 0 drive 3" -9.1} {"state 63 drive -20" -40.0} \
                          {"state 4 drive -20" -11.0} {"state 4 drive 3" -11.0}]
} -body {
    compress::measure $path
} -cleanup {
    removeFile halfway.raw
} -returnCodes error -result {state 63 has no run at 3 dBm}

test compress-8 {a bench without state 32 fails} -setup {
    set path [makeFile {} no32.raw]
    write_runs $path [runs {0 -9.0 -9.1  63 -40.0 -40.0  48 -33.0 -33.0}]
} -body {
    compress::measure $path
} -cleanup {
    removeFile no32.raw
} -returnCodes error -result {no run of state 32}

test compress-7 {a plot of another bench fails} -setup {
    set path [makeFile {} other.raw]
    write_runs $path [list {"state 0 drive -20" -9.0} {"transient" -9.1}]
} -body {
    compress::measure $path
} -cleanup {
    removeFile other.raw
} -returnCodes error -result {unexpected plot 'transient'}

cleanupTests

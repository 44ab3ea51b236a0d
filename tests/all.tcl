#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh and closes with 'N passed, N failed'.
#
# A test named in tests/misses (one name a line, then its reason) is a known
# miss: it still runs and is counted and printed, but only an unlisted failure,
# a crash or a file that ran no test makes the exit code non-zero.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set misses [dict create]
if {[file exists $here/misses]} {
    set channel [open $here/misses]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
    }
    close $channel
}

set passed 0
set failed 0
set skipped 0
set failures {}
set broken {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name: no tcltest summary (crash or syntax error)"
        continue
    }
    if {$total == 0} {
        lappend broken "$name: ran no test"
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        lappend failures $test
    }
}

set unexpected {}
foreach test $failures {
    if {[dict exists $misses $test]} {
        puts "listed miss: $test ([dict get $misses $test])"
    } else {
        lappend unexpected $test
    }
}
foreach item $broken {
    puts "broken: $item"
}
foreach test $unexpected {
    puts "unlisted failure: $test"
}
if {$skipped > 0} {
    puts "skipped: $skipped (each file's output says which and why)"
}
puts "tests: $passed passed, $failed failed"
exit [expr {[llength $unexpected] + [llength $broken] > 0}]

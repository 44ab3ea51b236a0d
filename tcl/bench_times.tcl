#!/usr/bin/env tclsh
# Writes doc/bench_times.rst from the ngspice logs of a whole signoff run
#
#   tclsh tcl/bench_times.tcl RUN_FOLDER CI_WALL_SECONDS CI_CPU_SECONDS

set root [file dirname [file dirname [file normalize [info script]]]]

proc analysis_seconds {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text]
    if {[llength $found] == 0} {
        error "bench_times: no analysis time in $log"
    }
    return [lindex $found end]
}

lassign $argv run wall cpu
if {$run eq "" || ![string is double -strict $wall] || ![string is double -strict $cpu]} {
    puts stderr "usage: bench_times.tcl RUN_FOLDER CI_WALL_SECONDS CI_CPU_SECONDS"
    exit 2
}
# the ngspice logs of each bench; the model bench runs three decks
set budgets {smallsig 60 compress 30 function 120 settle 120 idd 60 iip3 180 model 120}
set logs {
    smallsig smallsig.log compress run.log function run.log settle run.log idd run.log iip3 run.log
    model {model_params.log model_ac.log model_tran.log}
}
set rows {}
foreach {bench budget} $budgets {
    set seconds 0.0
    foreach name [dict get $logs $bench] {
        set log [file join $run spec $bench tt $name]
        if {![file exists $log]} {
            puts stderr "bench_times: $log is missing"
            exit 1
        }
        set seconds [expr {$seconds + [analysis_seconds $log]}]
    }
    lappend rows [list $bench [format %.0f $seconds] $budget]
}

set channel [open [file join $root doc bench_times.rst] w]
puts $channel "Bench times"
puts $channel "==========="
puts $channel ""
puts $channel ".. This file is written by tcl/bench_times.tcl from the logs of a whole signoff run."
puts $channel ""
puts $channel "Simulator time of each bench at the typical corner on one core, as ngspice"
puts $channel "reports it (\"Total analysis time\", summed over the model bench's three decks),"
puts $channel "from the whole run of ``make test`` in a"
puts $channel "clean clone on an 8-core machine. The run took [format %.0f $wall] s of wall time and"
puts $channel "[format %.0f $cpu] s of CPU time in all, with every corner, the mismatch samples and the"
puts $channel "planted faults."
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - bench"
puts $channel "     - seconds at tt"
puts $channel "     - budget"
set over {}
foreach row $rows {
    lassign $row bench seconds budget
    puts $channel "   * - $bench"
    puts $channel "     - $seconds"
    puts $channel "     - $budget"
    if {$seconds > $budget} {
        lappend over $bench
    }
}
if {[llength $over] > 0} {
    puts $channel ""
    puts $channel "Over budget: [join $over {, }]. The design notes give the reason."
}
close $channel

#!/usr/bin/env tclsh
# cielo_step_ctrl through the stock ORFS flow, then its DRC and timing at the slow and fast libraries

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow report.tcl]

set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set design cielo_step_ctrl
set platform $flow_home/platforms/ihp-sg13g2
set libraries [dict create \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# IHP's extraction rules are nominal only. We scale the extracted capacitance
# by the spread of the kit's min and max rule sets, as sign-off's timing does.
set capacitance_scale [dict create slow 1.12 fast 0.88]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set build [file normalize [file join $::env(SIGNOFF_DIR) flow]]
} else {
    set build [file join $root build flow]
}
file delete -force $build
file mkdir $build

set cores 2
catch {set cores [exec nproc]}
set cores [expr {min(max($cores, 1), 4)}]

# Yosys's abc hangs with a long TMPDIR and no terminal.
set ::env(TMPDIR) /tmp
set ::env(FLOW_HOME) $flow_home

# Runs a command in the build folder with its output in a log there.
proc run {log args} {
    global build
    set here [pwd]
    cd $build
    set status [catch {exec {*}$args >& $log} message]
    cd $here
    if {$status} {
        set tail ""
        catch {set tail [exec tail -n 20 [file join $build $log]]}
        error "[lindex $args 0] failed (see $build/$log): $message\n$tail"
    }
}

proc results {name} {
    global build design
    return [file join $build results ihp-sg13g2 $design base $name]
}

# flow
run flow.log make -f $flow_home/Makefile DESIGN_CONFIG=$root/flow/config.mk NUM_CORES=$cores
foreach name {6_final.odb 6_final.gds 6_final.spef} {
    if {![file exists [results $name]]} {
        error "the flow wrote no [results $name]"
    }
}

# routing checks
set ::env(CIELO_ODB) [results 6_final.odb]
set ::env(CIELO_REPORT) [file join $build checks.rpt]
run checks.log openroad -no_init -exit $root/flow/checks.tcl
set checks [flow_report::figures [flow_report::read_file $build/checks.rpt] \
    {route_drc_markers antenna_nets unrouted_nets}]

# kit DRC with its antenna rules
# Density rules are left out: they hold over the whole chip, whose fill covers
# the macro, and a 140 um block of 16 cells misses every one of them.
file mkdir $build/drc
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
run drc.log $python $pdk_root/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=[results 6_final.gds] --topcell=$design --run_dir=$build/drc --mp=$cores --no_density --antenna
set databases [glob -nocomplain -directory $build/drc *_full.lyrdb]
if {[llength $databases] != 1} {
    error "the kit's DRC left [llength $databases] full reports in $build/drc"
}

# The antenna deck's markers go into the merged report, which would look the
# same had the deck never run, so its own log must be there.
if {[llength [glob -nocomplain -directory $build/drc *_antenna.log]] != 1} {
    error "the kit's antenna deck left no log in $build/drc"
}
set drc_markers [flow_report::drc_items [flow_report::read_file [lindex $databases 0]]]

# timing at each library
set ::env(CIELO_SDC) $root/flow/constraint.sdc
set electrical 0
dict for {corner liberty} $libraries {
    set spef [flow_report::read_file [results 6_final.spef]]
    if {![regsub -line {^\*C_UNIT 1 PF$} $spef "*C_UNIT [dict get $capacitance_scale $corner] PF" spef]} {
        error "[results 6_final.spef] does not give capacitance in PF"
    }
    set stream [open $build/$corner.spef w]
    puts -nonewline $stream $spef
    close $stream

    set ::env(CIELO_LIBERTY) $liberty
    set ::env(CIELO_SPEF) $build/$corner.spef
    set ::env(CIELO_REPORT) $build/timing_$corner.rpt
    run timing_$corner.log openroad -no_init -exit $root/flow/timing.tcl
    set text [flow_report::read_file $build/timing_$corner.rpt]
    set counts [flow_report::figures $text \
        {check_setup_warnings max_slew_violations max_capacitance_violations max_fanout_violations}]
    if {[dict get $counts check_setup_warnings]} {
        error "check_setup finds unclocked or unconstrained parts at $corner (see $build/timing_$corner.rpt.setup)"
    }
    incr electrical [expr {[dict get $counts max_slew_violations] + [dict get $counts max_capacitance_violations]
        + [dict get $counts max_fanout_violations]}]

    set paths [flow_report::paths $text]
    foreach type {max min} {
        if {![llength [flow_report::crossing $paths $type CLK LEN]]} {
            error "no $type path from the shift register to the latch at $corner"
        }
    }
    dict set slack setup $corner [flow_report::worst_slack $paths max]
    dict set slack hold $corner [flow_report::worst_slack $paths min]
}

# figures
set violations [expr {[tcl::mathop::+ {*}[dict values $checks]] + $drc_markers + $electrical}]
puts "violations = $violations"
foreach check {setup hold} {
    foreach corner {slow fast} {
        puts "${check}_slack_${corner}_ns = [dict get $slack $check $corner]"
    }
}

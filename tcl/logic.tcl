#!/usr/bin/env tclsh
# Logic bench: the model's testbench at tt, and the control testbench on the RTL and both netlists

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl model_params.tcl]

namespace eval logic {
    variable model_bench tb/cielo_step_model_tb.sv
    variable ctrl_bench tb/cielo_step_ctrl_tb.sv
    variable routed build/routed/results/ihp-sg13g2/cielo_step_ctrl/base/6_final.v
}

proc logic::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "logic: $name is not set"
    }
    return $::env($name)
}

# Counts as the testbench printed them, each on a line of its own exactly once. A line
# that starts with the name but does not read 'name = N' is garbled.
proc logic::counts {text names where} {
    set counts [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name\\M.*\$" $text]
        if {[llength $lines] == 0} {
            error "logic: $where printed no '$name' line"
        }
        if {[llength $lines] > 1} {
            error "logic: $where printed '$name' [llength $lines] times"
        }
        if {![regexp "^$name = (\\d+)\$" [lindex $lines 0] -> value]} {
            error "logic: $where printed a garbled '$name' line: '[lindex $lines 0]'"
        }
        dict set counts $name $value
    }
    return $counts
}

# one simulation, its counts from the testbench's closing lines
proc logic::simulate {name sources directory {plusargs {}}} {
    set image [file join $directory $name.vvp]
    set log [file join $directory $name.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2> [file join $directory $name.compile.log]} message]} {
        error "logic: $name does not compile ($message); see [file join $directory $name.compile.log]"
    }
    if {[catch {exec vvp -n $image {*}$plusargs > $log 2>@1} message]} {
        error "logic: $name simulation failed ($message); see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(FATAL|ERROR).*$} $text line]} {
        error "logic: $name stopped with '$line'; see $log"
    }
    return [counts $text {failures unknown_outputs} "$name ($log)"]
}

# the model's testbench on a parameter file
proc logic::model {root params directory} {
    variable model_bench
    set sources [list [file join $root $model_bench] [file join $root model cielo_step_model.sv] \
                     [file join $root rtl cielo_step_ctrl.sv]]
    return [simulate model $sources $directory [list +model_params=[file normalize $params]]]
}

# the control testbench on the RTL, the synthesised and the routed netlist, the netlists
# with the kit's cell models
proc logic::control {root directory} {
    variable ctrl_bench
    variable routed
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set models [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
    set bench [file join $root $ctrl_bench]
    set results [list [simulate rtl [list $bench [file join $root rtl cielo_step_ctrl.sv]] $directory]]
    foreach {name netlist target} [list netlist build/ctrl/cielo_step_ctrl.v ctrl routed $routed routed] {
        set path [file join $root $netlist]
        if {![file exists $path]} {
            error "logic: $path is missing; run make $target first"
        }
        lappend results [simulate $name [list $bench $path {*}$models] $directory]
    }
    return $results
}

proc logic::main {root {params ""}} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set directory [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set directory [file join $root build logic]
    }
    file mkdir $directory

    # parameter file of this run, at the corner that signoff gives
    if {$params eq ""} {
        set header [environment SIGNOFF_HEADER]
        set netlist [environment SIGNOFF_NETLIST]
        set params [model_params::write $header $netlist [file join $root spice cielo_step_core.spice] $directory]
    }

    set model [model $root $params $directory]
    set control [control $root $directory]

    set unknown 0
    set ctrl_failures 0
    foreach counts [list $model {*}$control] {
        incr unknown [dict get $counts unknown_outputs]
    }
    foreach counts $control {
        incr ctrl_failures [dict get $counts failures]
    }
    puts "failures = [dict get $model failures]"
    puts "unknown_outputs = $unknown"
    puts "ctrl_failures = $ctrl_failures"
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set params ""
    if {[llength $argv] == 2 && [lindex $argv 0] eq "params"} {
        set params [lindex $argv 1]
    } elseif {[llength $argv]} {
        puts stderr "usage: logic.tcl ?params PATH?"
        exit 2
    }
    if {[catch {logic::main $root $params} message]} {
        puts stderr $message
        exit 1
    }
}

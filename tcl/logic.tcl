#!/usr/bin/env tclsh
# Logic bench: the control testbench in Icarus on the RTL and on the synthesised netlist

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval logic {}

# one simulation, its two counts from the testbench's closing lines
proc logic::simulate {name sources directory} {
    set image [file join $directory $name.vvp]
    set log [file join $directory $name.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2> [file join $directory $name.compile.log]} message]} {
        error "logic: $name does not compile ($message); see [file join $directory $name.compile.log]"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "logic: $name simulation failed ($message); see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set counts {}
    foreach figure {failures unknown_outputs} {
        if {![regexp -line "^$figure = (\\d+)\$" $text -> value]} {
            error "logic: $name printed no '$figure' line; see $log"
        }
        dict set counts $figure $value
    }
    return $counts
}

proc logic::main {root} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build logic]
    }
    file mkdir $directory
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set bench [file join $root tb cielo_step_ctrl_tb.sv]
    set netlist [file join $root build ctrl cielo_step_ctrl.v]
    if {![file exists $netlist]} {
        error "logic: $netlist is missing; run make ctrl first"
    }

    set rtl [simulate rtl [list $bench [file join $root rtl cielo_step_ctrl.sv]] $directory]
    set gates [simulate netlist [list $bench $netlist [file join $cells sg13g2_stdcell.v] \
                                    [file join $cells sg13g2_udp.v]] $directory]

    puts "unknown_outputs = [expr {[dict get $rtl unknown_outputs] + [dict get $gates unknown_outputs]}]"
    puts "ctrl_failures = [expr {[dict get $rtl failures] + [dict get $gates failures]}]"
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $root} message]} {
        puts stderr $message
        exit 1
    }
}

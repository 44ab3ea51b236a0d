#!/usr/bin/env tclsh
# Touchstone files of the 64 states, from the circuit that the smallsig bench simulates
#
#   tclsh tcl/touchstone.tcl                    the bench (signoff command bench, make touchstone)
#   tclsh tcl/touchstone.tcl write RAW FOLDER   the files again from a run's raw file

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rawfile.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl smallsig.tcl]
source [file join $root tcl cells.tcl]

namespace eval touchstone {
    # 0.1 GHz steps, so that 7.6, 8.4 and 9.1 GHz are points of the sweep
    variable sweep {1e9 18e9 171}
    variable vectors {s_1_1 s_2_1 s_1_2 s_2_2}
}

# trim codes from TRIM16 and TRIM8 in the environment (0 to 7), else the design centre
proc touchstone::codes {} {
    set codes {}
    foreach name {TRIM16 TRIM8} {
        set code $trim::centre
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            set code $::env($name)
            if {![string is integer -strict $code] || $code < 0 || $code > 7} {
                error "touchstone: $name must be a code from 0 to 7, not '$code'"
            }
        }
        lappend codes $code
    }
    return $codes
}

proc touchstone::deck {core header netlist temp vdd code16 code8} {
    variable sweep
    variable vectors
    lassign $sweep start stop points
    set text [list "* touchstone: 64 states at trim codes $code16 and $code8"]
    lappend text {*}[smallsig::circuit $core $header $netlist $vdd]
    lappend text "" ".control" "set appendwrite" "option noopiter"
    lappend text {*}[smallsig::conditions touchstone.raw]
    lappend text {*}[smallsig::set_trim $code16 $code8 $vdd]
    for {set state 0} {$state < 64} {incr state} {
        lappend text {*}[smallsig::set_state $state $vdd]
        lappend text {*}[smallsig::measure_state touchstone.raw $state $code16 $code8 $points \
                             $start $stop $vectors]
    }
    lappend text "rusage time" "quit" ".endc" ".end"
    return [join $text \n]
}

# one real or complex value as {re im}
proc touchstone::pair {value} {
    if {[llength $value] == 1} {
        return [list $value 0.0]
    }
    return $value
}

# one file a state, S-parameters as real and imaginary parts
proc touchstone::write {raw folder {about {}}} {
    variable vectors
    set plots [rawfile::read $raw]
    lassign [smallsig::read_conditions [lindex $plots 0]] temp vdd
    set sweep [smallsig::sweep [lrange $plots 1 end]]
    file mkdir $folder
    set written {}
    dict for {state plot} $sweep {
        set frequencies [rawfile::vector $plot frequency]
        set columns {}
        foreach name $vectors {
            set column [rawfile::vector $plot $name]
            if {[llength $column] != [llength $frequencies]} {
                error "touchstone: $name of state $state has [llength $column] points, not [llength $frequencies]"
            }
            lappend columns $column
        }
        set code16 [smallsig::label $plot code16]
        set code8 [smallsig::label $plot code8]
        set path [file join $folder [format cielo_step_state%02d.s2p $state]]
        set channel [open $path w]
        puts $channel "! CIELO-STEP, state $state ([format %.1f [expr {$state * 0.5}]] dB), trim codes $code16 and $code8"
        puts $channel "! [format {%.2f C, %.3f V} $temp $vdd]; written by tcl/touchstone.tcl from ngspice .sp"
        foreach line $about {
            puts $channel "! $line"
        }
        puts $channel "# GHz S RI R 50"
        for {set point 0} {$point < [llength $frequencies]} {incr point} {
            set line [format %.4f [expr {[lindex $frequencies $point 0] / 1e9}]]
            foreach column $columns {
                lassign [pair [lindex $column $point]] re im
                append line [format " % .6e % .6e" $re $im]
            }
            puts $channel $line
        }
        close $channel
        lappend written $path
    }
    return $written
}

proc touchstone::run {root {core ""} {folder ""}} {
    if {$core eq ""} {
        set core [file join $root spice cielo_step_core.spice]
    }
    set directory [smallsig::environment SIGNOFF_DIR]
    set header [smallsig::environment SIGNOFF_HEADER]
    set netlist [smallsig::environment SIGNOFF_NETLIST]
    set temp [smallsig::environment SIGNOFF_TEMP]
    set vdd [smallsig::environment SIGNOFF_VDD]
    set corner [smallsig::environment SIGNOFF_CORNER]
    smallsig::environment PDK_ROOT
    lassign [codes] code16 code8

    cd $directory
    file delete -force touchstone.raw
    smallsig::spiceinit $directory
    set channel [open touchstone.sp w]
    puts $channel [deck $core $header $netlist $temp $vdd $code16 $code8]
    close $channel
    smallsig::simulate touchstone.sp touchstone.log touchstone

    set about [list "corner $corner, core [file tail $core]" \
                   "extracted cells (fingers merged): $cells::drawn; the other cells from their schematics"]
    if {$folder eq ""} {
        set folder [file join $root build touchstone $corner]
    }
    set written [write touchstone.raw $folder $about]
    puts "touchstone_files = [llength $written]"
    puts "touchstone_code16 = $code16"
    puts "touchstone_code8 = $code8"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "write"} {
        if {[llength $argv] != 3} {
            puts stderr "usage: touchstone.tcl write RAW FOLDER"
            exit 2
        }
        if {[catch {touchstone::write [lindex $argv 1] [lindex $argv 2]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[catch {touchstone::run $root} message]} {
        puts stderr $message
        exit 1
    }
}

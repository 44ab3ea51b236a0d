#!/usr/bin/env tclsh
# Wiring resistance of a drawn cell: its RC extraction against its capacitance-only one

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl rawfile.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl smallsig.tcl]

namespace eval rc_compare {
    variable frequency 8.4e9

    # The kit's maximum via resistance a cut is 2.2 times typical for Via1 to Via4, and
    # the RC netlist's resistors do not move with the corners.
    variable scale 2.2
}

proc rc_compare::read_file {path} {
    if {![file readable $path]} {
        error "rc_compare: cannot read $path; run make build first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A netlist under a subcircuit name of its own, every wiring resistor (an R line; the
# kit's resistors are subcircuit calls) multiplied by scale. Returns {text ports resistors}.
proc rc_compare::rename {text cell name scale} {
    set lines {}
    set ports {}
    set resistors 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> found]} {
            if {$ports ne ""} {
                error "rc_compare: a second subcircuit $cell in the netlist of $cell"
            }
            set ports $found
            set line ".subckt $name $ports"
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set line .ends
        } elseif {[regexp -nocase {^r} $line]} {
            if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
                error "rc_compare: unexpected resistor line '$line'"
            }
            lset line 3 [expr {[lindex $line 3] * $scale}]
            set line [join $line]
            incr resistors
        } elseif {[regexp -nocase {^\.subckt\s+(\S+)} $line -> other]} {
            error "rc_compare: a second subcircuit ($other) in the netlist of $cell"
        }
        lappend lines $line
    }
    if {$ports eq ""} {
        error "rc_compare: no subcircuit $cell in the netlist"
    }
    return [list [join $lines \n] $ports $resistors]
}

# the cell's pins in the test circuit: RF on the ports, trim at code 100
proc rc_compare::connect {ports prefix} {
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] {
            RFA {lappend nodes ${prefix}a}
            RFB {lappend nodes ${prefix}b}
            A {lappend nodes ctrl}
            T2 {lappend nodes vdd}
            T1 - T0 - VSS {lappend nodes 0}
            VDD {lappend nodes vdd}
            default {error "rc_compare: no connection for port $port"}
        }
    }
    return $nodes
}

# Both netlists side by side, ports 1 and 2 on the capacitance-only one, 3 and 4 on the RC
# one, and 5 and 6 on the signed-off netlist (fingers merged), whose figures are printed
# beside them but enter no difference.
proc rc_compare::deck {header netlist cell capacitance resistance vdd} {
    variable frequency
    lassign $capacitance text_c ports_c
    lassign $resistance text_rc ports_rc
    set lines [list "* wiring resistance of a drawn cell at $frequency Hz" \
        ".include $header" ".include $netlist" $text_c $text_rc \
        "Vdd vdd 0 dc $vdd" \
        ".param att=0" \
        "Vctrl ctrl 0 dc {$vdd*att}" \
        "Vport1 ca 0 dc 0 ac 1 portnum 1 z0 50" \
        "Vport2 cb 0 dc 0 ac 0 portnum 2 z0 50" \
        "Vport3 ra 0 dc 0 ac 0 portnum 3 z0 50" \
        "Vport4 rb 0 dc 0 ac 0 portnum 4 z0 50" \
        "Vport5 sa 0 dc 0 ac 0 portnum 5 z0 50" \
        "Vport6 sb 0 dc 0 ac 0 portnum 6 z0 50" \
        "Xc [connect $ports_c c] cell_c" \
        "Xrc [connect $ports_rc r] cell_rc" \
        "Xsigned [connect $ports_c s] $cell" \
        .control \
        "set num_threads=1" \
        "option noopiter" \
        "sp lin 1 $frequency $frequency" \
        "write reference.raw s_2_1 s_4_3 s_6_5" \
        "alterparam att=1" \
        reset \
        "sp lin 1 $frequency $frequency" \
        "write attenuation.raw s_2_1 s_4_3 s_6_5" \
        .endc \
        .end]
    return [join $lines \n]
}

proc rc_compare::s21 {path name} {
    set plot [rawfile::plot [rawfile::read $path] sp*]
    set values [rawfile::vector $plot $name]
    if {[llength $values] != 1} {
        error "rc_compare: $path holds [llength $values] points of $name, not 1"
    }
    return [lindex $values 0]
}

# reference loss, step and phase step of each netlist, and their differences
proc rc_compare::figures {reference attenuation} {
    set figures [dict create]
    foreach {netlist vector} {c s_2_1 rc s_4_3 merged s_6_5} {
        set on [dict get $reference $vector]
        set off [dict get $attenuation $vector]
        set loss($netlist) [expr {-[measure::db $on]}]
        set step($netlist) [expr {[measure::db $on] - [measure::db $off]}]
        set phase($netlist) [measure::wrap [expr {[measure::phase $off] - [measure::phase $on]}]]
        dict set figures ${netlist}_ref_loss_db $loss($netlist)
        dict set figures ${netlist}_step_db $step($netlist)
        dict set figures ${netlist}_phase_step_deg $phase($netlist)
    }
    set loss_delta [expr {$loss(rc) - $loss(c)}]
    set step_delta [expr {$step(rc) - $step(c)}]
    dict set figures ref_loss_delta_db $loss_delta
    dict set figures step_delta_db $step_delta
    dict set figures phase_step_delta_deg [measure::wrap [expr {$phase(rc) - $phase(c)}]]
    dict set figures coarse_db [expr {max(abs($loss_delta), abs($step_delta))}]
    return $figures
}

# The extractions default to those that make build writes.
proc rc_compare::run {root cell scale {capacitance_path ""} {resistance_path ""}} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "rc_compare: $name is not set"
        }
    }
    if {$capacitance_path eq ""} {
        set capacitance_path [file join $root build magic $cell.spice]
    }
    if {$resistance_path eq ""} {
        set resistance_path [file join $root build magic_rc $cell.spice]
    }
    set capacitance [rename [read_file $capacitance_path] $cell cell_c 1.0]
    set resistance [rename [read_file $resistance_path] $cell cell_rc $scale]
    if {[lindex $resistance 2] == 0} {
        error "rc_compare: the RC netlist of $cell holds no wiring resistor"
    }

    cd $::env(SIGNOFF_DIR)
    file delete -force reference.raw attenuation.raw
    smallsig::spiceinit [pwd]
    set channel [open rc_compare.sp w]
    puts $channel [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $cell $capacitance $resistance \
        $::env(SIGNOFF_VDD)]
    close $channel
    smallsig::simulate rc_compare.sp rc_compare.log rc_compare

    set reference [dict create]
    set attenuation [dict create]
    foreach vector {s_2_1 s_4_3 s_6_5} {
        dict set reference $vector [s21 reference.raw $vector]
        dict set attenuation $vector [s21 attenuation.raw $vector]
    }
    puts "wiring_resistors = [lindex $resistance 2]"
    puts "resistor_scale = $scale"
    dict for {name value} [figures $reference $attenuation] {
        puts "$name = [format %.4f $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: rc_compare.tcl CELL ?SCALE?"
        exit 2
    }
    set scale $rc_compare::scale
    if {[llength $argv] == 2} {
        set scale [lindex $argv 1]
        if {![string is double -strict $scale] || $scale <= 0} {
            puts stderr "rc_compare: scale must be a positive number, not '$scale'"
            exit 2
        }
    }
    if {[catch {rc_compare::run $root [lindex $argv 0] $scale} message]} {
        puts stderr $message
        exit 1
    }
}

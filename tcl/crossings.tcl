#!/usr/bin/env tclsh
# Netlists of the crossing runs: contact-scaled cells and a core with twice the line loss
#
#   tclsh tcl/crossings.tcl OUT_DIR

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cells.tcl]

namespace eval crossings {
    # The kit's rppd holds its contact resistance (rzspec, ohm m) fixed over the
    # resistor corners. The crossing corners scale it with contact_scale, as the
    # sheet resistance moves.
    variable contact 35e-6
}

proc crossings::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# every rppd instance of a netlist with its contact resistance scaled
proc crossings::scale_contacts {text} {
    variable contact
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S*(\s+\S+)+\s+rppd(\s|$)} $line]} {
            set line [regsub {\s+rppd(\s|$)} $line " rppd rzspec=\{$contact*contact_scale\}\\1"]
            incr count
        }
        lappend lines $line
    }
    return [list [join $lines \n] $count]
}

# every line and stub resistor of the core with its value doubled
proc crossings::double_line_loss {text} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^(r(?:line|stub)\S*\s+\S+\s+\S+\s+)([0-9.eE+-]+[a-zA-Z]*)\s*$} $line -> head value]} {
            set line "$head\{2*$value\}"
            incr count
        }
        lappend lines $line
    }
    return [list [join $lines \n] $count]
}

proc crossings::main {root out} {
    file mkdir [file join $out cells]
    foreach cell $::cells::names {
        set source [::cells::netlist $root $cell]
        lassign [scale_contacts [read_file $source]] text count
        if {$count == 0} {
            error "crossings: no rppd instance in $source"
        }
        write_file [file join $out cells $cell.spice] $text
        puts "$cell: $count rppd contacts scaled, from $source"
    }

    set core [file join $root spice cielo_step_core.spice]
    lassign [double_line_loss [read_file $core]] text count
    if {$count == 0} {
        error "crossings: no line or stub resistor in $core"
    }
    write_file [file join $out cielo_step_core_lossy.spice] $text
    puts "core: $count line and stub resistors doubled"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: crossings.tcl OUT_DIR"
        exit 2
    }
    if {[catch {crossings::main $root [file normalize [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}

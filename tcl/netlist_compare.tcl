#!/usr/bin/env tclsh
# Compares two netlists of the same schematic device by device.
#   tclsh tcl/netlist_compare.tcl OLD.spice NEW.spice
#
# Devices are matched by instance name and must agree in model, value and parameters.
# Their nodes are compared position by position through one net mapping, which must be
# one-to-one. Ports keep their names, and an internal net may change its name only where
# the old name was an xschem default (net1, net2 and so on). Exit code 0 when the two
# netlists are the same circuit, 1 when they differ, 2 on a usage or read error.

namespace eval compare {}

# nodes of an element by its first letter; a subcircuit call takes all but the last word
proc compare::node_count {name positional} {
    switch -- [string toupper [string index $name 0]] {
        R - C - L - V - I - D - E - F - G - H {return 2}
        M {return 4}
        X {return [expr {[llength $positional] - 1}]}
        default {error "compare: unknown element $name"}
    }
}

# subcircuits of a netlist: name -> {ports devices}, where devices is name -> {kind nodes rest}
proc compare::parse {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result [dict create]
    set current ""
    foreach line $lines {
        if {$line eq "" || [string match {\**} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {lappend ports $word}
            }
            dict set result $current [dict create ports $ports devices [dict create]]
            continue
        }
        if {$first eq ".ends"} {
            set current ""
            continue
        }
        if {[string match .* $first]} continue
        if {$current eq ""} {error "compare: device outside a .subckt: $line"}
        set name [lindex $words 0]
        set positional {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {lappend parameters $word} else {lappend positional $word}
        }
        set count [node_count $name $positional]
        if {[llength $positional] < $count} {error "compare: $name has too few nodes"}
        set nodes [lrange $positional 0 [expr {$count - 1}]]
        set rest [concat [lrange $positional $count end] [lsort $parameters]]
        set devices [dict get $result $current devices]
        if {[dict exists $devices $name]} {error "compare: $name appears twice in $current"}
        dict set devices $name [list $nodes $rest]
        dict set result $current devices $devices
    }
    if {$current ne ""} {error "compare: no .ends after $current"}
    return $result
}

proc compare::is_default {net} {
    return [regexp {^net[0-9]+$} $net]
}

# differences and net mapping of two parsed netlists: {problems renamed}
proc compare::run {old new} {
    set problems {}
    set renamed {}
    foreach cell [lsort [dict keys $old]] {
        if {![dict exists $new $cell]} {
            lappend problems "$cell: missing in the new netlist"
            continue
        }
        set ports [dict get $old $cell ports]
        if {$ports ne [dict get $new $cell ports]} {
            lappend problems "$cell: ports $ports against [dict get $new $cell ports]"
        }
        set forward [dict create]
        set backward [dict create]
        foreach port $ports {
            dict set forward $port $port
            dict set backward $port $port
        }
        set olddevices [dict get $old $cell devices]
        set newdevices [dict get $new $cell devices]
        foreach name [dict keys $newdevices] {
            if {![dict exists $olddevices $name]} {lappend problems "$cell: $name added"}
        }
        foreach name [dict keys $olddevices] {
            if {![dict exists $newdevices $name]} {
                lappend problems "$cell: $name missing"
                continue
            }
            lassign [dict get $olddevices $name] oldnodes oldrest
            lassign [dict get $newdevices $name] newnodes newrest
            if {$oldrest ne $newrest} {
                lappend problems "$cell: $name model or values {$oldrest} against {$newrest}"
            }
            if {[llength $oldnodes] != [llength $newnodes]} {
                lappend problems "$cell: $name has [llength $oldnodes] nodes against [llength $newnodes]"
                continue
            }
            foreach a $oldnodes b $newnodes {
                if {[dict exists $forward $a] && [dict get $forward $a] ne $b} {
                    lappend problems "$cell: $name has $b where $a maps to [dict get $forward $a]"
                    continue
                }
                if {[dict exists $backward $b] && [dict get $backward $b] ne $a} {
                    lappend problems "$cell: $name has $b, already the image of [dict get $backward $b], for $a"
                    continue
                }
                dict set forward $a $b
                dict set backward $b $a
            }
        }
        dict for {a b} $forward {
            if {$a eq $b} continue
            if {![is_default $a]} {
                lappend problems "$cell: net $a renamed $b"
            } else {
                lappend renamed "$cell: $a -> $b"
            }
        }
    }
    foreach cell [dict keys $new] {
        if {![dict exists $old $cell]} {lappend problems "$cell: added in the new netlist"}
    }
    return [list $problems $renamed]
}

# device lines without comments, sorted
proc compare::sorted_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        lappend lines $line
    }
    return [lsort $lines]
}

proc compare::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# report and verdict of two files
proc compare::files {oldpath newpath} {
    set oldtext [slurp $oldpath]
    set newtext [slurp $newpath]
    lassign [run [parse $oldtext] [parse $newtext]] problems renamed
    set report {}
    if {[sorted_lines $oldtext] eq [sorted_lines $newtext]} {
        lappend report "identical after sorting"
        return [list same $report]
    }
    foreach problem $problems {lappend report "differ: $problem"}
    foreach line $renamed {lappend report "mapped: $line"}
    if {[llength $problems]} {
        return [list differ $report]
    }
    lappend report "same circuit through the mapping above"
    return [list same $report]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/netlist_compare.tcl OLD.spice NEW.spice"
        exit 2
    }
    if {[catch {compare::files {*}$argv} result]} {
        puts stderr $result
        exit 2
    }
    lassign $result verdict report
    puts [join $report \n]
    exit [expr {$verdict ne "same"}]
}

#!/usr/bin/env tclsh
# Merges the fingers of each MOS in a Magic extraction back into one device.
#   tclsh tcl/merge_fingers.tcl build/magic/att16_pi.spice build/merged/att16_pi.spice
#
# Fingers with the same drain, gate, source, bulk, model and l become one device with
# ng the finger count, w and junction areas and perimeters summed. Fingers that share
# no diffusion with a neighbour are separate devices of the schematic (the trim unit
# switches), and stay separate lines, each a device of its own. A device is an RF switch, and gets rfmode=1,
# when its gate is fed through an rhigh resistor and by no drain or source. The
# drivers' gates are driven by the inverters before them or by the cell's pins.

namespace eval merge {}

proc merge::value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> number suffix]} {
        error "merge: not a number: $text"
    }
    if {![string is double -strict $number]} {error "merge: not a number: $text"}
    if {$suffix eq ""} {return $number}
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# lines of a SPICE file with continuations joined
proc merge::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc merge::parameters {words} {
    set result {}
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {error "merge: garbled parameter: $word"}
        dict set result [string tolower $key] $value
    }
    return $result
}

proc merge::is_mos {model} {return [regexp {^sg13_(lv|hv)_[np]mos$} $model]}

proc merge::run {text} {
    set lines [lines $text]
    if {![llength [lsearch -all -regexp $lines {^\.subckt\s}]]} {error "merge: no .subckt in the input"}
    if {![llength [lsearch -all -regexp $lines {^\.ends}]]} {error "merge: no .ends in the input"}

    # nets at an rhigh end, and nets that a drain or source drives
    set rhigh_nets {}
    set driven {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^[Xx]} $line] || [llength $words] < 5} continue
        if {[lindex $words 4] eq "rhigh"} {lappend rhigh_nets {*}[lrange $words 1 2]}
        if {[llength $words] >= 6 && [is_mos [lindex $words 5]]} {lappend driven [lindex $words 1] [lindex $words 3]}
    }

    # group the fingers
    set order {}
    set out {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^[Xx]} $line] || [llength $words] < 6 || ![is_mos [lindex $words 5]]} {
            lappend out [list line $line]
            continue
        }
        lassign $words name drain gate source bulk model
        set p [parameters [lrange $words 6 end]]
        foreach key {w l ad as pd ps} {
            if {![dict exists $p $key]} {error "merge: $name has no $key"}
        }
        foreach key {ng m} {
            if {[dict exists $p $key] && [dict get $p $key] != 1} {error "merge: $name is merged already ($key=[dict get $p $key])"}
        }
        set key [list $model $gate $bulk [dict get $p l] [lsort [list $drain $source]]]
        if {![dict exists $order $key]} {
            dict set order $key [dict create name $name drain $drain source $source fingers {}]
            lappend out [list device $key]
        }
        if {$drain ne [dict get $order $key drain]} {
            # the same finger seen the other way round
            set p [dict replace $p ad [dict get $p as] as [dict get $p ad] pd [dict get $p ps] ps [dict get $p pd]]
        }
        dict with order $key {lappend fingers $p}
    }

    set result {}
    foreach item $out {
        lassign $item kind payload
        if {$kind eq "line"} {lappend result $payload; continue}
        set device [dict get $order $payload]
        lassign $payload model gate bulk l
        set rf [expr {$gate in $rhigh_nets && $gate ni $driven}]
        lappend result {*}[devices $device $model $gate $bulk $l $rf]
    }
    return [join $result \n]
}

# the devices that a group of fingers makes, one line each
proc merge::devices {device model gate bulk l rf} {
    set fingers [dict get $device fingers]
    set count [llength $fingers]
    set densest 0
    foreach p $fingers {
        set w [value [dict get $p w]]
        set densest [expr {max($densest, [value [dict get $p ad]] / $w, [value [dict get $p as]] / $w)}]
    }

    # an end strip has no neighbour to share with and carries the densest area per width
    set ends 0
    foreach p $fingers {
        set w [value [dict get $p w]]
        foreach key {ad as} {
            if {[value [dict get $p $key]] / $w > 0.75 * $densest} {incr ends}
        }
    }
    set copies [expr {max(1, $ends / 2)}]
    if {$count % $copies} {set copies 1}
    set ng [expr {$count / $copies}]

    set lines {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set sum {w 0 ad 0 as 0 pd 0 ps 0}
        foreach p [lrange $fingers [expr {$copy * $ng}] [expr {($copy + 1) * $ng - 1}]] {
            foreach key {w ad as pd ps} {dict set sum $key [expr {[dict get $sum $key] + [value [dict get $p $key]]}]}
        }
        set name [dict get $device name]
        if {$copies > 1} {append name _[expr {$copy + 1}]}
        set words [list $name [dict get $device drain] $gate [dict get $device source] $bulk $model]
        lappend words [format w=%gu [expr {[dict get $sum w] * 1e6}]] l=$l ng=$ng
        foreach key {ad as} {lappend words [format $key=%gp [expr {[dict get $sum $key] * 1e12}]]}
        foreach key {pd ps} {lappend words [format $key=%gu [expr {[dict get $sum $key] * 1e6}]]}
        lappend words pre_layout=0
        if {$rf} {lappend words rfmode=1}
        lappend lines [join $words " "]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    lassign $argv input output
    if {[catch {
        set file [open $input]
        set text [read $file]
        close $file
        set merged [merge::run $text]
    } message]} {
        puts stderr $message
        exit 1
    }
    set file [open $output w]
    puts $file "* fingers merged by tcl/merge_fingers.tcl from $input (generated)"
    puts $file $merged
    close $file
}

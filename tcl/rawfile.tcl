# ngspice raw-file reader (binary and ASCII)

namespace eval rawfile {
    namespace export read vector plot bench_file
}

# whole file, every plot
proc rawfile::read {path} {
    if {![file readable $path]} {
        error "rawfile: cannot read '$path'"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel
    if {[string length $bytes] == 0} {
        error "rawfile: '$path' is empty"
    }

    # text view for the headers and a separate byte view for binary data,
    # so that neither converts the other on every plot
    set text [encoding convertfrom iso8859-1 $bytes]

    set plots {}
    set position 0
    while {$position < [string length $text]} {
        # skip blank lines between plots
        while {$position < [string length $text]
               && [string is space [string index $text $position]]} {
            incr position
        }
        if {$position >= [string length $text]} break
        set parsed [ParsePlot $text $bytes $position $path]
        lappend plots [lindex $parsed 0]
        set position [lindex $parsed 1]
    }
    if {[llength $plots] == 0} {
        error "rawfile: no plot in '$path'"
    }
    return $plots
}

# one plot from position, returns {plot next_position}
proc rawfile::ParsePlot {text bytes position path} {
    set header [dict create title "" plotname "" flags "" names {} points -1]
    set variables -1
    set names {}
    set format ""
    set length [string length $text]

    while {1} {
        set end [string first "\n" $text $position]
        if {$end < 0} {
            error "rawfile: '$path' ends inside a header"
        }
        set line [string trimright [string range $text $position [expr {$end - 1}]] "\r"]
        set position [expr {$end + 1}]

        if {[regexp {^Title:\s*(.*)$} $line -> value]} {
            dict set header title $value
        } elseif {[regexp {^Plotname:\s*(.*)$} $line -> value]} {
            dict set header plotname $value
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> value]} {
            dict set header flags [string trim $value]
        } elseif {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> value]} {
            set variables $value
        } elseif {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> value]} {
            dict set header points $value
        } elseif {[regexp {^Variables:} $line]} {
            if {$variables < 1} {
                error "rawfile: '$path' lists variables before their count"
            }
            for {set index 0} {$index < $variables} {incr index} {
                set end [string first "\n" $text $position]
                if {$end < 0} {
                    error "rawfile: '$path' ends inside the variable list"
                }
                set entry [string trim [string range $text $position [expr {$end - 1}]]]
                set position [expr {$end + 1}]
                if {[llength $entry] < 3 || [lindex $entry 0] != $index} {
                    error "rawfile: '$path' has a bad variable line '$entry'"
                }
                lappend names [string tolower [lindex $entry 1]]
            }
        } elseif {[regexp {^Binary:\s*$} $line]} {
            set format binary
            break
        } elseif {[regexp {^Values:\s*$} $line]} {
            set format ascii
            break
        } elseif {[regexp {^(Date|Command|Option|Dimensions):} $line] || $line eq ""} {
            continue
        } else {
            error "rawfile: '$path' has an unknown header line '$line'"
        }
    }

    set points [dict get $header points]
    if {$variables < 1 || $points < 0 || [llength $names] != $variables} {
        error "rawfile: '$path' has an incomplete header"
    }
    set complex [expr {[lsearch -exact [dict get $header flags] complex] >= 0}]
    dict set header names $names

    set columns {}
    for {set index 0} {$index < $variables} {incr index} {
        lappend columns {}
    }

    if {$format eq "binary"} {
        set width [expr {$complex ? 16 : 8}]
        set size [expr {$points * $variables * $width}]
        if {$position + $size > $length} {
            error "rawfile: '$path' is truncated ([expr {$length - $position}] of $size data bytes)"
        }
        set count [expr {$points * $variables * ($complex ? 2 : 1)}]
        binary scan $bytes @${position}q$count values
        set position [expr {$position + $size}]
        set stride [expr {$complex ? 2 * $variables : $variables}]
        for {set index 0} {$index < $variables} {incr index} {
            set column {}
            if {$complex} {
                for {set point 0} {$point < $points} {incr point} {
                    set offset [expr {$point * $stride + 2 * $index}]
                    lappend column [lrange $values $offset [expr {$offset + 1}]]
                }
            } else {
                for {set point 0} {$point < $points} {incr point} {
                    lappend column [lindex $values [expr {$point * $stride + $index}]]
                }
            }
            lset columns $index $column
        }
    } else {
        for {set point 0} {$point < $points} {incr point} {
            for {set index 0} {$index < $variables} {incr index} {
                set fields ""
                while {$fields eq ""} {
                    set end [string first "\n" $text $position]
                    if {$end < 0} {
                        error "rawfile: '$path' is truncated at point $point"
                    }
                    set fields [string trim [string range $text $position [expr {$end - 1}]]]
                    set position [expr {$end + 1}]
                }
                if {$index == 0} {
                    if {[llength $fields] != 2 || [lindex $fields 0] != $point} {
                        error "rawfile: '$path' has a bad value line '$fields' at point $point"
                    }
                    set field [lindex $fields 1]
                } else {
                    set field $fields
                }
                set value [ParseValue $field $complex $path]
                lset columns $index [linsert [lindex $columns $index] end $value]
            }
        }
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    dict set header data $data
    return [list $header $position]
}

proc rawfile::ParseValue {text complex path} {
    if {$complex} {
        set parts [split $text ,]
        if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]]
            || ![string is double -strict [lindex $parts 1]]} {
            error "rawfile: '$path' has a bad complex value '$text'"
        }
        return [list [expr {double([lindex $parts 0])}] [expr {double([lindex $parts 1])}]]
    }
    if {![string is double -strict $text]} {
        error "rawfile: '$path' has a bad value '$text'"
    }
    return [expr {double($text)}]
}

# one plot by its plot name (or the only one)
proc rawfile::plot {plots {pattern *}} {
    set found {}
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            lappend found $plot
        }
    }
    if {[llength $found] != 1} {
        error "rawfile: [llength $found] plots match '$pattern'"
    }
    return [lindex $found 0]
}

proc rawfile::vector {plot name} {
    set key [string tolower $name]
    if {![dict exists $plot data $key]} {
        error "rawfile: no vector '$name' in plot '[dict get $plot plotname]'"
    }
    return [dict get $plot data $key]
}

# raw file of a bench's post script: the path given, else NAME in the run folder
proc rawfile::bench_file {name arguments} {
    if {[llength $arguments] > 0} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}


# Readers of the flow's reports: OpenSTA paths, `name = integer` summaries and KLayout's DRC database

namespace eval flow_report {}

proc flow_report::read_file {path} {
    if {![file exists $path]} {
        error "report $path is missing"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# One dict per path of a full report_checks report: type (max or min), group,
# startpoint, endpoint, the clocks that launch and capture, and the slack.
# A path without a readable slack, or whose sign disagrees with MET or
# VIOLATED, is an error.
proc flow_report::paths {text} {
    if {[regexp -line {^No paths found} $text]} {
        error "the timing report found no paths"
    }
    set starts [regexp -all -indices -line -inline {^Startpoint: } $text]
    if {![llength $starts]} {
        error "no path in the timing report"
    }
    lappend starts [list [string length $text] 0]
    set found {}
    for {set index 0} {$index < [llength $starts] - 1} {incr index} {
        set first [lindex $starts $index 0]
        set last [expr {[lindex $starts [expr {$index + 1}] 0] - 1}]
        set block [string range $text $first $last]

        foreach {key pattern} {
            startpoint {^Startpoint: (.+)$}
            endpoint {^Endpoint: (.+)$}
            group {^Path Group: (\S+)\s*$}
            type {^Path Type: (min|max)\s*$}
        } {
            if {![regexp -line $pattern $block -> value]} {
                error "path [expr {$index + 1}] of the timing report has no [string map {group {path group} type {path type}} $key]"
            }
            dict set path $key [string trim $value]
        }

        set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $block]
        if {[llength $slacks] != 3} {
            error "path [expr {$index + 1}] of the timing report has [expr {[llength $slacks] / 3}] slack lines"
        }
        lassign $slacks - slack verdict
        if {![string is double -strict $slack]} {
            error "path [expr {$index + 1}] of the timing report has an unreadable slack '$slack'"
        }
        if {($verdict eq "VIOLATED") != ($slack < 0)} {
            error "path [expr {$index + 1}] of the timing report says $verdict with a slack of $slack"
        }
        dict set path slack $slack
        dict set path launch [clock_of [dict get $path startpoint]]
        dict set path capture [clock_of [dict get $path endpoint]]
        lappend found $path
    }
    return $found
}

# Clock named in a startpoint or endpoint description, without the mark of
# an inverted clock; empty for an unclocked one.
proc flow_report::clock_of {description} {
    if {[regexp {(?:clocked by|clock) ([^\s()']+)'?\)\s*$} $description -> clock]} {
        return $clock
    }
    return ""
}

# Worst (least) slack of the paths of one type: max for setup and recovery,
# min for hold and removal.
proc flow_report::worst_slack {paths type} {
    if {$type ni {max min}} {
        error "path type must be max or min, not $type"
    }
    set worst ""
    foreach path $paths {
        if {[dict get $path type] ne $type} continue
        set slack [dict get $path slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "the timing report has no $type paths"
    }
    return $worst
}

# Paths of one type from a register on one clock to a register on another.
proc flow_report::crossing {paths type launch capture} {
    set found {}
    foreach path $paths {
        if {[dict get $path type] eq $type && [dict get $path launch] eq $launch
                && [dict get $path capture] eq $capture
                && [string match "*flip-flop*" [dict get $path startpoint]]
                && [string match "*flip-flop*" [dict get $path endpoint]]} {
            lappend found $path
        }
    }
    return $found
}

# Values of `name = integer` lines. Each name must be there exactly once.
proc flow_report::figures {text names} {
    set found {}
    foreach name $names {
        set lines [regexp -all -inline -line "^[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $lines] != 2} {
            error "report has [expr {[llength $lines] / 2}] lines for $name, not one"
        }
        set value [lindex $lines 1]
        if {![string is integer -strict $value] || $value < 0} {
            error "report gives $name as '$value'"
        }
        dict set found $name $value
    }
    return $found
}

# Number of markers in a KLayout report database.
proc flow_report::drc_items {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "DRC database is not a whole KLayout report"
    }
    if {[regexp {<items\s*/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "DRC database has no items section"
    }
    return [regexp -all {<item>} $items]
}

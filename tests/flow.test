source [file join [file dirname [info script]] support.tcl]
source [file join $::root flow report.tcl]

set timing_case [file join $::cases flow_timing.rpt]
set drc_case [file join $::cases flow_drc.lyrdb]

proc path {type slack} {
    dict create type $type slack $slack launch CLK capture CLK \
        startpoint "a (rising edge-triggered flip-flop clocked by CLK)" \
        endpoint "b (rising edge-triggered flip-flop clocked by CLK)"
}

# a copy of the timing case with one edit
proc edited_case {name pattern replacement} {
    set text [flow_report::read_file $::timing_case]
    if {![regsub -line $pattern $text $replacement text]} {
        error "pattern $pattern not in the case"
    }
    set path [file join [scratch flow_$name] flow_timing.rpt]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# known report

test known-setup {the worst setup slack is the violated shift register to latch path, negative} -body {
    flow_report::worst_slack [flow_report::paths [flow_report::read_file $timing_case]] max
} -result -0.2516

test known-hold {the worst hold slack comes from the min paths only} -body {
    flow_report::worst_slack [flow_report::paths [flow_report::read_file $timing_case]] min
} -result 0.8201

test known-paths {every path is read with its type, group and clocks} -body {
    set paths [flow_report::paths [flow_report::read_file $timing_case]]
    lmap path $paths {
        list [dict get $path type] [dict get $path group] [dict get $path launch] [dict get $path capture] [dict get $path slack]
    }
} -result {{max CLK CLK CLK 19.2871} {min asynchronous CLK CLK 0.8576} {max LEN CLK LEN -0.2516} {min CLK CLK CLK 0.8201}}

test known-crossing {the shift register to latch path is found, and only that one} -body {
    set paths [flow_report::paths [flow_report::read_file $timing_case]]
    list [llength [flow_report::crossing $paths max CLK LEN]] [llength [flow_report::crossing $paths min CLK LEN]] \
        [dict get [lindex [flow_report::crossing $paths max CLK LEN] 0] slack]
} -result {1 0 -0.2516}

test known-figures {summary lines are read by name} -body {
    flow_report::figures [flow_report::read_file $timing_case] {check_setup_warnings max_fanout_violations}
} -result {check_setup_warnings 0 max_fanout_violations 1}

test known-drc {two markers in the DRC database} -body {
    flow_report::drc_items [flow_report::read_file $drc_case]
} -result 2

test clean-drc {an empty items section counts zero} -body {
    flow_report::drc_items "<report-database>\n <items>\n </items>\n</report-database>\n"
} -result 0

# worst-of picks

test worst-first {the worst setup slack is found when it comes first} -body {
    flow_report::worst_slack [list [path max -0.3] [path max 1.2] [path min -0.9]] max
} -result -0.3

test worst-last {the worst setup slack is found when it comes last} -body {
    flow_report::worst_slack [list [path min -0.9] [path max 1.2] [path max -0.3]] max
} -result -0.3

test worst-hold-orders {the worst hold slack is found in both orders} -body {
    list [flow_report::worst_slack [list [path min 0.05] [path min 0.4] [path max -2]] min] \
        [flow_report::worst_slack [list [path max -2] [path min 0.4] [path min 0.05]] min]
} -result {0.05 0.05}

# missing and garbled reports

test missing-report {a missing report is an error, never zero} -body {
    flow_report::read_file [file join $::cases no_such_flow.rpt]
} -returnCodes error -match glob -result {report * is missing}

test no-paths {a report without paths is an error} -body {
    flow_report::paths "check_setup_warnings = 0\nNo paths found.\n"
} -returnCodes error -result {the timing report found no paths}

test no-hold-paths {a report with setup paths alone has no hold slack} -body {
    flow_report::worst_slack [list [path max 1.0]] min
} -returnCodes error -result {the timing report has no min paths}

test truncated-report {a report cut inside its last path is an error} -body {
    set path [truncated_copy $timing_case [file join [scratch flow_truncated] flow_timing.rpt] 0.9]
    flow_report::paths [flow_report::read_file $path]
} -returnCodes error -result {path 4 of the timing report has 0 slack lines}

test swapped-verdict {a negative slack marked MET is an error} -body {
    flow_report::paths [flow_report::read_file [edited_case verdict {^(\s*-0\.2516\s+slack) \(VIOLATED\)} {\1 (MET)}]]
} -returnCodes error -result {path 3 of the timing report says MET with a slack of -0.2516}

test garbled-slack {an unreadable slack is an error} -body {
    flow_report::paths [flow_report::read_file [edited_case slack {^(\s*)0\.8201(\s+slack)} {\1O.82O1\2}]]
} -returnCodes error -result {path 4 of the timing report has an unreadable slack 'O.82O1'}

test garbled-type {a path without a path type is an error} -body {
    flow_report::paths [flow_report::read_file [edited_case type {^Path Type: min$} {Path Type: minimum}]]
} -returnCodes error -result {path 2 of the timing report has no path type}

test missing-figure {a summary without a named line is an error} -body {
    flow_report::figures "route_drc_markers = 0\n" {route_drc_markers antenna_nets}
} -returnCodes error -result {report has 0 lines for antenna_nets, not one}

test garbled-figure {a summary value that is not a count is an error} -body {
    flow_report::figures "antenna_nets = none\n" {antenna_nets}
} -returnCodes error -result {report gives antenna_nets as 'none'}

test truncated-drc {a DRC database cut short is an error} -body {
    set path [truncated_copy $drc_case [file join [scratch flow_drc] flow_drc.lyrdb] 0.7]
    flow_report::drc_items [flow_report::read_file $path]
} -returnCodes error -result {DRC database is not a whole KLayout report}

cleanupTests

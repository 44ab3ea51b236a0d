#!/usr/bin/env tclsh
# Summary of the mismatch run (make mismatch): doc/mismatch.rst and a table for the datasheet plot

namespace eval mismatch {
    # figures of each sample's log, and the row of values.csv that repeats one of them
    variable figures {rms_err_untrim_db rms_err_db trim_gain_db trim_code16 trim_code8}
    variable row rms_amplitude_error_mismatch
    variable generator tcl/mismatch.tcl
}

proc mismatch::read_text {path} {
    if {![file readable $path]} {
        error "mismatch: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# corners and sample count from the signoff command of the run
proc mismatch::plan {command} {
    if {![regexp {\-\-corner[ =](\S+)} $command -> corners]} {
        error "mismatch: the run's command names no corners ($command)"
    }
    if {![regexp {\-\-samples[ =](\d+)} $command -> samples] || $samples < 2} {
        error "mismatch: the run's command asks for no mismatch samples ($command)"
    }
    return [list [split $corners ,] $samples]
}

proc mismatch::number {text} {
    return [expr {[string is double -strict $text] && $text == $text}]
}

# the figures of one sample's log; every one must be there once, as a number
proc mismatch::sample_log {path} {
    variable figures
    set result [dict create]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value] || ![number $value]} {
            error "mismatch: $path has a line that is not 'name = number': '$line'"
        }
        if {$name in $figures} {
            if {[dict exists $result $name]} {
                error "mismatch: $path gives $name twice"
            }
            dict set result $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "mismatch: $path gives no $name"
        }
    }
    foreach name {trim_code16 trim_code8} {
        set code [dict get $result $name]
        if {$code != round($code) || $code < 0 || $code > 7} {
            error "mismatch: $path gives $name = $code, not a code 0 to 7"
        }
        dict set result $name [expr {int(round($code))}]
    }
    return $result
}

# the signoff row per sample from spec/values.csv, as {corner sample} -> value
proc mismatch::row_values {path} {
    variable row
    set result [dict create]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "mismatch: $path does not start with signoff's header line"
    }
    foreach line [lrange $lines 1 end] {
        if {![string match "$row,*" $line]} continue
        if {![regexp "^$row,(\[a-z_0-9\]+) sample (\\d+),(\[^,\]*),dB," $line -> corner sample value]
                || ![number $value]} {
            error "mismatch: $path has a $row line that cannot be read: '$line'"
        }
        dict set result [list $corner $sample] $value
    }
    return $result
}

# every sample of every corner, each a dict of its figures
proc mismatch::collect {folder} {
    lassign [plan [string trim [read_text [file join $folder command]]]] corners samples
    set rows [row_values [file join $folder spec values.csv]]
    set result [dict create]
    foreach corner $corners {
        for {set sample 1} {$sample <= $samples} {incr sample} {
            set log [file join $folder spec smallsig ${corner}_sample_$sample command.log]
            set values [sample_log $log]
            if {![dict exists $rows [list $corner $sample]]} {
                error "mismatch: values.csv has no [set mismatch::row] figure for $corner sample $sample"
            }
            # values.csv rounds to four digits or so, the log to four decimals
            set judged [dict get $rows [list $corner $sample]]
            if {abs($judged - [dict get $values rms_err_db]) > 1e-3} {
                error "mismatch: $corner sample $sample reads $judged dB in values.csv and\
                       [dict get $values rms_err_db] dB in its log"
            }
            dict set result $corner $sample $values
        }
    }
    return [list $corners $samples $result]
}

proc mismatch::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# sample standard deviation
proc mismatch::sigma {values} {
    set centre [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $centre) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc mismatch::code_text {code} {
    return [format %d%d%d [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

# per corner: statistics and code counts
proc mismatch::statistics {corners samples data} {
    set result [dict create]
    foreach corner $corners {
        foreach name {rms_err_untrim_db rms_err_db trim_gain_db} {
            set values {}
            dict for {sample figures} [dict get $data $corner] {
                lappend values [dict get $figures $name]
            }
            dict set result $corner $name [dict create worst [tcl::mathfunc::max {*}$values] \
                best [tcl::mathfunc::min {*}$values] mean [mean $values] sigma [sigma $values]]
        }
        foreach name {trim_code16 trim_code8} {
            set counts [dict create]
            dict for {sample figures} [dict get $data $corner] {
                dict incr counts [code_text [dict get $figures $name]]
            }
            dict set result $corner $name [lsort -stride 2 -index 0 $counts]
        }
    }
    return $result
}

# cells that the run simulated as extractions and as schematics, from its netlists folder
proc mismatch::netlists {folder} {
    set extracted {}
    set schematics {}
    foreach path [lsort [glob -nocomplain -directory [file join $folder netlists] *.spice]] {
        set name [file tail $path]
        if {[regexp {^(.+)\.schematic\.spice$} $name -> cell]} {
            lappend schematics $cell
        } else {
            lappend extracted [file rootname $name]
        }
    }
    if {[llength $extracted] + [llength $schematics] == 0} {
        error "mismatch: [file join $folder netlists] holds no netlist"
    }
    return [list $extracted $schematics]
}

proc mismatch::record {folder} {
    set commit [string trim [read_text [file join $folder mismatch.commit]]]
    set date [string trim [read_text [file join $folder mismatch.date]]]
    set command [string trim [read_text [file join $folder command]]]
    if {[string match "*+changes*" $commit]} {
        set commit "[lindex $commit 0] with uncommitted changes"
    }
    return [list [lindex $commit 0] $commit $date $command]
}

# reStructuredText grid of rows, the first row the header
proc mismatch::table {rows} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach cell $row {
            set width [string length $cell]
            if {[llength $widths] <= $column} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set rule ""
    foreach width $widths {
        append rule [string repeat = $width] "  "
    }
    set rule [string trimright $rule]
    set lines [list $rule]
    set first 1
    foreach row $rows {
        set line ""
        foreach cell $row width $widths {
            append line [format "%-*s  " $width $cell]
        }
        lappend lines [string trimright $line]
        if {$first} {
            lappend lines $rule
            set first 0
        }
    }
    lappend lines $rule
    return $lines
}

proc mismatch::dB {value} {
    return [format %.3f $value]
}

proc mismatch::document {folder corners samples statistics} {
    variable generator
    lassign [record $folder] - commit date command
    lassign [netlists $folder] extracted schematics
    if {[llength $extracted]} {
        set cells "The cells [join $extracted {, }] are their extracted layouts with the fingers merged,\
                   the others ([join $schematics {, }]) are schematics."
    } else {
        set cells "Every cell is a schematic."
    }
    set text [list \
        ".. Generated by $generator from the run folder of make mismatch. Do not edit, run make mismatch." \
        "" \
        "Mismatch run of the small-signal bench" \
        "======================================" \
        "" \
        "The whole circuit was simulated on $samples fixed-seed mismatch samples at each of the corners\
         [join $corners {, }] by the small-signal bench through signoff. $cells Each\
         sample is trimmed as in production, with the codes found at 27 C and 1.2 V on that sample\
         and held at the corner. The RMS amplitude error is taken over the 64 states and the band\
         (7.6 to 9.1 GHz), untrimmed at code 100/100 and after trim. The trim gain is the untrimmed\
         error minus the trimmed one, so a negative gain means the trim made that sample worse." \
        "" \
        "The run was made at commit $commit on $date by::" \
        "" \
        "    $command" \
        "" \
        "RMS amplitude error" \
        "-------------------" \
        ""]
    set rows [list [list corner "untrimmed worst" mean sigma "trimmed worst" mean sigma \
                        "trim gain mean" "worst"]]
    foreach corner $corners {
        set untrimmed [dict get $statistics $corner rms_err_untrim_db]
        set trimmed [dict get $statistics $corner rms_err_db]
        set gain [dict get $statistics $corner trim_gain_db]
        lappend rows [list $corner \
            [dB [dict get $untrimmed worst]] [dB [dict get $untrimmed mean]] [dB [dict get $untrimmed sigma]] \
            [dB [dict get $trimmed worst]] [dB [dict get $trimmed mean]] [dB [dict get $trimmed sigma]] \
            [dB [dict get $gain mean]] [dB [dict get $gain best]]]
    }
    lappend text {*}[table $rows]
    lappend text "" "Figures in dB, sigma taken over the samples with n - 1. The worst trim gain is the\
                     smallest." ""

    lappend text "Trim codes chosen" "-----------------" "" \
        "Number of samples at each corner that the trim search set to each code." ""
    foreach {name label} {trim_code16 "16 dB cell" trim_code8 "8 dB cell"} {
        set codes {}
        foreach corner $corners {
            dict for {code count} [dict get $statistics $corner $name] {
                if {$code ni $codes} {
                    lappend codes $code
                }
            }
        }
        set codes [lsort $codes]
        set rows [list [list "$label code" {*}$corners]]
        foreach code $codes {
            set row [list $code]
            foreach corner $corners {
                set counts [dict get $statistics $corner $name]
                lappend row [expr {[dict exists $counts $code] ? [dict get $counts $code] : 0}]
            }
            lappend rows $row
        }
        lappend text {*}[table $rows] ""
    }
    return [join $text \n]
}

# one line per sample, for the datasheet plot
proc mismatch::summary {corners data} {
    set lines [list "corner,sample,rms_untrimmed_db,rms_trimmed_db,trim_gain_db,code16,code8"]
    foreach corner $corners {
        dict for {sample figures} [dict get $data $corner] {
            lappend lines [join [list $corner $sample [dict get $figures rms_err_untrim_db] \
                [dict get $figures rms_err_db] [dict get $figures trim_gain_db] \
                [code_text [dict get $figures trim_code16]] [code_text [dict get $figures trim_code8]]] ,]
        }
    }
    return [join $lines \n]
}

# both outputs are built in full before either is written, so a failure leaves neither
proc mismatch::main {folder document summary} {
    lassign [collect $folder] corners samples data
    set statistics [statistics $corners $samples $data]
    set text [document $folder $corners $samples $statistics]
    set table [summary $corners $data]
    foreach {path content} [list $document $text $summary $table] {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel $content
        close $channel
    }
    return $statistics
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: mismatch.tcl RUN_FOLDER DOC.rst SUMMARY.csv"
        exit 2
    }
    if {[catch {mismatch::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}

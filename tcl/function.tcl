#!/usr/bin/env tclsh
# Function bench: decodes each single-bit frame from the S21 amplitude around its LEN fall

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here measure.tcl]

namespace eval function {
    variable frequency 8.4e9
    # attenuation of frames 1, 2, 4, 8, 16 and 32 in dB
    variable weights {0.5 1 2 4 8 16}

    # measurement windows in seconds: the reference after reset, and around each LEN fall
    variable reference_window {30.75e-9 32.25e-9}
    variable before_window {-3.25e-9 -1.75e-9}
    variable after_window {25.75e-9 27.25e-9}
}

# the points that cover [t0, t1]
proc function::slice {times values t0 t1} {
    set first [expr {max(0, [lsearch -bisect -real $times $t0])}]
    set last [expr {min([llength $times] - 1, [lsearch -bisect -real $times $t1] + 1)}]
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# S21 amplitude in dB (up to a constant) over one window, with the tone checked on throughout
proc function::level_db {times output gate t0 t1} {
    variable frequency
    lassign [slice $times $gate $t0 $t1] window_times window_gate
    foreach t $window_times g $window_gate {
        if {$t >= $t0 && $t <= $t1 && $g < 0.999} {
            error "the tone is off at [format %.3f [expr {$t * 1e9}]] ns, inside the window\
                   [format %.2f [expr {$t0 * 1e9}]] to [format %.2f [expr {$t1 * 1e9}]] ns"
        }
    }
    lassign [slice $times $output $t0 $t1] window_times window_output
    set amplitude [lindex [envelope::iq $window_times $window_output $frequency $t0 $t1] 0]
    if {!($amplitude > 0.0)} {
        error "no tone at RFOUT from [format %.2f [expr {$t0 * 1e9}]] ns"
    }
    return [expr {20.0 * log10($amplitude)}]
}

# does value lie nearer to another candidate than to its own?
proc function::misread {value own candidates} {
    set distance [expr {abs($value - $own)}]
    foreach candidate $candidates {
        if {$candidate != $own && abs($value - $candidate) < $distance} {
            return 1
        }
    }
    return 0
}

# Count the frames read wrong. Levels are S21 in dB: the reference state, then for each
# frame the level just before its LEN fall and well after it. A frame counts once if its
# new state decodes to another weight or to 0, and once more if the level before the fall
# lies nearer to the new state than to the one before it.
proc function::bits_wrong {reference before after} {
    variable weights
    if {[llength $before] != [llength $weights] || [llength $after] != [llength $weights]} {
        error "expected [llength $weights] frames, got [llength $before] and [llength $after]"
    }
    set candidates [linsert $weights 0 0.0]
    set wrong 0
    set previous $reference
    foreach weight $weights level_before $before level_after $after {
        incr wrong [misread [expr {$reference - $level_after}] $weight $candidates]
        if {abs($level_before - $level_after) < abs($level_before - $previous)} {
            incr wrong
        }
        set previous $level_after
    }
    return $wrong
}

# levels of the reference and of each frame from the bench's raw file
proc function::measure {path} {
    variable weights
    variable reference_window
    variable before_window
    variable after_window

    lassign [measure::len_run $path [llength $weights]] times output gate edges

    set reference [level_db $times $output $gate {*}$reference_window]
    set before {}
    set after {}
    foreach edge $edges {
        lappend before [level_db $times $output $gate \
                            [expr {$edge + [lindex $before_window 0]}] [expr {$edge + [lindex $before_window 1]}]]
        lappend after [level_db $times $output $gate \
                           [expr {$edge + [lindex $after_window 0]}] [expr {$edge + [lindex $after_window 1]}]]
    }
    return [dict create reference $reference before $before after $after edges $edges]
}

proc function::main {arguments} {
    variable weights
    set path [rawfile::bench_file function.raw $arguments]

    set levels [measure $path]
    set reference [dict get $levels reference]
    foreach weight $weights level_before [dict get $levels before] level_after [dict get $levels after] {
        set frame [expr {int(round(2 * $weight))}]
        puts [format "frame%d_before_db = %.4f" $frame [expr {$reference - $level_before}]]
        puts [format "frame%d_after_db = %.4f" $frame [expr {$reference - $level_after}]]
    }
    puts "bits_wrong = [bits_wrong $reference [dict get $levels before] [dict get $levels after]]"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    function::main $argv
}

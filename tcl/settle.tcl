#!/usr/bin/env tclsh
# Settle bench: time for S21 to come within 0.1 dB of its final value after each LEN fall

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here measure.tcl]

namespace eval settle {
    variable frequency 8.4e9
    variable periods 4
    variable tolerance_db 0.1

    # spans relative to the LEN fall, in seconds: tone, final value, state before the fall
    variable tone_span {-9.5e-9 45.25e-9}
    variable final_span {40e-9 45e-9}
    variable before_span {-8e-9 -1e-9}

    # A fall that moves S21 by less than this was not a 0 to 63 step.
    variable least_step_db 15.0
}

# mean amplitude of the windows lying wholly inside [t0, t1]
proc settle::mean {track half t0 t1} {
    set sum 0.0
    set count 0
    foreach entry $track {
        lassign $entry t amplitude
        if {$t - $half >= $t0 - 1e-15 && $t + $half <= $t1 + 1e-15} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    if {$count == 0} {
        error "no whole window between [format %.2f [expr {$t0 * 1e9}]] and [format %.2f [expr {$t1 * 1e9}]] ns"
    }
    return [expr {$sum / $count}]
}

# Settling time in seconds from a track of {t_centre amplitude} windows of half-length half:
# the last centre after the edge at which the amplitude is more than the tolerance from the
# final value, or 0 if there is none.
proc settle::settling_time {track half edge} {
    variable final_span
    variable tolerance_db
    set final [mean $track $half [expr {$edge + [lindex $final_span 0]}] [expr {$edge + [lindex $final_span 1]}]]
    if {!($final > 0.0)} {
        error "no tone at RFOUT after the edge at [format %.2f [expr {$edge * 1e9}]] ns"
    }
    set last 0.0
    foreach entry $track {
        lassign $entry t amplitude
        if {$t <= $edge} continue
        if {!($amplitude > 0.0) || abs(20.0 * log10($amplitude / $final)) > $tolerance_db} {
            set last [expr {$t - $edge}]
        }
    }
    return $last
}

# change of S21 across the edge, in dB
proc settle::step_db {track half edge} {
    variable before_span
    variable final_span
    set before [mean $track $half [expr {$edge + [lindex $before_span 0]}] [expr {$edge + [lindex $before_span 1]}]]
    set final [mean $track $half [expr {$edge + [lindex $final_span 0]}] [expr {$edge + [lindex $final_span 1]}]]
    return [expr {20.0 * log10($before / $final)}]
}

# {settling time, step} of each LEN fall in the bench's raw file
proc settle::measure {path} {
    variable frequency
    variable periods
    variable tone_span
    variable least_step_db

    lassign [measure::len_run $path 2] times output gate edges

    set half [expr {$periods / $frequency / 2.0}]
    set result {}
    foreach edge $edges {
        set t0 [expr {$edge + [lindex $tone_span 0]}]
        set t1 [expr {$edge + [lindex $tone_span 1]}]
        foreach t $times g $gate {
            if {$t >= $t0 && $t <= $t1 && $g < 0.999} {
                error "the tone is off at [format %.3f [expr {$t * 1e9}]] ns,\
                       inside the span of the edge at [format %.2f [expr {$edge * 1e9}]] ns"
            }
        }
        set first [expr {max(0, [lsearch -bisect -real $times $t0])}]
        set last [expr {min([llength $times] - 1, [lsearch -bisect -real $times $t1] + 1)}]
        set track [envelope::track [lrange $times $first $last] [lrange $output $first $last] \
                       $frequency $t0 $t1 $periods]

        set step [step_db $track $half $edge]
        if {abs($step) < $least_step_db} {
            error "the LEN fall at [format %.2f [expr {$edge * 1e9}]] ns moved S21 by only [format %.2f $step] dB"
        }
        lappend result [list [settling_time $track $half $edge] $step]
    }
    return $result
}

proc settle::main {arguments} {
    set path [rawfile::bench_file settle.raw $arguments]

    set times {}
    foreach edge [measure $path] name {up down} {
        lassign $edge time step
        puts [format "step_%s_db = %.3f" $name $step]
        puts [format "t_settle_%s_ns = %.3f" $name [expr {$time * 1e9}]]
        lappend times $time
    }
    puts [format "t_settle_ns = %.3f" [expr {[lindex [measure::worst $times max] 0] * 1e9}]]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    settle::main $argv
}

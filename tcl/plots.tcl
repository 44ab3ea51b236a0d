#!/usr/bin/env tclsh
# Datasheet curves: data from signoff run folders, PNGs by gnuplot
#
#   tclsh tcl/plots.tcl RUNS MISMATCH DOC
#
# RUNS as make plots leaves it, MISMATCH the summary.csv of make mismatch, PNGs into DOC

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here measure.tcl]
source [file join $here envelope.tcl]
source [file join $here settle.tcl]

namespace eval plots {
    variable corners {tt slow_hot slow_cold fast_cold fast_hot}
    variable frequency 8.4e9
    variable size "640,400"
}

proc plots::require {path} {
    if {![file exists $path]} {
        error "plots: $path is missing"
    }
    return $path
}

# the trimmed 64-state sweep of a smallsig run as a list of plots, state order
proc plots::sweep {runs corner} {
    set plots [rawfile::read [require [file join $runs smallsig spec smallsig $corner trimmed.raw]]]
    if {[llength $plots] != 64} {
        error "plots: the smallsig run at $corner holds [llength $plots] states, not 64"
    }
    return $plots
}

proc plots::point_at {plot frequency} {
    set index 0
    foreach value [rawfile::vector $plot frequency] {
        if {abs([lindex $value 0] - $frequency) < 1e6} {
            return $index
        }
        incr index
    }
    error "plots: no band point at $frequency Hz"
}

proc plots::write_data {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc plots::gnuplot {script} {
    set channel [open |[list gnuplot 2>@1] w]
    puts $channel $script
    if {[catch {close $channel} message]} {
        error "plots: gnuplot failed: $message"
    }
}

proc plots::terminal {png} {
    variable size
    return "set terminal pngcairo size $size font 'DejaVu Sans,10'\nset output '$png'\nset grid\nset termoption noenhanced\n"
}

# |S21| of every state across the band at tt
proc plots::s21 {runs data doc} {
    set plots [sweep $runs tt]
    set frequencies [rawfile::vector [lindex $plots 0] frequency]
    set lines {"# GHz, then |S21| in dB of states 0 to 63 (smallsig, tt, trimmed)"}
    for {set point 0} {$point < [llength $frequencies]} {incr point} {
        set line [format %.3f [expr {[lindex $frequencies $point 0] / 1e9}]]
        foreach plot $plots {
            append line [format " %.4f" [measure::db [lindex [rawfile::vector $plot s_2_1] $point]]]
        }
        lappend lines $line
    }
    set file [write_data [file join $data s21.dat] $lines]
    gnuplot "[terminal [file join $doc plot_s21.png]]
set xlabel 'frequency (GHz)'
set ylabel '|S21| (dB)'
set key off
plot for \[column=2:65\] '$file' using 1:column with lines lc rgb '#1f5f9f' lw 1"
}

# relative attenuation error and phase deviation against state at 8.4 GHz, each corner
proc plots::errors {runs data doc} {
    variable corners
    variable frequency
    set files {}
    foreach corner $corners {
        set plots [sweep $runs $corner]
        set point [point_at [lindex $plots 0] $frequency]
        set s21 {}
        foreach plot $plots {
            lappend s21 [lindex [rawfile::vector $plot s_2_1] $point]
        }
        set reference [measure::phase [lindex $s21 0]]
        set lines [list "# state, error (dB), phase deviation (deg) at 8.4 GHz (smallsig, $corner, trimmed)"]
        foreach value $s21 error [measure::errors $s21] state [lsearch -all [lrepeat 64 x] x] {
            lappend lines [format "%d %.5f %.4f" $state $error \
                               [measure::wrap [expr {[measure::phase $value] - $reference}]]]
        }
        lappend files $corner [write_data [file join $data errors_$corner.dat] $lines]
    }
    set error_plot {}
    set phase_plot {}
    foreach {corner file} $files {
        lappend error_plot "'$file' using 1:2 with linespoints pt 7 ps 0.4 title '$corner'"
        lappend phase_plot "'$file' using 1:3 with linespoints pt 7 ps 0.4 title '$corner'"
    }
    gnuplot "[terminal [file join $doc plot_error.png]]
set xlabel 'state'
set ylabel 'attenuation error (dB)'
set xrange \[0:63\]
set key top left
plot [join $error_plot ,]"
    gnuplot "[terminal [file join $doc plot_phase.png]]
set xlabel 'state'
set ylabel 'phase from state 0 (deg)'
set xrange \[0:63\]
set key top left
plot [join $phase_plot ,]"
}

# worst return loss over both ports and all states against frequency, each corner
proc plots::return_loss {runs data doc} {
    variable corners
    set curves {}
    foreach corner $corners {
        set plots [sweep $runs $corner]
        set frequencies [rawfile::vector [lindex $plots 0] frequency]
        set lines [list "# GHz, worst return loss (dB) of both ports over 64 states (smallsig, $corner, trimmed)"]
        for {set point 0} {$point < [llength $frequencies]} {incr point} {
            set losses {}
            foreach plot $plots {
                foreach name {s_1_1 s_2_2} {
                    lappend losses [measure::return_loss [lindex [rawfile::vector $plot $name] $point]]
                }
            }
            lappend lines [format "%.3f %.4f" [expr {[lindex $frequencies $point 0] / 1e9}] \
                               [lindex [measure::worst $losses min] 0]]
        }
        set file [write_data [file join $data return_loss_$corner.dat] $lines]
        lappend curves "'$file' using 1:2 with linespoints pt 7 ps 0.4 title '$corner'"
    }
    gnuplot "[terminal [file join $doc plot_return_loss.png]]
set xlabel 'frequency (GHz)'
set ylabel 'worst return loss (dB)'
set yrange \[0:*\]
set key bottom right
plot [join $curves ,], 10 with lines dt 2 lc rgb 'black' title 'limit'"
}

# gain change against available input power, states 0, 32 and 63, typical and fast_hot
proc plots::power {runs data doc} {
    set curves {}
    foreach corner {tt fast_hot} style {1 2} {
        set file [require [file join $runs power_sweep spec power_sweep $corner power_sweep.dat]]
        set index 0
        foreach state {0 32 63} colour {#7f3f9f #1f8f6f #1f5f9f} {
            lappend curves "'$file' index $index using 2:3 with linespoints dt $style lc rgb '$colour'\
                pt 7 ps 0.6 title 'state $state, $corner'"
            incr index
        }
    }
    gnuplot "[terminal [file join $doc plot_power.png]]
set xlabel 'available input power (dBm)'
set ylabel 'gain change from -20 dBm (dB)'
set key top left
plot [join $curves ,], 1 with lines dt 3 lc rgb 'black' notitle, -1 with lines dt 3 lc rgb 'black' notitle"
}

# |S21| against time after each LEN fall at tt, relative to its final value
proc plots::settling {runs data doc} {
    variable frequency
    set path [require [file join $runs settle spec settle tt settle.raw]]
    lassign [measure::len_run $path 2] times output gate edges
    set half [expr {$settle::periods / $frequency / 2.0}]
    set blocks {}
    foreach edge $edges name {"0 to 63" "63 to 0"} {
        set t0 [expr {$edge + [lindex $settle::tone_span 0]}]
        set t1 [expr {$edge + [lindex $settle::tone_span 1]}]
        set first [expr {max(0, [lsearch -bisect -real $times $t0])}]
        set last [expr {min([llength $times] - 1, [lsearch -bisect -real $times $t1] + 1)}]
        set track [envelope::track [lrange $times $first $last] [lrange $output $first $last] \
                       $frequency $t0 $t1 $settle::periods]
        set final [settle::mean $track $half [expr {$edge + [lindex $settle::final_span 0]}] \
                       [expr {$edge + [lindex $settle::final_span 1]}]]
        set lines [list "# ns after the LEN fall, |S21| from its final value (dB), state $name (settle, tt)"]
        foreach entry $track {
            lassign $entry t amplitude
            if {$t < $edge - 2e-9 || !($amplitude > 0.0)} continue
            lappend lines [format "%.3f %.4f" [expr {($t - $edge) * 1e9}] [expr {20.0 * log10($amplitude / $final)}]]
        }
        lappend blocks $name [write_data [file join $data settle_[llength $blocks].dat] $lines]
    }
    set curves {}
    foreach {name file} $blocks {
        lappend curves "'$file' using 1:2 with lines lw 2 title 'state $name'"
    }
    gnuplot "[terminal [file join $doc plot_settle.png]]
set xlabel 'time after the LEN fall (ns)'
set ylabel 'S21 from its final value (dB)'
set yrange \[-1:1\]
set key bottom right
plot [join $curves ,], 0.1 with lines dt 2 lc rgb 'black' notitle, -0.1 with lines dt 2 lc rgb 'black' notitle"
}

# RMS error after trim against before trim, one point a mismatch sample
proc plots::trim {summary data doc} {
    set channel [open [require $summary]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![string match "corner,sample,rms_untrimmed_db,rms_trimmed_db,*" [lindex $lines 0]]} {
        error "plots: $summary does not start with the mismatch summary header"
    }
    set points [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] corner sample before after
        if {![string is double -strict $before] || ![string is double -strict $after]} {
            error "plots: unparsed mismatch line '$line'"
        }
        dict lappend points $corner "$before $after"
    }
    set curves {}
    dict for {corner values} $points {
        set file [write_data [file join $data trim_$corner.dat] \
                      [list "# RMS error (dB) at code 100/100, after trim (make mismatch, $corner)" {*}$values]]
        lappend curves "'$file' using 1:2 with points pt 7 ps 0.7 title '$corner, [llength $values] samples'"
    }
    gnuplot "[terminal [file join $doc plot_trim.png]]
set xlabel 'RMS error at code 100/100 (dB)'
set ylabel 'RMS error after trim (dB)'
set xrange \[0:*\]
set yrange \[0:*\]
set size ratio -1
set key top left
plot [join $curves ,], x with lines dt 2 lc rgb 'black' title 'no change'"
}

proc plots::main {runs summary doc} {
    set data [file join $runs data]
    file mkdir $data $doc
    s21 $runs $data $doc
    errors $runs $data $doc
    return_loss $runs $data $doc
    power $runs $data $doc
    settling $runs $data $doc
    trim $summary $data $doc
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: plots.tcl RUNS MISMATCH DOC"
        exit 2
    }
    if {[catch {plots::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}

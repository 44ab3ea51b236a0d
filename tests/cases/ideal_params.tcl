#!/usr/bin/env tclsh
# Writes ideal_params.txt: a made-up model parameter file for the logic bench's tests.
# Every cell is matched and attenuates by exactly its weight, every passive block is a
# lossless through, and each trim code step adds 0.1 dB (16 dB cell) or 0.04 dB (8 dB cell)
# to the attenuating state about code 100. The idle cell's code moves its reference state
# by 1 mdB a step, as the real segment switches do by a few.

set weights {att2 2 att16 16 att1 1 att8 8 att05 0.5 att4 4}
set trim_steps {att16 0.1 att8 0.04}
set blocks {bleed_in stub_in att2 line1 att16 line2 att1 line3 att8 line4 att05 line5 att4 stub_out bleed_out}

proc through {loss_db} {
    set s21 [expr {10 ** (-$loss_db / 20.0)}]
    return [format "0 0 %.9e 0 %.9e 0 0 0" $s21 $s21]
}

set lines [list "# ideal model parameters, written by tests/cases/ideal_params.tcl" \
               "# BLOCK STATE CODE FREQUENCY_HZ S11RE S11IM S21RE S21IM S12RE S12IM S22RE S22IM, 50 ohm"]
foreach block $blocks {
    set states [expr {[dict exists $weights $block] ? {0 1} : {0}}]
    set codes [expr {[dict exists $trim_steps $block] ? {0 1 2 3 4 5 6 7} : {0}}]
    foreach state $states {
        foreach code $codes {
            set loss 0.0
            if {$state} {
                set loss [dict get $weights $block]
            }
            if {[dict exists $trim_steps $block]} {
                if {$state} {
                    set loss [expr {$loss + [dict get $trim_steps $block] * ($code - 4)}]
                } else {
                    set loss [expr {0.001 * $code}]
                }
            }
            for {set point 0} {$point < 16} {incr point} {
                set frequency [expr {round(7.6e9 + 0.1e9 * $point)}]
                lappend lines "$block $state $code $frequency [through $loss]"
            }
        }
    }
}
set channel [open [file join [file dirname [info script]] ideal_params.txt] w]
puts $channel [join $lines \n]
close $channel

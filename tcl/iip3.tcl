#!/usr/bin/env tclsh
# IIP3 bench: two tones at 8.40 and 8.45 GHz, IM3 at 8.35 and 8.50 GHz

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here measure.tcl]

namespace eval iip3 {
    variable tones {8.40e9 8.45e9}
    variable products {8.35e9 8.50e9}
    variable reference 0
    variable maximum 63
    variable impedance 50.0

    # One common period of all four frequencies (20 ns), taken after the gate RC
    # transient: a window starting at 2 ns still read IM3 0.3 dB off.
    variable window {8e-9 28e-9}

    # IM3 this far under the tones is below what the bench resolves.
    variable floor_dbc -140.0
}

# available power in dBm of a tone with this open-circuit amplitude
proc iip3::available_dbm {amplitude} {
    variable impedance
    return [expr {10.0 * log10($amplitude * $amplitude / (8.0 * $impedance) / 1e-3)}]
}

proc iip3::amplitude {times values frequency} {
    variable window
    lassign $window t0 t1
    set amplitude [lindex [envelope::iq $times $values $frequency $t0 $t1] 0]
    if {!($amplitude > 0.0)} {
        error "no component at $frequency Hz"
    }
    return $amplitude
}

# {iip3 fundamental im3}: intercept in dBm from the drive in dBm a tone, the output
# levels of both tones and both products in dB, taking the mean tone and the larger product
proc iip3::intercept_from {drive tones products} {
    variable floor_dbc
    if {[llength $tones] != 2 || [llength $products] != 2} {
        error "need two tones and two products"
    }
    set fundamental [expr {([lindex $tones 0] + [lindex $tones 1]) / 2.0}]
    set im3 [tcl::mathfunc::max {*}$products]
    if {$im3 - $fundamental < $floor_dbc} {
        error "IM3 is [format %.1f [expr {$im3 - $fundamental}]] dBc, below what the bench resolves"
    }
    return [list [expr {$drive + ($fundamental - $im3) / 2.0}] $fundamental $im3]
}

# {iip3 drive fundamental im3} of one plot: the drive in dBm a tone, available at the
# source, and the output levels in dBV
proc iip3::intercept {plot} {
    variable tones
    variable products
    set times [rawfile::vector $plot time]
    set source [rawfile::vector $plot v(source)]
    set output [rawfile::vector $plot v(rfout)]

    set drive 0.0
    set tone_levels {}
    foreach frequency $tones {
        set drive [expr {$drive + [available_dbm [amplitude $times $source $frequency]] / 2.0}]
        lappend tone_levels [expr {20.0 * log10([amplitude $times $output $frequency])}]
    }
    set product_levels {}
    foreach frequency $products {
        lappend product_levels [expr {20.0 * log10([amplitude $times $output $frequency])}]
    }
    if {[catch {intercept_from $drive $tone_levels $product_levels} result]} {
        error "plot '[dict get $plot title]': $result"
    }
    lassign $result intercept fundamental im3
    return [list $intercept $drive $fundamental $im3]
}

# {state {iip3 drive fundamental im3} ...} from plots titled "state S"
proc iip3::measure {path} {
    variable reference
    variable maximum
    set result [dict create]
    foreach plot [rawfile::read $path] {
        set title [dict get $plot title]
        if {![regexp {^state (\d+)$} $title -> state]} {
            error "unexpected plot '$title'"
        }
        if {[dict exists $result $state]} {
            error "two runs of state $state"
        }
        dict set result $state [intercept $plot]
    }
    foreach state [list $reference $maximum] {
        if {![dict exists $result $state]} {
            error "no run of state $state"
        }
    }
    return $result
}

proc iip3::main {arguments} {
    variable reference
    variable maximum
    set path [rawfile::bench_file iip3.raw $arguments]
    set results [measure $path]
    set intercepts {}
    foreach {name state} [list ref $reference max $maximum] {
        lassign [dict get $results $state] intercept drive fundamental im3
        puts [format "im3_%s_dbc = %.2f" $name [expr {$im3 - $fundamental}]]
        puts [format "iip3_%s_dbm = %.2f" $name $intercept]
        lappend intercepts $intercept
    }
    puts [format "iip3_dbm = %.2f" [lindex [measure::worst $intercepts min] 0]]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    iip3::main $argv
}

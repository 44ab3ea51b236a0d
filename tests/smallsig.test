source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl smallsig.tcl]

# kit header as signoff writes it, typical process, at a hot corner
proc header {directory} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set channel [open [file join $directory header.spice] w]
    puts $channel ".lib [file join $models cornerMOSlv.lib] mos_tt"
    puts $channel ".lib [file join $models cornerRES.lib] res_typ"
    puts $channel ".lib [file join $models cornerCAP.lib] cap_typ"
    puts $channel ".temp 85"
    close $channel
    set channel [open [file join $directory cells.spice] w]
    puts $channel "* no cells"
    close $channel
}

# The known core's 5 ohm and 0.3 nH in series at RFIN, between 50 ohm ports
proc series_impedance {frequency} {
    list 5.0 [expr {2 * acos(-1) * $frequency * 0.3e-9}]
}

proc series_loss_db {frequency} {
    lassign [series_impedance $frequency] real imaginary
    expr {20 * log10(hypot(100 + $real, $imaginary) / 100)}
}

proc series_return_loss_db {frequency} {
    lassign [series_impedance $frequency] real imaginary
    expr {20 * log10(hypot(100 + $real, $imaginary) / hypot($real, $imaginary))}
}

# a sweep of 64 states whose attenuation errors at each band point are given
proc synthetic_sweep {frequencies errors} {
    set axis {}
    foreach frequency $frequencies {
        lappend axis [list $frequency 0.0]
    }
    set sweep [dict create]
    for {set state 0} {$state < 64} {incr state} {
        set s21 {}
        foreach error $errors {
            set attenuation [expr {$state == 0 ? 0.0 : 0.5 * $state + $error * (($state % 2) ? 1 : -1)}]
            lappend s21 [list [expr {pow(10, -$attenuation / 20)}] 0.0]
        }
        dict set sweep $state [dict create plotname "sp" data [dict create frequency $axis s_2_1 $s21]]
    }
    return $sweep
}

test rms-worst-first {the worst band point is found when it comes first} -body {
    lassign [smallsig::rms_over_band [synthetic_sweep {7.6e9 8.4e9 9.1e9} {0.3 0.1 0.2}]] value frequency
    list [near $value [expr {0.3 * sqrt(63 / 64.)}] 1e-9] $frequency
} -result {1 7.6e9}

test rms-worst-last {the worst band point is found when it comes last} -body {
    lassign [smallsig::rms_over_band [synthetic_sweep {7.6e9 8.4e9 9.1e9} {0.1 0.2 0.3}]] value frequency
    list [near $value [expr {0.3 * sqrt(63 / 64.)}] 1e-9] $frequency
} -result {1 9.1e9}

test point-at {the band point nearest a frequency, first, middle and last} -body {
    set sweep [synthetic_sweep {7.6e9 8.4e9 9.1e9} {0 0 0}]
    list [smallsig::point_at $sweep 7.6e9] [smallsig::point_at $sweep 8.4e9] [smallsig::point_at $sweep 9.1e9]
} -result {0 1 2}

test point-at-missing {a frequency with no band point within 1 MHz fails} -body {
    smallsig::point_at [synthetic_sweep {7.6e9 8.4e9 9.1e9} {0 0 0}] 8.0e9
} -returnCodes error -result {smallsig: no band point at 8.0e9 Hz}

test known-core {the whole bench on a known two-port gives its known figures} -body {
    set work [scratch smallsig_known]
    header $work
    array set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $work
    set ::env(SIGNOFF_HEADER) [file join $work header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $work cells.spice]
    set ::env(SIGNOFF_TEMP) 85
    set ::env(SIGNOFF_VDD) 1.14
    set here [pwd]
    set output [exec [info nameofexecutable] << "
        source [file join $::root tcl smallsig.tcl]
        smallsig::run [list $::root] [list [file join $::cases known_core.spice]]
    "]
    cd $here
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            set figure($name) $value
        }
    }
    list $figure(trim_code16) $figure(trim_code8) \
        [near $figure(rms_err_untrim_db) [expr {0.3 * sqrt(0.5)}] 1e-3] \
        [near $figure(rms_err_db) 0 1e-3] \
        [near $figure(il_ref_db) [series_loss_db 8.4e9] 1e-3] \
        [near $figure(rl_min_db) [series_return_loss_db 9.1e9] 1e-3] \
        [near $figure(phase_dev_deg) 0 1e-3]
} -result {1 4 1 1 1 1 1}

# The search takes S21 from an ac run as 2 V(rfout), so its reference state must read the
# known loss and phase of the series impedance, 100 / (Z + 100), with no factor or sign lost.
test search-s21-absolute {the search's S21 in state 0 is the known core's own} -body {
    set plot [lindex [rawfile::read [file join $::root build tests smallsig_known search.raw]] 1]
    lassign [lindex [rawfile::vector $plot s_2_1] 0] real imaginary
    lassign [series_impedance 8.4e9] zr zi
    set expected [expr {-atan2($zi, 100 + $zr) * 180 / acos(-1)}]
    list [smallsig::label $plot state] [near [expr {-[measure::db [list $real $imaginary]]}] [series_loss_db 8.4e9] 1e-4] \
        [near [measure::phase [list $real $imaginary]] $expected 1e-3]
} -result {0 1 1}

test search-at-another-temperature {a search that ran at 50 C fails} -body {
    set work [scratch smallsig_hot]
    run_deck search_hot.sp $work
    smallsig::search_table [file join $work search.raw]
} -returnCodes error -match glob -result {*search ran at 50.0 C*}

test search-truncated {a cut search raw file fails} -body {
    set work [file join $::root build tests smallsig_known]
    smallsig::search_table [truncated_copy [file join $work search.raw] [file join $work cut.raw] 0.5]
} -returnCodes error -match regexp -result {truncated|ends inside}

cleanupTests

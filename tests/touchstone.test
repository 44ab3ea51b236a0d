source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl touchstone.tcl]

# kit header at typical, and no cells: the known core brings its own
proc header {directory} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set channel [open [file join $directory header.spice] w]
    puts $channel ".lib [file join $models cornerMOSlv.lib] mos_tt"
    puts $channel ".lib [file join $models cornerRES.lib] res_typ"
    puts $channel ".lib [file join $models cornerCAP.lib] cap_typ"
    close $channel
    set channel [open [file join $directory cells.spice] w]
    puts $channel "* no cells"
    close $channel
}

# columns of one frequency's line in a written file
proc line_at {path frequency} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match {[!#]*} $line] || $line eq ""} continue
        if {abs([lindex $line 0] - $frequency) < 1e-6} {
            return $line
        }
    }
    error "no line at $frequency GHz in $path"
}

# The known core's 5 ohm and 0.3 nH in series at RFIN make S11 = Z/(Z + 100) and the
# reference S21 = 100/(Z + 100); its cells add 31.8 dB in state 63 at code 100.
proc known_s21 {frequency} {
    set x [expr {2 * acos(-1) * $frequency * 0.3e-9}]
    set denominator [expr {105.0 * 105.0 + $x * $x}]
    list [expr {100.0 * 105.0 / $denominator}] [expr {-100.0 * $x / $denominator}]
}

proc known_s11 {frequency} {
    set x [expr {2 * acos(-1) * $frequency * 0.3e-9}]
    set denominator [expr {105.0 * 105.0 + $x * $x}]
    list [expr {(5.0 * 105.0 + $x * $x) / $denominator}] [expr {100.0 * $x / $denominator}]
}

proc run_known {work} {
    header $work
    array set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $work
    set ::env(SIGNOFF_HEADER) [file join $work header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $work cells.spice]
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_VDD) 1.2
    set ::env(SIGNOFF_CORNER) tt
    set here [pwd]
    set status [catch {touchstone::run $::root [file join $::cases known_core.spice] [file join $work files]} message]
    cd $here
    array unset ::env SIGNOFF_*
    array set ::env [array get saved]
    if {$status} {
        error $message
    }
}

test known-core {the files of a known two-port hold its S-parameters, S12 beside S21} -body {
    set work [scratch touchstone_known]
    run_known $work
    set reference [line_at [file join $work files cielo_step_state00.s2p] 8.4]
    set maximum [line_at [file join $work files cielo_step_state63.s2p] 8.4]
    lassign [known_s21 8.4e9] s21_re s21_im
    lassign [known_s11 8.4e9] s11_re s11_im
    set drop [expr {20 * log10(hypot([lindex $reference 3], [lindex $reference 4])
                               / hypot([lindex $maximum 3], [lindex $maximum 4]))}]
    list [llength [glob [file join $work files *.s2p]]] \
        [near [lindex $reference 1] $s11_re 1e-4] [near [lindex $reference 2] $s11_im 1e-4] \
        [near [lindex $reference 3] $s21_re 1e-4] [near [lindex $reference 4] $s21_im 1e-4] \
        [near [lindex $reference 5] $s21_re 1e-4] [near [lindex $reference 6] $s21_im 1e-4] \
        [near $drop 31.8 1e-3]
} -result {64 1 1 1 1 1 1 1}

test trim-codes {a code outside 0 to 7 fails} -body {
    set ::env(TRIM16) 9
    set status [catch {touchstone::codes} message]
    unset ::env(TRIM16)
    list $status $message
} -result {1 {touchstone: TRIM16 must be a code from 0 to 7, not '9'}}

test truncated {a cut raw file fails} -body {
    set work [file join $::root build tests touchstone_known]
    touchstone::write [truncated_copy [file join $work touchstone.raw] [file join $work cut.raw] 0.5] \
        [file join $work cut]
} -returnCodes error -match regexp -result {truncated|ends inside|needs 64}

cleanupTests

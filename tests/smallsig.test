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
        [near $figure(il_ref_db) [expr {-20 * log10(100 / 105.)}] 1e-3] \
        [near $figure(rl_min_db) [expr {-20 * log10(5 / 105.)}] 1e-3] \
        [near $figure(phase_dev_deg) 0 1e-3]
} -result {1 4 1 1 1 1 1}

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

source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl rawfile.tcl]
source [file join $::root tcl measure.tcl]

set work [scratch rawfile]
run_deck known_twoport.sp $work
run_deck known_series.sp $work

test pad-binary {binary raw: the 6.02 dB pad reads S21 = 0.5 and S11 = 0} -body {
    set plot [rawfile::plot [rawfile::read [file join $work pad.raw]]]
    set s21 [lindex [rawfile::vector $plot s_2_1] 1]
    set s11 [lindex [rawfile::vector $plot s_1_1] 1]
    list [near [measure::db $s21] -6.0206 1e-4] [near [measure::magnitude $s11] 0 1e-9] \
        [dict get $plot points] [lindex [rawfile::vector $plot frequency] 2 0]
} -result {1 1 3 9000000000.0}

test series-ascii {ASCII raw: 50 ohm in series reads S11 = 1/3 and S21 = 2/3, not swapped} -body {
    set plot [rawfile::plot [rawfile::read [file join $work series.raw]]]
    set s11 [lindex [rawfile::vector $plot s_1_1] 0]
    set s21 [lindex [rawfile::vector $plot s_2_1] 0]
    set s22 [lindex [rawfile::vector $plot s_2_2] 0]
    list [near [lindex $s11 0] [expr {1/3.}] 1e-9] [near [lindex $s21 0] [expr {2/3.}] 1e-9] \
        [near [measure::return_loss $s22] 9.5424 1e-4]
} -result {1 1 1}

test missing-file {a missing raw file fails} -body {
    rawfile::read [file join $work nothing.raw]
} -returnCodes error -match glob -result {*cannot read*}

test truncated-binary {a cut binary raw file fails} -body {
    rawfile::read [truncated_copy [file join $work pad.raw] [file join $work cut.raw] 0.8]
} -returnCodes error -match glob -result {*truncated*}

test truncated-ascii {a cut ASCII raw file fails} -body {
    rawfile::read [truncated_copy [file join $work series.raw] [file join $work cut_ascii.raw] 0.7]
} -returnCodes error -match glob -result {*truncated*}

test garbled-header {a garbled header line fails} -body {
    set channel [open [file join $work series.raw]]
    set text [read $channel]
    close $channel
    set channel [open [file join $work garbled.raw] w]
    puts -nonewline $channel [string map {"No. Points:" "No, Pints:"} $text]
    close $channel
    rawfile::read [file join $work garbled.raw]
} -returnCodes error -match glob -result {*unknown header line*}

test garbled-value {a garbled value fails} -body {
    set channel [open [file join $work series.raw]]
    set text [read $channel]
    close $channel
    set channel [open [file join $work badvalue.raw] w]
    puts -nonewline $channel [regsub {6\.66666} $text {6.6x666}]
    close $channel
    rawfile::read [file join $work badvalue.raw]
} -returnCodes error -match glob -result {*bad complex value*}

test missing-vector {asking for an absent vector fails} -body {
    rawfile::vector [rawfile::plot [rawfile::read [file join $work pad.raw]]] v(nowhere)
} -returnCodes error -match glob -result {*no vector*}

test bench-file {the path given wins over the run folder, which wins over the working folder} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) /run/folder
    set given [rawfile::bench_file settle.raw {/given/path.raw}]
    set folder [rawfile::bench_file settle.raw {}]
    unset ::env(SIGNOFF_DIR)
    set plain [rawfile::bench_file settle.raw {}]
    array set ::env $saved
    list $given $folder $plain
} -result {/given/path.raw /run/folder/settle.raw settle.raw}

cleanupTests

source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl model.tcl]

# a parameter file in which every block is a matched through unless given:
# blocks is a dict BLOCK -> {S11RE S11IM S21RE S21IM S12RE S12IM S22RE S22IM}, or a
# command prefix called with the state and code that returns those eight
proc parameter_file {path blocks {skip {}}} {
    set channel [open $path w]
    puts $channel "# known blocks"
    foreach block [model_params::names] {
        set states [expr {$block in $model_params::cells ? {0 1} : {0}}]
        set codes [expr {$block in $model_params::trimmed ? {0 1 2 3 4 5 6 7} : {0}}]
        foreach state $states {
            foreach code $codes {
                set values {0 0 1 0 1 0 0 0}
                if {[dict exists $blocks $block]} {
                    set values [dict get $blocks $block]
                    if {[llength $values] != 8} {
                        set values [{*}$values $state $code]
                    }
                }
                foreach frequency [model_params::frequencies] {
                    set line [format "%s %d %d %.0f %s" $block $state $code $frequency $values]
                    if {$line ni $skip && [lrange $line 0 3] ni $skip} {
                        puts $channel $line
                    }
                }
            }
        }
    }
    close $channel
    return $path
}

# a matched pad of weight dB in state 1, with trim_db more a code
proc pad {weight trim_db state code} {
    set magnitude [expr {$state ? pow(10, -($weight + $trim_db * $code) / 20.0) : 1.0}]
    return [list 0 0 $magnitude 0 $magnitude 0 0 0]
}

# unequal trim steps on the two trimmed cells, so that crossed codes show
set pads {}
foreach {block weight trim} {att2 2 0 att16 16 0.01 att1 1 0 att8 8 0.03 att05 0.5 0 att4 4 0} {
    dict set pads $block [list pad $weight $trim]
}

proc run_model {name parameters} {
    set directory [scratch model_$name]
    model::run_model $::root [parameter_file [file join $directory params.txt] {*}$parameters] $directory
}

test pads-states {matched pads add in dB over all 64 states, codes 100/100} -body {
    set model [model::read_model [run_model pads [list $pads]]]
    set wrong {}
    for {set state 0} {$state < 64} {incr state} {
        set expected [expr {-0.5 * $state - 0.04 * (($state >> 5) & 1) - 0.12 * (($state >> 4) & 1)}]
        if {![near [dict get $model ac $state] $expected 2e-5]} {
            lappend wrong $state
        }
    }
    set wrong
} -result {}

test pads-trim-settings {frame 48 at 100/100, 001/110 and 110/001 reads each cell's own code} -body {
    set model [model::read_model [run_model trims [list $pads]]]
    list [near [dict get $model tran 0] [expr {-24 - 0.04 - 0.12}] 2e-5] \
        [near [dict get $model tran 1] [expr {-24 - 0.01 - 0.18}] 2e-5] \
        [near [dict get $model tran 2] [expr {-24 - 0.06 - 0.03}] 2e-5]
} -result {1 1 1}

# Shunt 50 ohm at RFIN, then 50 ohm in series twice: ABCD [1 100; 1/50 3], so
# S21 = 2 / (1 + 100/50 + 50/50 + 3) = 2/7. Multiplying the three S21 would give 8/27.
test mismatched-cascade {a shunt and two series resistors cascade to S21 = 2/7} -body {
    set blocks [dict create \
        bleed_in [list [expr {-1/3.0}] 0 [expr {2/3.0}] 0 [expr {2/3.0}] 0 [expr {-1/3.0}] 0] \
        stub_in [list [expr {1/3.0}] 0 [expr {2/3.0}] 0 [expr {2/3.0}] 0 [expr {1/3.0}] 0] \
        stub_out [list [expr {1/3.0}] 0 [expr {2/3.0}] 0 [expr {2/3.0}] 0 [expr {1/3.0}] 0]]
    set model [model::read_model [run_model mismatched [list $blocks]]]
    near [dict get $model ac 0] [expr {20 * log10(2 / 7.0)}] 1e-5
} -result 1

# A matched one-way block: S21 = 0.5 at -60 degrees, S12 = 0.25. A swapped S12 and
# S21 reads -12 dB, a sign slip +60 degrees.
test one-way-block {S21 and S12 of a non-reciprocal block keep their roles and sign} -body {
    set angle [expr {-60 * acos(-1) / 180}]
    set blocks [dict create line3 [list 0 0 [expr {0.5 * cos($angle)}] [expr {0.5 * sin($angle)}] 0.25 0 0 0]]
    set directory [scratch model_oneway]
    set text [model::run_model $::root [parameter_file [file join $directory params.txt] $blocks] $directory]
    regexp -line {^ac 0 4 4 (\S+) (\S+)$} $text -> db degrees
    list [near $db [expr {20 * log10(0.5)}] 1e-5] [near $degrees -60 1e-4]
} -result {1 1}

test missing-file {a parameter file that is not there fails} -body {
    set directory [scratch model_nofile]
    model::run_model $::root [file join $directory nothing.txt] $directory
} -returnCodes error -match glob -result {*cannot open*}

test missing-line {a parameter file without one line fails} -body {
    run_model missing [list $pads [list "att8 1 5 8700000000"]]
} -returnCodes error -match glob -result {*no line for att8 1 5 at 8700000000 Hz*}

test garbled-number {a field that is not a number fails} -body {
    set directory [scratch model_garbled]
    set path [parameter_file [file join $directory params.txt] $pads]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [regsub -line {^(att1 1 0 8000000000 \S+) \S+} $text {\1 0x1.0q}]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    model::run_model $::root $path $directory
} -returnCodes error -match glob -result {*is not BLOCK STATE CODE FREQUENCY_HZ*}

test off-band-line {a line off the band points fails} -body {
    set directory [scratch model_offband]
    set path [parameter_file [file join $directory params.txt] $pads]
    set channel [open $path a]
    puts $channel "line2 0 0 8450000000 0 0 1 0 1 0 0 0"
    close $channel
    model::run_model $::root $path $directory
} -returnCodes error -match glob -result {*not a band point*}

test off-band-frequency {a frequency_hz off the band points fails} -setup {
    set saved $model::frequency
    set model::frequency 8.45e9
} -body {
    run_model offband_input [list $pads]
} -cleanup {
    set model::frequency $saved
} -returnCodes error -match glob -result {*frequency_hz = 8450000000 is not a band point*}

# err_max pick
test worst-first {the largest difference first is picked} -body {
    model::worst {{state 0} -7.0 -7.6 {state 1} -7.5 -7.45 {trim 001/110} -24.0 -24.1}
} -result {0.5999999999999996 {state 0}}

test worst-last {the largest difference last is picked, whichever its sign} -body {
    lassign [model::worst {{state 0} -7.0 -7.05 {state 1} -7.5 -7.45 {trim 110/001} -24.6 -24.0}] error where
    list [near $error 0.6 1e-9] $where
} -result {1 {trim 110/001}}

test worst-missing {a missing value fails} -body {
    model::worst {{state 0} -7.0 -7.05 {trim 001/110} -24.0 {}}
} -returnCodes error -match glob -result {*no value for trim 001/110*}

test read-model-nan {a NaN from the model fails} -body {
    set lines {}
    for {set state 0} {$state < 64} {incr state} {
        lappend lines "ac $state 4 4 [expr {$state == 9 ? "nan" : -0.5 * $state}] 0.0"
    }
    lappend lines "tran 48 4 4 -24.0 0" "tran 48 1 6 -24.1 0" "tran 48 6 1 -24.0 0"
    model::read_model [join $lines \n]
} -returnCodes error -match glob -result {*'nan' for ac state 9*}

test read-model-short {a model run that stops early fails} -body {
    set lines {}
    for {set state 0} {$state < 63} {incr state} {
        lappend lines "ac $state 4 4 [expr {-0.5 * $state}] 0.0"
    }
    lappend lines "tran 48 4 4 -24.0 0" "tran 48 1 6 -24.1 0" "tran 48 6 1 -24.0 0"
    model::read_model [join $lines \n]
} -returnCodes error -match glob -result {*63 of the 64 states*}

test read-model-crossed {trim settings out of order fail} -body {
    set lines {}
    for {set state 0} {$state < 64} {incr state} {
        lappend lines "ac $state 4 4 [expr {-0.5 * $state}] 0.0"
    }
    lappend lines "tran 48 4 4 -24.0 0" "tran 48 6 1 -24.1 0" "tran 48 1 6 -24.0 0"
    model::read_model [join $lines \n]
} -returnCodes error -match glob -result {*setting 2 is state 48 at 6/1*}

# S-parameters from port voltages: a 50 ohm series resistor gives V1 = 2/3 and V2 = 1/3
# of a 1 V source from port A, so S11 = 1/3 and S21 = 2/3
test s-from-voltages {port voltages of a series 50 ohm give its S-parameters} -body {
    set values [model_params::s_parameters {{1 0} {0.6666666667 0} {0.3333333333 0}} \
                    {{1 0} {0.3333333333 0} {0.6666666667 0}}]
    lmap value $values expected {0.3333333 0 0.6666667 0 0.6666667 0 0.3333333 0} {near $value $expected 1e-6}
} -result {1 1 1 1 1 1 1 1}

test s-from-voltages-order {S21 and S12 come from the runs from port A and port B} -body {
    set values [model_params::s_parameters {{2 0} {1 0} {0.5 0}} {{2 0} {0.25 0} {1 0}}]
    lmap value $values expected {0 0 0.5 0 0.25 0 0 0} {near $value $expected 1e-12}
} -result {1 1 1 1 1 1 1 1}

test params-missing-input {the block runs fail without their header} -body {
    set directory [scratch model_params_missing]
    model_params::write [file join $directory header.spice] [file join $directory cells.spice] \
        [file join $::root spice cielo_step_core.spice] $directory
} -returnCodes error -match glob -result {*cannot read*header.spice*}

test params-short-runs {block runs short of their 32 plots fail} -body {
    model_params::lines [lrange [list a b c] 0 1]
} -returnCodes error -match glob -result {*expected 32 runs, found 2*}

# Raw readers of the transistor runs on synthetic files. The macro's transient holds the
# source's open-circuit tone v(tone) and RFOUT behind 50 ohm, so |S21| = 2 out / in: a
# 0.4 V tone and 0.2 V at RFOUT read 0 dB. gains are the three settings' |S21| in dB, and
# names the two vectors in the file's order.
proc tran_run {path gains {names {v(rfout) v(tone)}}} {
    set omega [expr {2 * acos(-1) * 8.4e9}]
    set times {}
    set source {}
    set output {}
    for {set k 0} {$k <= 5900} {incr k} {
        set t [expr {302e-9 + $k / (8.4e9 * 40)}]
        set gain [lindex $gains [expr {$t < 305.5e-9 ? 0 : ($t < 313.5e-9 ? 1 : 2)}]]
        lappend times $t
        lappend source [expr {0.4 * sin($omega * $t)}]
        lappend output [expr {0.2 * pow(10, $gain / 20.0) * sin($omega * $t - 0.9)}]
    }
    set columns [list $times]
    foreach name $names {
        lappend columns [expr {$name eq "v(tone)" ? $source : $output}]
    }
    write_raw $path [list [list "Transient Analysis" [list time {*}$names] $columns]]
}

set tran_gains {-24.3 -24.55 -24.08}

test read-tran-known {each trim setting reads 2 out / in in its own window} -body {
    set path [tran_run [file join [scratch model_tran] tran.raw] $tran_gains]
    lmap {index db} [model::read_tran $path] expected $tran_gains {near $db $expected 1e-3}
} -result {1 1 1}

test read-tran-vector-order {the tone before RFOUT in the file reads the same} -body {
    set path [tran_run [file join [scratch model_tran_order] tran.raw] $tran_gains {v(tone) v(rfout)}]
    lmap {index db} [model::read_tran $path] expected $tran_gains {near $db $expected 1e-3}
} -result {1 1 1}

# RFOUT and the source exchanged read 2 in / out, the other answer
test read-tran-exchanged {the source's tone taken for RFOUT reads 20 log10(4) - gain} -body {
    set path [file join [scratch model_tran_exchanged] tran.raw]
    tran_run $path $tran_gains
    set text [string map {v(rfout) v(xxxxx)} [read [set channel [open $path rb]]]]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string map {v(tone) v(rfout) v(xxxxx) v(tone)} $text]
    close $channel
    lmap {index db} [model::read_tran $path] gain $tran_gains {near $db [expr {20 * log10(4) - $gain}] 1e-3}
} -result {1 1 1}

test read-tran-no-tone {a window without the tone fails} -body {
    model::read_tran [tran_run [file join [scratch model_tran_silent] tran.raw] {-24.3 -400 -24.08}]
} -returnCodes error -match glob -result {*no tone in the window from 311 ns*}

test read-tran-truncated {a cut transient raw file fails} -body {
    set work [scratch model_tran_cut]
    model::read_tran [truncated_copy [tran_run [file join $work tran.raw] $tran_gains] [file join $work cut.raw] 0.7]
} -returnCodes error -match glob -result {*truncated*}

# The core's ac runs write S21 as 2 V(rfout) from a 1 V source, one plot a state labelled
# with its state and codes. State s here reads -(7.8 + 0.5 s + 0.01 (s mod 3)) dB.
proc core_db {state} {
    expr {-(7.8 + 0.5 * $state + 0.01 * ($state % 3))}
}

# states from first to last, either way
proc states {first last} {
    set step [expr {$last >= $first ? 1 : -1}]
    set states {}
    for {set state $first} {$state != $last + $step} {incr state $step} {
        lappend states $state
    }
    return $states
}

proc core_run {path {states {}} {code16 4}} {
    if {$states eq ""} {
        set states [states 0 63]
    }
    set plots {}
    foreach state $states {
        set magnitude [expr {pow(10, [core_db $state] / 20.0)}]
        set angle [expr {-0.3 - 0.02 * $state}]
        set s21 [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
        lappend plots [list "AC Analysis" {frequency s_2_1 state code16 code8} \
                           [list {{8.4e9 0}} [list $s21] [list [list $state 0]] [list [list $code16 0]] {{4 0}}]]
    }
    write_raw $path $plots
}

test read-core-known {the 64 states read their own |S21|} -body {
    set core [model::read_core [core_run [file join [scratch model_core] core.raw]]]
    set wrong {}
    dict for {state db} $core {
        if {![near $db [core_db $state] 1e-9]} {
            lappend wrong $state
        }
    }
    list [dict size $core] $wrong
} -result {64 {}}

test read-core-reversed {runs in the opposite order fail} -body {
    model::read_core [core_run [file join [scratch model_core_reversed] core.raw] [states 63 0]]
} -returnCodes error -match glob -result {*run 0 of * is labelled otherwise*}

test read-core-other-code {runs at another trim code fail} -body {
    model::read_core [core_run [file join [scratch model_core_code] core.raw] {} 3]
} -returnCodes error -match glob -result {*labelled otherwise*}

test read-core-short {63 runs fail} -body {
    model::read_core [core_run [file join [scratch model_core_short] core.raw] [states 0 62]]
} -returnCodes error -match glob -result {*holds 63 runs, expected 64*}

test read-core-truncated {a cut core raw file fails} -body {
    set work [scratch model_core_cut]
    model::read_core [truncated_copy [core_run [file join $work core.raw]] [file join $work cut.raw] 0.5]
} -returnCodes error -match regexp -result {truncated|ends inside}

cleanupTests

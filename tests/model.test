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

cleanupTests

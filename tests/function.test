#!/usr/bin/env tclsh
# Tests of the function bench's decoder and measurement

source [file join [file dirname [info script]] support.tcl]
source [file join $root tcl function.tcl]

# S21 levels in dB from attenuations, against a reference at -3 dB
proc levels {attenuations} {
    lmap attenuation $attenuations {expr {-3.0 - $attenuation}}
}

# levels before each fall when every frame shows only after its fall
proc held {attenuations} {
    levels [linsert [lrange $attenuations 0 end-1] 0 0.0]
}

set exact {0.5 1 2 4 8 16}

# A run of the bench as the deck times it: LEN falls at 310 + 290k ns, the tone is on in the
# reference window and around each fall, and each state appears 3 ns after its fall.
proc synthetic_run {path attenuations} {
    set frequency 8.4e9
    set step [expr {1.0 / $frequency / 32}]
    set falls {}
    for {set k 0} {$k < 6} {incr k} {
        lappend falls [expr {(310 + 290 * $k) * 1e-9}]
    }
    set spans [list {30.5e-9 32.5e-9}]
    foreach fall $falls {
        lappend spans [list [expr {$fall - 3.5e-9}] [expr {$fall - 1.5e-9}]]
        lappend spans [list [expr {$fall + 25.5e-9}] [expr {$fall + 27.5e-9}]]
    }

    # time points: tone spans densely, LEN edges, and a sparse grid in between
    set times {}
    for {set t 0.0} {$t <= 1800e-9} {set t [expr {$t + 5e-9}]} {
        lappend times $t
    }
    foreach fall $falls {
        lappend times [expr {$fall - 0.25e-9}] [expr {$fall + 0.25e-9}] \
            [expr {$fall + 39.75e-9}] [expr {$fall + 40.25e-9}]
    }
    foreach span $spans {
        lassign $span t0 t1
        for {set t [expr {$t0 - 0.5e-9}]} {$t <= $t1 + 0.5e-9} {set t [expr {$t + $step}]} {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]

    set output {}
    set len {}
    set gate {}
    set pi [expr {acos(-1)}]
    foreach t $times {
        set on 0.0
        foreach span $spans {
            if {$t >= [lindex $span 0] && $t <= [lindex $span 1]} {
                set on 1.0
            }
        }
        set attenuation 0.0
        set level 1.2
        foreach fall $falls weight $attenuations {
            if {$t >= $fall + 3e-9} {
                set attenuation $weight
            }
            if {$t > $fall - 0.25e-9 && $t < $fall + 40.25e-9} {
                set level [expr {$t < $fall + 0.25e-9 ? 0.6 - 2.4e9 * ($t - $fall)
                                 : ($t > $fall + 39.75e-9 ? 0.6 + 2.4e9 * ($t - $fall - 40e-9) : 0.0)}]
            }
        }
        set amplitude [expr {0.07 * pow(10.0, -$attenuation / 20.0)}]
        lappend output [expr {$on * $amplitude * sin(2 * $pi * $frequency * $t + 0.3)}]
        lappend len $level
        lappend gate $on
    }
    write_raw $path [list [list "Transient Analysis" {time v(rfout) v(len) v(gate)} \
        [list $times $output $len $gate]]]
}

# decoder

test function-decode-exact {exact weights read right} -body {
    function::bits_wrong -3.0 [held $exact] [levels $exact]
} -result 0

test function-decode-swapped {1 and 2 dB bits swapped: two frames wrong} -body {
    set swapped {0.5 2 1 4 8 16}
    function::bits_wrong -3.0 [held $swapped] [levels $swapped]
} -result 2

test function-decode-doubled {every attenuation doubled: all but the 16 dB frame wrong} -body {
    set doubled [lmap weight $exact {expr {2 * $weight}}]
    function::bits_wrong -3.0 [held $doubled] [levels $doubled]
} -result 5

test function-decode-sign {attenuation read as gain: every frame wrong} -body {
    set gain [lmap weight $exact {expr {-$weight}}]
    function::bits_wrong -3.0 [held $gain] [levels $gain]
} -result 6

test function-decode-boundary-inside {0.74 dB and 12.1 dB still decode to their own bits} -body {
    set near {0.74 1 2 4 8 12.1}
    function::bits_wrong -3.0 [held $near] [levels $near]
} -result 0

test function-decode-boundary-outside {0.76 dB and 11.9 dB decode to other bits} -body {
    set far {0.76 1 2 4 8 11.9}
    function::bits_wrong -3.0 [held $far] [levels $far]
} -result 2

test function-decode-dead-bit {a bit that never switches reads as 0} -body {
    set dead {0.5 1 0 4 8 16}
    function::bits_wrong -3.0 [held $dead] [levels $dead]
} -result 1

test function-decode-transparent {each new state already there before its fall} -body {
    function::bits_wrong -3.0 [levels $exact] [levels $exact]
} -result 6

test function-decode-one-early {only the 8 dB frame shows before its fall} -body {
    set before [held $exact]
    lset before 3 [lindex [levels $exact] 3]
    function::bits_wrong -3.0 $before [levels $exact]
} -result 1

test function-decode-count {six frames are needed} -body {
    function::bits_wrong -3.0 [lrange [held $exact] 0 4] [lrange [levels $exact] 0 4]
} -returnCodes error -match glob -result {expected 6 frames*}

# measurement on synthetic runs

test function-measure-exact {a synthetic run with exact weights} -setup {
    set path [file join [temporaryDirectory] function_exact.raw]
    synthetic_run $path $exact
} -body {
    set levels [function::measure $path]
    set reference [dict get $levels reference]
    set errors [lmap weight $exact level [dict get $levels after] {
        expr {abs($reference - $level - $weight) < 0.01}
    }]
    list $errors [function::bits_wrong $reference [dict get $levels before] [dict get $levels after]]
} -cleanup {
    file delete $path
} -result {{1 1 1 1 1 1} 0}

test function-measure-swapped {a synthetic run with the 1 and 2 dB bits swapped} -setup {
    set path [file join [temporaryDirectory] function_swapped.raw]
    synthetic_run $path {0.5 2 1 4 8 16}
} -body {
    set levels [function::measure $path]
    function::bits_wrong [dict get $levels reference] [dict get $levels before] [dict get $levels after]
} -cleanup {
    file delete $path
} -result 2

test function-measure-missing {a missing raw file fails} -body {
    function::measure [file join [temporaryDirectory] no_such_run.raw]
} -returnCodes error -match glob -result {*cannot read*}

test function-measure-garbled {a truncated raw file fails} -body {
    function::measure [file join $root tests cases truncated_raw.txt]
} -returnCodes error -match glob -result {*truncated*}

test function-measure-no-gate {a raw file without the tone gate fails} -body {
    function::measure [file join $root tests cases no_gate_raw.txt]
} -returnCodes error -match glob -result {*no vector 'v(gate)'*}

cleanupTests

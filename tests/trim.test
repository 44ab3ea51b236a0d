source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl trim.tcl]

# table of ideal states, with the 16 dB cell off by (code16 - best16) * 0.1 dB
# and the 8 dB cell by (code8 - best8) * 0.05 dB
proc table {best16 best8} {
    set table [dict create]
    foreach code16 $trim::codes {
        foreach code8 $trim::codes {
            set row {}
            for {set state 0} {$state < 64} {incr state} {
                set loss [expr {2.0 + 0.5 * $state
                    + (($state >> 5) & 1) * 0.1 * ($code16 - $best16)
                    + (($state >> 4) & 1) * 0.05 * ($code8 - $best8)}]
                lappend row [list [expr {pow(10, -$loss / 20)}] 0.0]
            }
            dict set table $code16,$code8 $row
        }
    }
    return $table
}

test search-finds-low {the best pair low in both codes is found} -body {
    set best [trim::search [table 1 2]]
    list [dict get $best code16] [dict get $best code8] [expr {[dict get $best rms_db] < 1e-9}]
} -result {1 2 1}

test search-finds-high {the best pair high in both codes is found (the other order)} -body {
    set best [trim::search [table 6 7]]
    list [dict get $best code16] [dict get $best code8]
} -result {6 7}

test search-sign {a cell that is heavy is trimmed down, not up} -body {
    # at code 4 the 16 dB cell is 0.2 dB heavy, so the best code is 2
    dict get [trim::search [table 2 4]] code16
} -result 2

test search-tie {an exact tie goes to the pair nearer 100/100} -body {
    set flat [dict create]
    foreach code16 $trim::codes {
        foreach code8 $trim::codes {
            dict set flat $code16,$code8 [dict get [table 4 4] 4,4]
        }
    }
    set best [trim::search [dict merge [table 4 4] $flat]]
    list [dict get $best code16] [dict get $best code8]
} -result {4 4}

test search-missing-pair {a table without every code pair fails} -body {
    trim::search [dict remove [table 4 4] 3,5]
} -returnCodes error -match glob -result {*3,5 was not measured*}

test conditions-hot {a search at 50 C fails} -body {
    trim::check_conditions 50.0 1.2
} -returnCodes error -match glob -result {*50.0 C, not 27.0 C*}

test conditions-supply {a search at 1.14 V fails} -body {
    trim::check_conditions 27.0 1.14
} -returnCodes error -match glob -result {*1.14 V*}

test conditions-garbled {unreadable conditions fail} -body {
    trim::check_conditions abc 1.2
} -returnCodes error -match glob -result {*unreadable*}

test bits {code 6 is 110, most significant first} -body {
    trim::bits 6
} -result {1 1 0}

# S21 in dB of every run of the plan for a core whose cells add exactly,
# with an idle offset of 1 mdB a code on each trimmed cell and a bent run
proc measured {{bent {}}} {
    set result [dict create]
    foreach run [trim::plan] {
        lassign $run state code16 code8
        set loss [expr {2.0 + 0.5 * $state}]
        set loss [expr {$loss + ((($state >> 5) & 1) ? 0.1 * ($code16 - 2) : 0.001 * ($code16 - 4))}]
        set loss [expr {$loss + ((($state >> 4) & 1) ? 0.05 * ($code8 - 6) : 0.001 * ($code8 - 4))}]
        if {$run eq $bent} {
            set loss [expr {$loss + 0.01}]
        }
        dict set result [join $run ,] [expr {-$loss}]
    }
    return $result
}

test plan-size {the plan measures each run once} -body {
    list [llength [trim::plan]] [llength [lsort -unique [trim::plan]]]
} -result {544 544}

test table-composed {a core whose cells add gives the table of every code pair, and its best pair} -body {
    set best [trim::search [trim::table [measured]]]
    list [dict get $best code16] [dict get $best code8] [expr {[dict get $best rms_db] < 0.005}]
} -result {2 6 1}

test table-check {a two-cell state that does not compose fails} -body {
    trim::table [measured {63 7 0}]
} -returnCodes error -match glob -result {*state 63 at 7,0 measures*}

test table-idle-check {an idle offset that does not compose fails} -body {
    trim::table [measured {15 0 0}]
} -returnCodes error -match glob -result {*state 15 at 0,0 measures*}

cleanupTests

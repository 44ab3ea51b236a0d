# Trim code search for the 16 dB and 8 dB cells

source [file join [file dirname [info script]] measure.tcl]

namespace eval trim {
    variable centre 4
    variable codes {0 1 2 3 4 5 6 7}
    variable search_temp 27.0
    variable search_vdd 1.2
    # two RMS figures closer than this are a tie
    variable tie_db 1e-6
    # largest error allowed of a composed S21 against a measured one
    variable compose_db 0.005
}

# the search is only valid at 27 C and 1.2 V
proc trim::check_conditions {temp vdd} {
    variable search_temp
    variable search_vdd
    if {![string is double -strict $temp] || ![string is double -strict $vdd]} {
        error "trim: search conditions unreadable (temperature '$temp', supply '$vdd')"
    }
    if {abs($temp - $search_temp) > 0.01} {
        error "trim: search ran at $temp C, not $search_temp C"
    }
    if {abs($vdd - $search_vdd) > 0.001} {
        error "trim: search ran at $vdd V, not $search_vdd V"
    }
}

proc trim::distance {code16 code8} {
    variable centre
    return [expr {abs($code16 - $centre) + abs($code8 - $centre)}]
}

# table: dict "code16,code8" -> S21 of the 64 states at the search frequency.
# Returns a dict with code16, code8 and rms_db of the code pair of least RMS
# error; a tie goes to the pair nearer 100/100, then to the lower codes.
proc trim::search {table} {
    variable codes
    variable tie_db
    set best {}
    foreach code16 $codes {
        foreach code8 $codes {
            set key $code16,$code8
            if {![dict exists $table $key]} {
                error "trim: code pair $key was not measured"
            }
            set rms [measure::rms [measure::errors [dict get $table $key]]]
            set candidate [dict create code16 $code16 code8 $code8 rms_db $rms]
            if {$best eq ""} {
                set best $candidate
                continue
            }
            set difference [expr {$rms - [dict get $best rms_db]}]
            if {$difference < -$tie_db} {
                set best $candidate
            } elseif {abs($difference) <= $tie_db
                      && [distance $code16 $code8]
                         < [distance [dict get $best code16] [dict get $best code8]]} {
                set best $candidate
            }
        }
    }
    if {[dict size $table] != [llength $codes] * [llength $codes]} {
        error "trim: table holds [dict size $table] code pairs, expected [expr {[llength $codes] ** 2}]"
    }
    return $best
}

# code as three bits, most significant first
proc trim::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "trim: code '$code' is not 0 to 7"
    }
    return [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

# The states that a search measures, as {state code16 code8} triples.
#
# A trim segment conducts only while its cell's shunt switch is on, so a
# cell's code is measured in full only in the states where that cell
# attenuates. While the cell is idle its code still moves S21 by a few
# millidecibels through the segment switches' capacitance, and that idle
# offset is measured once, in state 0. Every other S21 is composed in dB from
# these runs, and the plan adds check runs that hold the composition to
# compose_db: state 0 and the single-cell states at the extreme codes of the
# idle cell, and the two-cell states at the four extreme code pairs.
proc trim::plan {} {
    variable codes
    variable centre
    set plan {}
    for {set state 0} {$state < 64} {incr state} {
        lappend plan [list $state $centre $centre]
    }
    foreach code $codes {
        if {$code == $centre} continue
        lappend plan [list 0 $code $centre] [list 0 $centre $code]
        for {set state 1} {$state < 64} {incr state} {
            if {($state >> 5) & 1} {
                lappend plan [list $state $code $centre]
            }
            if {($state >> 4) & 1} {
                lappend plan [list $state $centre $code]
            }
        }
    }
    foreach check [checks] {
        lappend plan $check
    }
    return $plan
}

# check runs, {state code16 code8} each
proc trim::checks {} {
    set low [lindex $trim::codes 0]
    set high [lindex $trim::codes end]
    set centre $trim::centre
    set result {}
    foreach state {0 1 15} {
        lappend result [list $state $low $low] [list $state $high $high]
    }
    foreach code [list $low $high] {
        lappend result [list 32 $centre $code] [list 16 $code $centre]
    }
    foreach state {48 63} {
        foreach pair [list [list $low $low] [list $high $high] [list $low $high] [list $high $low]] {
            lappend result [list $state {*}$pair]
        }
    }
    return $result
}

# S21 in dB of a state at a code pair, composed from the runs of a plan
proc trim::state_db {measured state code16 code8} {
    variable centre
    set on16 [expr {($state >> 5) & 1}]
    set on8 [expr {($state >> 4) & 1}]
    set base [Lookup $measured $state $centre $centre]
    set reference [Lookup $measured 0 $centre $centre]
    if {$on16} {
        set move16 [expr {[Lookup $measured $state $code16 $centre] - $base}]
    } else {
        set move16 [expr {[Lookup $measured 0 $code16 $centre] - $reference}]
    }
    if {$on8} {
        set move8 [expr {[Lookup $measured $state $centre $code8] - $base}]
    } else {
        set move8 [expr {[Lookup $measured 0 $centre $code8] - $reference}]
    }
    return [expr {$base + $move16 + $move8}]
}

proc trim::Lookup {measured state code16 code8} {
    set key $state,$code16,$code8
    if {![dict exists $measured $key]} {
        error "trim: state $state at code pair $code16,$code8 was not measured"
    }
    return [dict get $measured $key]
}

# measured: dict "state,code16,code8" -> S21 in dB. Checks the composition,
# then returns the table that trim::search takes (S21 as real magnitudes).
proc trim::table {measured} {
    variable codes
    variable compose_db
    variable compose_worst 0.0
    foreach check [checks] {
        lassign $check state code16 code8
        set measuredDb [Lookup $measured $state $code16 $code8]
        set composedDb [state_db $measured $state $code16 $code8]
        set compose_worst [expr {max($compose_worst, abs($measuredDb - $composedDb))}]
        if {abs($measuredDb - $composedDb) > $compose_db} {
            error [format "trim: state %d at %d,%d measures %.4f dB, composed %.4f dB (limit %g dB)" \
                       $state $code16 $code8 $measuredDb $composedDb $compose_db]
        }
    }
    set table [dict create]
    foreach code16 $codes {
        foreach code8 $codes {
            set row {}
            for {set state 0} {$state < 64} {incr state} {
                lappend row [list [expr {pow(10, [state_db $measured $state $code16 $code8] / 20.0)}] 0.0]
            }
            dict set table $code16,$code8 $row
        }
    }
    return $table
}

# Trim code search for the 16 dB and 8 dB cells

source [file join [file dirname [info script]] measure.tcl]

namespace eval trim {
    variable centre 4
    variable codes {0 1 2 3 4 5 6 7}
    variable search_temp 27.0
    variable search_vdd 1.2
    # two RMS figures closer than this are a tie
    variable tie_db 1e-6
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

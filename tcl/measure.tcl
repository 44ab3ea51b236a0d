# S-parameter arithmetic, amplitude error, RMS and worst-case picks

source [file join [file dirname [info script]] rawfile.tcl]

namespace eval measure {
    variable step_db 0.5
    variable states 64
}

proc measure::Complex {value} {
    if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
        || ![string is double -strict [lindex $value 1]]} {
        error "measure: '$value' is not a complex number {re im}"
    }
    return $value
}

proc measure::magnitude {value} {
    lassign [Complex $value] re im
    return [expr {hypot($re, $im)}]
}

# 20 log10 |z|; a zero magnitude has no dB value
proc measure::db {value} {
    set magnitude [magnitude $value]
    if {$magnitude <= 0.0} {
        error "measure: zero magnitude has no dB value"
    }
    return [expr {20.0 * log10($magnitude)}]
}

proc measure::phase {value} {
    lassign [Complex $value] re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# degrees into (-180, 180]
proc measure::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# return loss in dB of a reflection coefficient
proc measure::return_loss {value} {
    return [expr {-[db $value]}]
}

# error of each state: (|S21| of state 0 minus |S21| of state s) minus 0.5 s, in dB
proc measure::errors {s21} {
    variable step_db
    if {[llength $s21] < 2} {
        error "measure: need the reference state and at least one more"
    }
    set reference [db [lindex $s21 0]]
    set result {}
    set state 0
    foreach value $s21 {
        lappend result [expr {$reference - [db $value] - $step_db * $state}]
        incr state
    }
    return $result
}

proc measure::rms {values} {
    if {[llength $values] == 0} {
        error "measure: RMS of nothing"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# {value index} of the largest (max) or smallest (min) entry; the first wins a tie
proc measure::worst {values {direction max}} {
    if {[llength $values] == 0} {
        error "measure: worst of nothing"
    }
    if {$direction ni {max min}} {
        error "measure: direction must be max or min, not '$direction'"
    }
    set best ""
    set where -1
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
        if {$where < 0
            || ($direction eq "max" && $value > $best)
            || ($direction eq "min" && $value < $best)} {
            set best $value
            set where $index
        }
        incr index
    }
    return [list $best $where]
}

# largest |phase(S21_s) - phase(S21_0)|, wrapped, as {degrees state}
proc measure::phase_deviation {s21} {
    set reference [phase [lindex $s21 0]]
    set deviations {}
    foreach value $s21 {
        lappend deviations [expr {abs([wrap [expr {[phase $value] - $reference}]])}]
    }
    return [worst $deviations max]
}

# times at which values fall through level, interpolated
proc measure::falls {times values level} {
    set found {}
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set previous [lindex $values [expr {$k - 1}]]
        set value [lindex $values $k]
        if {$previous >= $level && $value < $level} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            lappend found [expr {$t0 + ($t1 - $t0) * ($previous - $level) / ($previous - $value)}]
        }
    }
    return $found
}

# transient of a whole-circuit bench as {times output gate edges}, the edges
# being the LEN falls at half its high level; fails unless there are count
proc measure::len_run {path count} {
    set plot [rawfile::plot [rawfile::read $path] "Transient*"]
    set times [rawfile::vector $plot time]
    set output [rawfile::vector $plot v(rfout)]
    set gate [rawfile::vector $plot v(gate)]
    set len [rawfile::vector $plot v(len)]
    set edges [falls $times $len [expr {[tcl::mathfunc::max {*}$len] / 2.0}]]
    if {[llength $edges] != $count} {
        error "expected $count LEN falls, found [llength $edges]"
    }
    return [list $times $output $gate $edges]
}

# Carrier amplitude and phase by I/Q demodulation over whole periods
#
# Between the simulator's time points the waveform is taken as the parabola
# through each point and its two neighbours, and each piece's product with
# cos and sin is integrated exactly. A straight line between points would
# read a tone about 1% low at 10 ps steps, and the uneven grid of a
# transient would turn that into a false amplitude change.

namespace eval envelope {
    namespace export iq track
}

# coefficients {a b c} of v = a + b u + c u^2, u = t - times(k), on segment k
proc envelope::Piece {times values k} {
    set count [llength $times]
    set t0 [lindex $times $k]
    set t1 [lindex $times [expr {$k + 1}]]
    set v0 [lindex $values $k]
    set v1 [lindex $values [expr {$k + 1}]]
    set h1 [expr {$t1 - $t0}]
    if {$h1 <= 0.0} {
        return [list $v0 0.0 0.0]
    }
    set d1 [expr {($v1 - $v0) / $h1}]
    if {$k + 2 < $count && [lindex $times [expr {$k + 2}]] > $t1} {
        set h2 [expr {[lindex $times [expr {$k + 2}]] - $t1}]
        set d2 [expr {(([lindex $values [expr {$k + 2}]] - $v1) / $h2 - $d1) / ($h1 + $h2)}]
        return [list $v0 [expr {$d1 - $d2 * $h1}] $d2]
    }
    if {$k > 0 && [lindex $times [expr {$k - 1}]] < $t0} {
        set h0 [expr {$t0 - [lindex $times [expr {$k - 1}]]}]
        set d2 [expr {($d1 - ($v0 - [lindex $values [expr {$k - 1}]]) / $h0) / ($h0 + $h1)}]
        return [list $v0 [expr {$d1 + $d2 * $h0}] $d2]
    }
    return [list $v0 $d1 0.0]
}

# exact integrals of a piece times cos and sin from times(k) to times(k) + span
proc envelope::Integral {start span piece omega} {
    lassign $piece a b c
    set integralCos 0.0
    set integralSin 0.0
    foreach u [list 0.0 $span] sign {-1.0 1.0} {
        set angle [expr {$omega * ($start + $u)}]
        set sine [expr {sin($angle)}]
        set cosine [expr {cos($angle)}]
        set w1 $omega
        set w2 [expr {$omega * $omega}]
        set w3 [expr {$w2 * $omega}]
        set integralCos [expr {$integralCos + $sign * ($a * $sine / $w1
            + $b * ($u * $sine / $w1 + $cosine / $w2)
            + $c * ($u * $u * $sine / $w1 + 2.0 * $u * $cosine / $w2 - 2.0 * $sine / $w3))}]
        set integralSin [expr {$integralSin + $sign * (-$a * $cosine / $w1
            + $b * (-$u * $cosine / $w1 + $sine / $w2)
            + $c * (-$u * $u * $cosine / $w1 + 2.0 * $u * $sine / $w2 + 2.0 * $cosine / $w3))}]
    }
    return [list $integralCos $integralSin]
}

# cumulative integrals of v*cos(wt) and v*sin(wt) at every time point
proc envelope::Cumulative {times values omega} {
    set cosine {0.0}
    set sine {0.0}
    set sumCos 0.0
    set sumSin 0.0
    set count [llength $times]
    for {set k 0} {$k < $count - 1} {incr k} {
        set span [expr {[lindex $times [expr {$k + 1}]] - [lindex $times $k]}]
        if {$span > 0.0} {
            set pair [Integral [lindex $times $k] $span [Piece $times $values $k] $omega]
            set sumCos [expr {$sumCos + [lindex $pair 0]}]
            set sumSin [expr {$sumSin + [lindex $pair 1]}]
        }
        lappend cosine $sumCos
        lappend sine $sumSin
    }
    return [list $cosine $sine]
}

# index k with times(k) <= t < times(k+1)
proc envelope::Locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# cumulative integrals at an arbitrary time inside the data
proc envelope::At {times values cumulative omega t} {
    set k [Locate $times $t]
    if {$k >= [llength $times] - 1} {
        set k [expr {[llength $times] - 2}]
    }
    set start [lindex $times $k]
    set pair [Integral $start [expr {$t - $start}] [Piece $times $values $k] $omega]
    return [list [expr {[lindex $cumulative 0 $k] + [lindex $pair 0]}] \
                 [expr {[lindex $cumulative 1 $k] + [lindex $pair 1]}]]
}

proc envelope::Check {times values t0 t1} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "envelope: need at least two time points and as many values"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "envelope: window $t0 to $t1 lies outside the data ([lindex $times 0] to [lindex $times end])"
    }
}

proc envelope::Result {cosine sine duration} {
    set inPhase [expr {2.0 * $cosine / $duration}]
    set quadrature [expr {2.0 * $sine / $duration}]
    set amplitude [expr {hypot($inPhase, $quadrature)}]
    set phase [expr {atan2(-$quadrature, $inPhase) * 180.0 / acos(-1)}]
    return [list $amplitude $phase]
}

# {amplitude phase_deg} of the component at frequency over whole periods in [t0, t1]
proc envelope::iq {times values frequency t0 t1} {
    set periods [expr {int(floor(($t1 - $t0) * $frequency + 1e-9))}]
    if {$periods < 1} {
        error "envelope: window $t0 to $t1 holds no whole period at $frequency Hz"
    }
    set end [expr {$t0 + $periods / double($frequency)}]
    Check $times $values $t0 $end
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set cumulative [Cumulative $times $values $omega]
    set start [At $times $values $cumulative $omega $t0]
    set stop [At $times $values $cumulative $omega $end]
    return [Result [expr {[lindex $stop 0] - [lindex $start 0]}] \
                [expr {[lindex $stop 1] - [lindex $start 1]}] [expr {$end - $t0}]]
}

# sliding windows of whole periods, stepped by one period: {t_centre amplitude} each
proc envelope::track {times values frequency t0 t1 periods} {
    if {$periods < 1} {
        error "envelope: a window needs at least one period"
    }
    set period [expr {1.0 / $frequency}]
    set span [expr {$periods * $period}]
    if {$t0 + $span > $t1 * (1 + 1e-12)} {
        error "envelope: window $t0 to $t1 is shorter than $periods periods"
    }
    Check $times $values $t0 $t1
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set cumulative [Cumulative $times $values $omega]
    set result {}
    set steps [expr {int(floor(($t1 - $t0 - $span) / $period + 1e-9))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set start [expr {$t0 + $step * $period}]
        set stop [expr {$start + $span}]
        set a [At $times $values $cumulative $omega $start]
        set b [At $times $values $cumulative $omega $stop]
        set pair [Result [expr {[lindex $b 0] - [lindex $a 0]}] \
                      [expr {[lindex $b 1] - [lindex $a 1]}] $span]
        lappend result [list [expr {$start + $span / 2.0}] [lindex $pair 0]]
    }
    return $result
}

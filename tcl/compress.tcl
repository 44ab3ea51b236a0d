#!/usr/bin/env tclsh
# Compress bench: gain at +3 dBm available against gain at -20 dBm, 8.4 GHz

set here [file dirname [file normalize [info script]]]
source [file join $here rawfile.tcl]
source [file join $here envelope.tcl]
source [file join $here measure.tcl]

namespace eval compress {
    variable frequency 8.4e9
    variable small_dbm -20
    variable large_dbm 3
    variable reference 0
    variable maximum 63
    variable printed {32 48}

    # The gate RC settles within about 1 ns at typical, and windows up to 10 ns
    # moved the +3 dBm gain by less than 0.005 dB.
    variable window {1.5e-9 3.5e-9}
}

# gain in dB from the source's open-circuit voltage to RFOUT
proc compress::gain_db {plot} {
    variable frequency
    variable window
    lassign $window t0 t1
    set times [rawfile::vector $plot time]
    set source [lindex [envelope::iq $times [rawfile::vector $plot v(source)] $frequency $t0 $t1] 0]
    set output [lindex [envelope::iq $times [rawfile::vector $plot v(rfout)] $frequency $t0 $t1] 0]
    if {!($source > 0.0) || !($output > 0.0)} {
        error "no tone in plot '[dict get $plot title]'"
    }
    return [expr {20.0 * log10($output / $source)}]
}

# {state {drive gain_db ...} ...} from plots titled "state S drive D"
proc compress::gains {plots} {
    variable small_dbm
    variable large_dbm
    set gains [dict create]
    foreach plot $plots {
        set title [dict get $plot title]
        if {![regexp {^state (\d+) drive (-?\d+)$} $title -> state drive]} {
            error "unexpected plot '$title'"
        }
        if {[dict exists $gains $state $drive]} {
            error "two runs of state $state at $drive dBm"
        }
        dict set gains $state $drive [gain_db $plot]
    }
    dict for {state levels} $gains {
        foreach drive [list $small_dbm $large_dbm] {
            if {![dict exists $levels $drive]} {
                error "state $state has no run at $drive dBm"
            }
        }
    }
    return $gains
}

# |large-drive gain - small-drive gain| of each state; compression and expansion both count
proc compress::deviations {gains} {
    variable small_dbm
    variable large_dbm
    set result [dict create]
    dict for {state levels} $gains {
        dict set result $state [expr {abs([dict get $levels $large_dbm] - [dict get $levels $small_dbm])}]
    }
    return $result
}

# {ref max other state_32 ...} in dB from the bench's raw file
proc compress::measure {path} {
    variable reference
    variable maximum
    variable printed
    set deviations [deviations [gains [rawfile::read $path]]]
    foreach state [concat $reference $maximum $printed] {
        if {![dict exists $deviations $state]} {
            error "no run of state $state"
        }
    }
    set others [dict values [dict remove $deviations $reference $maximum]]
    set figures [dict create ref [dict get $deviations $reference] max [dict get $deviations $maximum] \
                     other [lindex [measure::worst $others max] 0]]
    foreach state $printed {
        dict set figures state_$state [dict get $deviations $state]
    }
    return $figures
}

proc compress::main {arguments} {
    set path [rawfile::bench_file compress.raw $arguments]
    set figures [measure $path]
    puts [format "gain_dev_ref_db = %.4f" [dict get $figures ref]]
    puts [format "gain_dev_max_db = %.4f" [dict get $figures max]]
    puts [format "gain_dev_other_db = %.4f" [dict get $figures other]]
    foreach state $compress::printed {
        puts [format "gain_dev_state%d_db = %.4f" $state [dict get $figures state_$state]]
    }
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    compress::main $argv
}

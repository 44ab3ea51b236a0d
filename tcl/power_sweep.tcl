#!/usr/bin/env tclsh
# Power sweep: gain change against available input power, and the input at 1 dB of change

set here [file dirname [file normalize [info script]]]
source [file join $here compress.tcl]

namespace eval power_sweep {
    variable limit_db 1.0
}

# input in dBm where the gain change first reaches the limit, by linear interpolation; "" if never
proc power_sweep::crossing {levels} {
    variable limit_db
    set small [dict get $levels $compress::small_dbm]
    set previous ""
    foreach drive [lsort -real [dict keys $levels]] {
        set change [expr {abs([dict get $levels $drive] - $small)}]
        if {$change >= $limit_db} {
            if {$previous eq ""} {
                return $drive
            }
            lassign $previous drive0 change0
            return [expr {$drive0 + ($limit_db - $change0) * ($drive - $drive0) / ($change - $change0)}]
        }
        set previous [list $drive $change]
    }
    return ""
}

proc power_sweep::main {arguments} {
    set path [rawfile::bench_file power_sweep.raw $arguments]
    set gains [compress::gains [rawfile::read $path]]
    set table [file join [file dirname $path] power_sweep.dat]
    set channel [open $table w]
    puts $channel "# state drive_dbm gain_change_db"
    dict for {state levels} $gains {
        set small [dict get $levels $compress::small_dbm]
        foreach drive [lsort -real [dict keys $levels]] {
            puts $channel [format "%d %g %.5f" $state $drive [expr {[dict get $levels $drive] - $small}]]
        }
        # two blank lines end a gnuplot data set
        puts $channel "\n"
        set highest [lindex [lsort -real [dict keys $levels]] end]
        puts [format "gain_change_state%d_at_%s_dbm_db = %.4f" $state $highest \
                  [expr {[dict get $levels $highest] - $small}]]
        set crossing [crossing $levels]
        if {$crossing eq ""} {
            puts "state $state: gain change under 1 dB up to $highest dBm"
        } else {
            puts [format "input_1db_state%d_dbm = %.2f" $state $crossing]
        }
    }
    close $channel
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {power_sweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

# Shared set-up for the Tcl tests

package require tcltest
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]

# a fresh folder under build/tests
proc scratch {name} {
    set directory [file join $::root build tests $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# run a deck from tests/cases in a folder, with the kit's compiled models
proc run_deck {deck directory} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $osdi $model.osdi]"
    }
    close $channel
    file copy -force [file join $::cases $deck] $directory
    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck >& [file rootname $deck].log} message]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
}

# copy of a file cut to a share of its length
proc truncated_copy {source target share} {
    set channel [open $source rb]
    set bytes [read $channel]
    close $channel
    set channel [open $target wb]
    puts -nonewline $channel [string range $bytes 0 [expr {int([string length $bytes] * $share)}]]
    close $channel
    return $target
}

# binary raw file as ngspice writes it, one plot a {plotname names columns}; a complex
# plot's values are {re im} pairs
proc write_raw {path plots} {
    set channel [open $path wb]
    foreach plot $plots {
        lassign $plot plotname names columns
        set complex [expr {[llength [lindex $columns 0 0]] == 2}]
        set count [llength [lindex $columns 0]]
        puts -nonewline $channel "Title: synthetic\nDate: none\nPlotname: $plotname\n"
        puts -nonewline $channel "Flags: [expr {$complex ? "complex" : "real"}]\n"
        puts -nonewline $channel "No. Variables: [llength $names]\nNo. Points: $count\nVariables:\n"
        foreach name $names index [lsearch -all $names *] {
            puts -nonewline $channel "\t$index\t$name\t[expr {$name eq "time" ? "time" : "voltage"}]\n"
        }
        puts -nonewline $channel "Binary:\n"
        for {set point 0} {$point < $count} {incr point} {
            foreach column $columns {
                puts -nonewline $channel [binary format q* [lindex $column $point]]
            }
        }
    }
    close $channel
    return $path
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl characteristics.tcl]

# the five lines of one parameter's row in the table
proc row_of {text parameter} {
    set lines [split $text \n]
    set first [lsearch -exact $lines "   * - $parameter"]
    if {$first < 0} {
        error "no row '$parameter'"
    }
    set result {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$first + 5}]] {
        lappend result [string trim [string range $line 7 end]]
    }
    return $result
}

test known-values {min, typical and max over the corners; samples left out} -body {
    lassign [characteristics::read_values [file join $::cases values_known.csv]] values units
    set text [characteristics::table $values $units "a known run"]
    list [row_of $text {Insertion loss, reference state}] [row_of $text {Supply current, CLK stopped}]
} -result {{{8.4 GHz} 6.50 7.50 8.50 dB} {{1.2 V} {} 1.25 {} uA}}

test garbled {a line with a missing field fails} -body {
    characteristics::read_values [file join $::cases values_garbled.csv]
} -returnCodes error -result {characteristics: unparsed line 'insertion_loss,tt,7.5 dB,schematic'}

test missing {a missing file fails} -body {
    characteristics::read_values [file join $::cases no_such_values.csv]
} -returnCodes error -match glob -result {characteristics: cannot read *}

cleanupTests

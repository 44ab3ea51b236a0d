# The six RF cells' netlists as every bench simulates them

namespace eval cells {
    variable names {att16_pi att8_pi att4_pi att2_bt att1_bt att05_bt}

    # Drawn cells enter as their finger-merged extractions, the others as schematics.
    variable drawn {att16_pi att8_pi}
}

proc cells::netlist {root cell} {
    variable drawn
    if {$cell in $drawn} {
        set path [file join $root build merged $cell.spice]
    } else {
        set path [file join $root build xschem $cell.spice]
    }
    if {![file exists $path]} {
        error "$path is missing; run make build first"
    }
    return $path
}

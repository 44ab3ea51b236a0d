source [file join [file dirname [info script]] support.tcl]
source [file join $::root tcl rc_compare.tcl]

set extraction {* extracted
.subckt att16_pi RFA RFB A VSS
X0 RFA n1 VSS rppd l=3.8u w=0.5u postsim=1
Rw0 n1 n2 1.5
C0 n2 VSS 0.4f
Rw1 n2 RFB 20
.ends}

# complex S21 from its level in dB and its phase in degrees
proc polar {db degrees} {
    set magnitude [expr {pow(10, $db / 20.0)}]
    set angle [expr {$degrees * acos(-1) / 180}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# reference and attenuation states of the three netlists, each a pair of {dB degrees}
proc states {c rc merged} {
    set reference [dict create]
    set attenuation [dict create]
    foreach vector {s_2_1 s_4_3 s_6_5} pair [list $c $rc $merged] {
        dict set reference $vector [polar {*}[lindex $pair 0]]
        dict set attenuation $vector [polar {*}[lindex $pair 1]]
    }
    list $reference $attenuation
}

proc rounded {figures names} {
    lmap name $names {format %.4f [dict get $figures $name]}
}

# renaming

test rename-scales-wiring {R lines scaled, the kit's resistor and the capacitor left alone} -body {
    lassign [rc_compare::rename $extraction att16_pi cell_rc 2.2] text ports resistors
    list $ports $resistors [lrange [split $text \n] 1 end]
} -result {{RFA RFB A VSS} 2 {{.subckt cell_rc RFA RFB A VSS} {X0 RFA n1 VSS rppd l=3.8u w=0.5u postsim=1} {Rw0 n1 n2 3.3000000000000003} {C0 n2 VSS 0.4f} {Rw1 n2 RFB 44.0} .ends}}

test rename-unscaled {at a scale of 1 the values stay} -body {
    lindex [split [lindex [rc_compare::rename $extraction att16_pi cell_c 1.0] 0] \n] 5
} -result {Rw1 n2 RFB 20.0}

test rename-garbled-resistor {an R line without a plain value fails} -body {
    rc_compare::rename [string map {{Rw0 n1 n2 1.5} {Rw0 n1 n2 1.5k}} $extraction] att16_pi cell_rc 2.2
} -returnCodes error -result {rc_compare: unexpected resistor line 'Rw0 n1 n2 1.5k'}

test rename-short-resistor {an R line without a value fails} -body {
    rc_compare::rename [string map {{Rw1 n2 RFB 20} {Rw1 n2 RFB}} $extraction] att16_pi cell_rc 2.2
} -returnCodes error -match glob -result {*unexpected resistor line*}

test rename-second-subcircuit {a second subcircuit fails} -body {
    rc_compare::rename "$extraction\n.subckt att8_pi RFA RFB A VSS\n.ends" att16_pi cell_rc 2.2
} -returnCodes error -match glob -result {*a second subcircuit (att8_pi)*}

test rename-same-name-twice {the cell's subcircuit twice fails} -body {
    rc_compare::rename "$extraction\n$extraction" att16_pi cell_rc 2.2
} -returnCodes error -match glob -result {*a second subcircuit att16_pi*}

test rename-missing-subcircuit {a netlist without the cell fails} -body {
    rc_compare::rename "* extracted\nRw0 a b 1.0\n" att16_pi cell_rc 2.2
} -returnCodes error -result {rc_compare: no subcircuit att16_pi in the netlist}

test rename-other-cell {a netlist of another cell fails} -body {
    rc_compare::rename [string map {att16_pi att8_pi} $extraction] att16_pi cell_rc 2.2
} -returnCodes error -match glob -result {*subcircuit (att8_pi)*}

test read-missing-file {a missing extraction fails} -body {
    rc_compare::read_file [file join $::cases no_such_cell.spice]
} -returnCodes error -match glob -result {*cannot read*}

# figures from known S21

test figures-rc-worse {RC netlist with more loss and a lighter step; the loss sets coarse} -body {
    set figures [rc_compare::figures {*}[states {{-1.00 -20} {-17.00 -5}} {{-1.30 -22} {-17.20 -6.5}} \
                                              {{-1.10 -21} {-17.05 -5.5}}]]
    rounded $figures {c_ref_loss_db rc_ref_loss_db merged_ref_loss_db c_step_db rc_step_db merged_step_db
        c_phase_step_deg rc_phase_step_deg ref_loss_delta_db step_delta_db phase_step_delta_deg coarse_db}
} -result {1.0000 1.3000 1.1000 16.0000 15.9000 15.9500 15.0000 15.5000 0.3000 -0.1000 0.5000 0.3000}

# phases across 180 degrees, so that the phase steps wrap
test figures-rc-better {RC netlist with less loss and a heavier step; the step sets coarse} -body {
    set figures [rc_compare::figures {*}[states {{-1.30 174} {-17.60 -170.5}} {{-1.20 175} {-17.90 -168}} \
                                              {{-1.30 174} {-17.60 -170.5}}]]
    rounded $figures {c_step_db rc_step_db c_phase_step_deg rc_phase_step_deg merged_phase_step_deg
        ref_loss_delta_db step_delta_db phase_step_delta_deg coarse_db}
} -result {16.3000 16.7000 15.5000 17.0000 15.5000 -0.1000 0.4000 1.5000 0.4000}

# known cell through ngspice

# S21 of a series resistance r, then a shunt conductance g with 150 fF, between 50 ohm
# ports at 8.4 GHz: 2 / (2 + Z Y + Z / 50 + 50 Y)
proc closed_form {r g} {
    set b [expr {2 * acos(-1) * 8.4e9 * 150e-15}]
    set real [expr {2 + $r * $g + $r / 50.0 + 50 * $g}]
    set imaginary [expr {$r * $b + 50 * $b}]
    set magnitude [expr {2 / hypot($real, $imaginary)}]
    list [expr {20 * log10($magnitude)}] [expr {-atan2($imaginary, $real) * 180 / acos(-1)}]
}

test known-cell {a known cell and its RC twin through ngspice at the bench's scale} -body {
    set work [scratch rc_compare_known]
    set channel [open [file join $work header.spice] w]
    puts $channel "* kit stand-in: the test cells' resistor, and the signed-off cell"
    puts $channel ".subckt rkit a b vss r=100\nR0 a b {r}\n.ends rkit"
    puts $channel ".include [file join $::cases rc_cell_c.spice]"
    close $channel
    close [open [file join $work cells.spice] w]
    array set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $work
    set ::env(SIGNOFF_HEADER) [file join $work header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $work cells.spice]
    set ::env(SIGNOFF_VDD) 1.2
    set output [exec [info nameofexecutable] << "
        source [file join $::root tcl rc_compare.tcl]
        rc_compare::run [list $::root] rc_cell \$rc_compare::scale [list [file join $::cases rc_cell_c.spice]] \
            [list [file join $::cases rc_cell_rc.spice]]
    "]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            set figure($name) $value
        }
    }

    lassign [closed_form 40 0] c_on c_on_phase
    lassign [closed_form 40 0.02] c_off c_off_phase
    lassign [closed_form 51 0] rc_on rc_on_phase
    lassign [closed_form 51 0.02] rc_off rc_off_phase
    set loss [expr {$rc_on - $c_on}]
    set step [expr {($rc_on - $rc_off) - ($c_on - $c_off)}]
    set phase [expr {($rc_off_phase - $rc_on_phase) - ($c_off_phase - $c_on_phase)}]
    list $figure(wiring_resistors) $figure(resistor_scale) \
        [near $figure(c_ref_loss_db) [expr {-$c_on}] 2e-4] \
        [near $figure(merged_step_db) [expr {$c_on - $c_off}] 2e-4] \
        [near $figure(ref_loss_delta_db) [expr {-$loss}] 2e-4] \
        [near $figure(step_delta_db) $step 2e-4] \
        [near $figure(phase_step_delta_deg) $phase 2e-4] \
        [near $figure(coarse_db) [expr {max(abs($loss), abs($step))}] 2e-4]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env [array get saved]
} -result {1 2.2 1 1 1 1 1 1}

cleanupTests

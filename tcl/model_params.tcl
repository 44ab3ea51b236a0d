# Parameter file of the real-number model from block runs at one corner

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]
source [file join [file dirname [file normalize [info script]]] smallsig.tcl]

namespace eval model_params {
    # blocks from RFIN to RFOUT, with the subcircuit that each one simulates
    variable blocks {
        bleed_in bleed_in  stub_in stub_in  att2 att2_bt  line1 line1  att16 att16_pi
        line2 line2  att1 att1_bt  line3 line3  att8 att8_pi  line4 line4
        att05 att05_bt  line5 line5  att4 att4_pi  stub_out stub_out  bleed_out bleed_out
    }
    variable cells {att2 att16 att1 att8 att05 att4}
    variable trimmed {att16 att8}
    variable bleeds {bleed_in bleed_out}
    variable band {7.6e9 9.1e9 16}
    variable deck model_params.sp
    variable output model_params.txt
}

proc model_params::names {} {
    variable blocks
    return [dict keys $blocks]
}

# port numbers {A B} of the block at index
proc model_params::ports {index} {
    return [list [expr {2 * $index + 1}] [expr {2 * $index + 2}]]
}

# RF nodes {A B} of the block at index; a shunt block has one, reached from both ports
proc model_params::nodes {index} {
    variable bleeds
    lassign [ports $index] a b
    if {[lindex [names] $index] in $bleeds} {
        return [list p$a p$a]
    }
    return [list p$a p$b]
}

proc model_params::frequencies {} {
    variable band
    lassign $band start stop points
    set result {}
    for {set point 0} {$point < $points} {incr point} {
        lappend result [expr {round($start + ($stop - $start) * $point / ($points - 1))}]
    }
    return $result
}

proc model_params::trim_pins {block} {
    set weight [string range $block 3 end]
    return [list t${weight}_2 t${weight}_1 t${weight}_0]
}

# every block between its own pair of 50 ohm ports, control and trim pins through kit buffers
proc model_params::circuit {header netlist core} {
    variable blocks
    variable cells
    variable trimmed
    variable bleeds
    set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [list "* model parameters: each block alone between 50 ohm ports"]
    lappend text ".include $header" ".include $netlist" ".include $stdcells" ".include $core"
    lappend text "" "* supply"
    lappend text "Vsupply vdd 0 dc {vdd}"

    lappend text "" "* control pins through kit buffers"
    lappend text "Vstate state_drive 0 dc 0"
    foreach block $cells {
        lappend text "Xbuf_$block a_$block state_drive vdd 0 sg13g2_buf_1"
    }
    lappend text "" "* trim pins through kit buffers, the same code on both trimmed cells"
    foreach bit {2 1 0} {
        lappend text "Vcode_$bit code_${bit}_drive 0 dc 0"
    }
    foreach block $trimmed {
        foreach pin [trim_pins $block] bit {2 1 0} {
            lappend text "Xbuf_$pin $pin code_${bit}_drive vdd 0 sg13g2_buf_1"
        }
    }

    # Each port is a source behind 50 ohm, so that every block is measured at once
    # in one .ac run. ngspice's sp analysis took minutes with 30 ports in one circuit.
    lappend text "" "* blocks and ports"
    set index 0
    dict for {block subcircuit} $blocks {
        lassign [ports $index] a b
        lassign [nodes $index] node_a node_b
        if {$block in $bleeds} {
            lappend text "X$block $node_a 0 $subcircuit"
        } elseif {$block in $trimmed} {
            lappend text "X$block $node_a $node_b a_$block [trim_pins $block] vdd 0 $subcircuit"
        } elseif {$block in $cells} {
            lappend text "X$block $node_a $node_b a_$block vdd 0 $subcircuit"
        } else {
            lappend text "X$block $node_a $node_b 0 $subcircuit"
        }
        lappend text "Vsource$a source$a 0 dc 0 ac 0" "Rport$a source$a $node_a 50"
        lappend text "Vsource$b source$b 0 dc 0 ac 0" "Rport$b source$b $node_b 50"
        incr index
    }
    return $text
}

# voltages at the ports of every block
proc model_params::vectors {} {
    set result {}
    for {set index 0} {$index < [llength [names]]} {incr index} {
        lassign [ports $index] a b
        lassign [nodes $index] node_a node_b
        lappend result v(source$a) v(source$b) v($node_a)
        if {$node_b ne $node_a} {
            lappend result v($node_b)
        }
    }
    return $result
}

# alter lines that put 1 V of open-circuit voltage on side (a or b) of every block
proc model_params::excite {side} {
    set lines {}
    for {set index 0} {$index < [llength [names]]} {incr index} {
        lassign [ports $index] a b
        lappend lines "alter vsource$a ac = [expr {$side eq "a" ? 1 : 0}]" \
            "alter vsource$b ac = [expr {$side eq "b" ? 1 : 0}]"
    }
    return $lines
}

proc model_params::deck {header netlist core} {
    variable band
    lassign $band start stop points
    set text [circuit $header $netlist $core]

    # Each run needs its operating point, which the Newton iteration does not
    # find through the buffers and drivers (see the smallsig bench).
    lappend text "" ".control" "set appendwrite" "option noopiter" {*}[smallsig::solver] "save [vectors]"
    foreach state {0 1} {
        for {set code 0} {$code < 8} {incr code} {
            # levels from the supply source's own value, which follows the corner
            lappend text "alter vstate dc = $state * @vsupply\[dc\]"
            foreach bit {2 1 0} {
                lappend text "alter vcode_$bit dc = [expr {($code >> $bit) & 1}] * @vsupply\[dc\]"
            }
            foreach side {a b} {
                lappend text {*}[excite $side] "ac lin $points $start $stop" \
                    "let state = $state" "let code = $code" "let side = [expr {$side eq "a" ? 1 : 2}]" \
                    "write model_params.raw [vectors] state code side" "destroy all"
            }
        }
    }
    lappend text "rusage time" "quit" ".endc" ".end"
    return [join $text \n]
}

proc model_params::label {plot name} {
    set value [lindex [rawfile::vector $plot $name] 0]
    return [expr {int(round([lindex $value 0]))}]
}

# complex helpers on {re im} pairs
proc model_params::ratio {value source} {
    lassign $value vr vi
    lassign $source sr si
    set denominator [expr {double($sr * $sr + $si * $si)}]
    if {$denominator == 0.0} {
        error "model_params: a port source reads zero"
    }
    return [list [expr {($vr * $sr + $vi * $si) / $denominator}] [expr {($vi * $sr - $vr * $si) / $denominator}]]
}

# S-parameters at one point from the port voltages of the two runs, each against its
# source's open-circuit voltage: S11 = 2 V1 / E - 1, S21 = 2 V2 / E
proc model_params::s_parameters {run_a run_b} {
    lassign $run_a source_a v1_a v2_a
    lassign $run_b source_b v1_b v2_b
    set s11 [ratio $v1_a $source_a]
    set s21 [ratio $v2_a $source_a]
    set s12 [ratio $v1_b $source_b]
    set s22 [ratio $v2_b $source_b]
    return [list [expr {2 * [lindex $s11 0] - 1}] [expr {2 * [lindex $s11 1]}] \
                [expr {2 * [lindex $s21 0]}] [expr {2 * [lindex $s21 1]}] \
                [expr {2 * [lindex $s12 0]}] [expr {2 * [lindex $s12 1]}] \
                [expr {2 * [lindex $s22 0] - 1}] [expr {2 * [lindex $s22 1]}]]
}

# lines of the parameter file from the runs' plots
proc model_params::lines {plots} {
    variable trimmed
    variable cells
    if {[llength $plots] != 32} {
        error "model_params: expected 32 runs, found [llength $plots]"
    }
    set runs [dict create]
    foreach plot $plots {
        set key [label $plot state],[label $plot code],[label $plot side]
        if {[dict exists $runs $key]} {
            error "model_params: two runs labelled $key"
        }
        dict set runs $key $plot
    }
    set frequencies [frequencies]
    set lines {}
    set index 0
    foreach block [names] {
        lassign [ports $index] a b
        set states [expr {$block in $cells ? {0 1} : {0}}]
        set codes [expr {$block in $trimmed ? {0 1 2 3 4 5 6 7} : {0}}]
        foreach state $states {
            foreach code $codes {
                set columns {}
                foreach side {1 2} {
                    if {![dict exists $runs $state,$code,$side]} {
                        error "model_params: no run of state $state at code $code from port $side"
                    }
                    set plot [dict get $runs $state,$code,$side]
                    set axis [rawfile::vector $plot frequency]
                    if {[llength $axis] != [llength $frequencies]} {
                        error "model_params: run $state,$code,$side has [llength $axis] points"
                    }
                    foreach value $axis frequency $frequencies {
                        if {abs([lindex $value 0] - $frequency) > 1.0} {
                            error "model_params: run $state,$code,$side has a point at [lindex $value 0] Hz"
                        }
                    }
                    set source [rawfile::vector $plot v(source[expr {$side == 1 ? $a : $b}])]
                    lassign [nodes $index] node_a node_b
                    lappend columns [list $source [rawfile::vector $plot v($node_a)] [rawfile::vector $plot v($node_b)]]
                }
                lassign $columns from_a from_b
                for {set point 0} {$point < [llength $frequencies]} {incr point} {
                    set run_a [lmap column $from_a {lindex $column $point}]
                    set run_b [lmap column $from_b {lindex $column $point}]
                    set line [format "%s %d %d %.0f" $block $state $code [lindex $frequencies $point]]
                    foreach value [s_parameters $run_a $run_b] {
                        append line [format " %.9e" $value]
                    }
                    lappend lines $line
                }
            }
        }
        incr index
    }
    return $lines
}

# block runs in directory; returns the path of the parameter file
proc model_params::write {header netlist core directory} {
    variable deck
    variable output
    foreach path [list $header $netlist $core] {
        if {![file readable $path]} {
            error "model_params: cannot read $path"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "model_params: PDK_ROOT is not set"
    }
    set header [file normalize $header]
    set netlist [file normalize $netlist]
    set core [file normalize $core]
    set directory [file normalize $directory]

    set here [pwd]
    cd $directory
    set status [catch {
        file delete -force model_params.raw $output
        smallsig::spiceinit $directory
        set channel [open $deck w]
        puts $channel [model_params::deck $header $netlist $core]
        close $channel
        smallsig::simulate $deck model_params.log model_params
        set lines [lines [rawfile::read model_params.raw]]
        set channel [open $output w]
        puts $channel "# CIELO-STEP model parameters, written by tcl/model_params.tcl"
        puts $channel "# header $header"
        puts $channel "# netlist $netlist"
        puts $channel "# core $core"
        puts $channel "# BLOCK STATE CODE FREQUENCY_HZ S11RE S11IM S21RE S21IM S12RE S12IM S22RE S22IM, 50 ohm"
        puts $channel [join $lines \n]
        close $channel
    } message options]
    cd $here
    if {$status} {
        return -options $options $message
    }
    return [file join $directory $output]
}

# tclsh tcl/model_params.tcl HEADER NETLIST CORE DIRECTORY, for a parameter file outside the benches
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: model_params.tcl HEADER NETLIST CORE DIRECTORY"
        exit 2
    }
    if {[catch {puts [model_params::write {*}$argv]} message]} {
        puts stderr $message
        exit 1
    }
}

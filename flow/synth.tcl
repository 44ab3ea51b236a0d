# Synthesis of cielo_step_ctrl to sg13g2_stdcell, with a SPICE view for the transistor benches

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set stdcell $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kit_spice $stdcell/spice/sg13g2_stdcell.spice
set out $root/build/ctrl
set top cielo_step_ctrl
set spice_ports {DIN CLK LEN RST A5 A4 A3 A2 A1 A0 SDO}
file mkdir $out

# synthesis
yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/$top.sv
yosys hierarchy -check -top $top
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# ties and port buffers
# An output port tied straight to a net or constant would need an ideal source in SPICE,
# so every such connection gets a kit buffer or tie cell.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/$top.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $out/$top.v

# kit port orders
set kit_ports [dict create]
set stream [open $kit_spice]
while {[gets $stream line] >= 0} {
    if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        dict set kit_ports $cell [string trim $ports]
    }
}
close $stream

proc node_name {name} {
    set name [string trim [string trimleft [string trim $name] "\\"]]
    if {[regexp {^A\[(\d)\]$} $name -> bit]} {
        return A$bit
    }
    return [string map {[ _ ] "" . _} $name]
}

# netlist to SPICE
set stream [open $out/$top.v]
set verilog [read $stream]
close $stream
regsub -all {/\*.*?\*/} $verilog {} verilog

set module_ports {}
foreach {- direction msb lsb name} [regexp -all -inline {(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;} $verilog] {
    if {$msb eq ""} {
        lappend module_ports $name
    } else {
        for {set bit $msb} {$bit >= $lsb} {incr bit -1} {
            lappend module_ports $name$bit
        }
    }
}
if {[lsort $module_ports] ne [lsort $spice_ports]} {
    error "netlist ports {$module_ports} differ from {$spice_ports}"
}

set lines [list "* $top, synthesised to sg13g2_stdcell by flow/synth.tcl" ".subckt $top $spice_ports VDD VSS"]
set count 0
foreach {- cell instance body} [regexp -all -inline {\n\s*(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\);} $verilog] {
    if {![dict exists $kit_ports $cell]} {
        error "$cell is not in $kit_spice"
    }
    set pins [dict create]
    foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
        dict set pins $pin [node_name $net]
    }
    set nodes {}
    foreach port [dict get $kit_ports $cell] {
        switch -- $port {
            VDD - VSS { lappend nodes $port }
            default {
                if {![dict exists $pins $port]} {
                    error "$instance ($cell) leaves its pin $port open"
                }
                lappend nodes [dict get $pins $port]
                dict unset pins $port
            }
        }
    }
    if {[dict size $pins]} {
        error "$instance ($cell) has pins [dict keys $pins] that the kit cell lacks"
    }
    lappend lines "X[string trim [node_name $instance] _] $nodes $cell"
    incr count
}
if {$count == 0} {
    error "no kit cell found in $out/$top.v"
}
lappend lines ".ends $top"

set stream [open $out/$top.spice w]
puts $stream [join $lines \n]
close $stream
puts "wrote $out/$top.spice with $count cells"

# 16 dB Pi cell of CIELO-STEP, drawn with the kit's device generators
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/att16_pi.tcl OUT.gds

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/att16_pi.gds}

drc off
cellname create att16_pi
load att16_pi

# cell size and rows; the cell grows with Cc
set cc_size 9.75
set unit_length 3.8
set rp_length 3.34
set W [expr {61.6 + $cc_size}]
set band_y -3.0
set chain_y 4.3
set rf_bus_y 8.2
set row_y 9.2
set arm_bus_y 21.6
set gate_lines {23.0 23.8 24.6 25.4}
set rhigh_y 27.0

# geometry helpers: arm b is arm a turned by 180 degrees about the cell's centre
set turn 0
proc T {x y} {
    if {$::turn} {return [list [expr {$::W - $x}] [expr {-$y}]]}
    return [list $x $y]
}
proc um {v} {return [format %.3fum $v]}
proc rect {layer x1 y1 x2 y2} {
    lassign [T $x1 $y1] a b
    lassign [T $x2 $y2] c d
    box [um [expr {min($a,$c)}]] [um [expr {min($b,$d)}]] [um [expr {max($a,$c)}]] [um [expr {max($b,$d)}]]
    paint $layer
}
proc square {layer x y half} {rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]}

proc place {name device cx cy rotation args} {
    lassign [T $cx $cy] x y
    if {$::turn} {set rotation [expr {($rotation + 180) % 360}]}
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$rotation != 0} {rotate $rotation}
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# via stack between metal levels, centred on (x, y)
proc stack {x y from to} {
    set names {- metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    for {set level $from} {$level <= $to} {incr level} {
        set half [expr {$level >= 5 ? 1.3 : 0.5}]
        square [lindex $names $level] $x $y $half
    }
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {$level == 6 ? 1.0 : ($level == 5 ? 0.6 : 0.3)}]
        square via$level $x $y $half
    }
}

# one cut between two neighbouring metals, with small pads
proc small_via {x y level} {
    set names {- metal1 metal2 metal3 metal4 metal5}
    square [lindex $names $level] $x $y 0.25
    square [lindex $names [expr {$level + 1}]] $x $y 0.25
    square via$level $x $y 0.1
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# series band: Ms across the middle, Rs1 Rs2 Mx Rs3 Rs4 above it
set xm [expr {$W / 2.0}]
# The wide switches keep Metal2 off their fingers and take it only where a bar lands,
# since full Metal2 strips double the drain-source coupling (2.9 against 1.5 fF for
# each 10 um gap in Magic's extraction).
place Ms sg13_lv_rfnmos $xm $band_y 90 w 10 l 0.13 nf 8 viasrc 0 viadrn 0
set ms_strip {}
for {set k 0} {$k <= 8} {incr k} {lappend ms_strip [expr {$band_y + ($k - 4) * 0.51}]}
set ms_left [expr {$xm - 4.865}]
set ms_right [expr {$xm + 4.865}]

# drain (even strips) to RFA on the left, source (odd strips) to RFB on the right
rect metal3 [expr {$ms_left + 0.2}] [expr {$band_y - 2.3}] [expr {$ms_left + 2.6}] [expr {$band_y + 2.3}]
rect metal3 [expr {$ms_right - 2.6}] [expr {$band_y - 2.3}] [expr {$ms_right - 0.2}] [expr {$band_y + 2.3}]
foreach y $ms_strip k {0 1 2 3 4 5 6 7 8} {
    if {$k % 2 == 0} {
        set x1 [expr {$ms_left + 0.3}]
    } else {
        set x1 [expr {$ms_right - 2.5}]
    }
    rect via1 $x1 [expr {$y - 0.1}] [expr {$x1 + 2.2}] [expr {$y + 0.1}]
    rect via2 $x1 [expr {$y - 0.1}] [expr {$x1 + 2.2}] [expr {$y + 0.1}]
}
stack [expr {$ms_left + 1.4}] -1.2 3 7
stack [expr {$ms_right - 1.4}] -1.2 3 7

# Ms gate: out of its left gate bar, up on Metal4 to Rgs. The bar is painted solid,
# since the generator's via bumps leave notches against a wire.
rect metal2 [expr {$xm - 5.365}] [expr {$band_y - 2.04}] [expr {$xm - 5.075}] [expr {$band_y + 2.04}]
set gate_series_x [expr {$xm - 6.1}]
rect metal2 [expr {$gate_series_x - 0.5}] [expr {$band_y - 0.5}] [expr {$xm - 5.075}] [expr {$band_y + 0.5}]
stack $gate_series_x $band_y 2 4

# chain of Rs pieces and Mx
# The rsil has no ring and sits further off, since its EXTBlock must keep 0.31 um from pSD.
set chain {Rs1 1.24 1.0 Rs2 1.24 1.0 Mx 3.975 1.0 Rs3 1.24 1.6 Rs4 3.0875 0}
set length 0
foreach {name half gap} $chain {set length [expr {$length + 2 * $half + $gap}]}
set x [expr {$xm - $length / 2.0}]
foreach {name half gap} $chain {
    set centre($name) [expr {$x + $half}]
    set x [expr {$x + 2 * $half + $gap}]
}
place Rs1 rppd $centre(Rs1) $chain_y 90 w 4.455 l 0.5 bar 0
place Rs2 rppd $centre(Rs2) $chain_y 90 w 4.455 l 0.5 bar 0
place Mx sg13_lv_rfnmos $centre(Mx) $chain_y 90 w 6.77 l 0.13 nf 2 viasrc 0 viadrn 0
place Rs3 rppd $centre(Rs3) $chain_y 90 w 4.455 l 0.5 bar 0
place Rs4 rsil $centre(Rs4) $chain_y 90 w 4 l 4.35 bar 0 guard 0
foreach name {Rs1 Rs2 Rs3} {
    set left($name) [expr {$centre($name) - 0.53}]
    set right($name) [expr {$centre($name) + 0.53}]
}
set left(Rs4) [expr {$centre(Rs4) - 2.375}]
set right(Rs4) [expr {$centre(Rs4) + 2.375}]

# RFA into Rs1, Rs1 to Rs2, Rs3 to Rs4, Rs4 out to RFB
set rfa_chain_x [expr {$left(Rs1) - 2.6}]
rect metal2 [expr {$rfa_chain_x - 0.5}] [expr {$chain_y - 2.05}] [expr {$left(Rs1) + 0.15}] [expr {$chain_y - 1.35}]
stack $rfa_chain_x [expr {$chain_y - 2.3}] 2 7
rect metal2 [expr {$right(Rs1) - 0.15}] [expr {$chain_y - 0.8}] [expr {$left(Rs2) + 0.15}] [expr {$chain_y + 0.8}]
rect metal2 [expr {$right(Rs3) - 0.15}] [expr {$chain_y - 0.8}] [expr {$left(Rs4) + 0.15}] [expr {$chain_y + 0.8}]
set rfb_chain_x [expr {$right(Rs4) + 2.6}]
rect metal2 [expr {$right(Rs4) - 0.15}] [expr {$chain_y - 2.05}] [expr {$rfb_chain_x + 0.5}] [expr {$chain_y - 1.35}]
stack $rfb_chain_x [expr {$chain_y - 2.3}] 2 7

# Mx: drains (outer strips) to Rs2, source (middle strip) to Rs3
set mx_left [expr {$centre(Mx) - 3.25}]
set mx_right [expr {$centre(Mx) + 3.25}]
rect metal3 [expr {$right(Rs2) + 0.3}] [expr {$chain_y - 0.7}] [expr {$mx_left + 2.3}] [expr {$chain_y + 0.7}]
rect metal2 [expr {$right(Rs2) - 0.15}] [expr {$chain_y - 0.7}] [expr {$right(Rs2) + 1.0}] [expr {$chain_y + 0.7}]
rect via2 [expr {$right(Rs2) + 0.4}] [expr {$chain_y - 0.6}] [expr {$right(Rs2) + 0.9}] [expr {$chain_y + 0.6}]
foreach dy {-0.51 0.51} {
    rect via1 [expr {$mx_left + 0.2}] [expr {$chain_y + $dy - 0.1}] [expr {$mx_left + 2.2}] [expr {$chain_y + $dy + 0.1}]
    rect via2 [expr {$mx_left + 0.2}] [expr {$chain_y + $dy - 0.1}] [expr {$mx_left + 2.2}] [expr {$chain_y + $dy + 0.1}]
}
rect metal3 [expr {$mx_right - 2.3}] [expr {$chain_y - 0.3}] [expr {$left(Rs3) - 0.3}] [expr {$chain_y + 0.3}]
rect via1 [expr {$mx_right - 2.2}] [expr {$chain_y - 0.1}] [expr {$mx_right - 0.2}] [expr {$chain_y + 0.1}]
rect via2 [expr {$mx_right - 2.2}] [expr {$chain_y - 0.1}] [expr {$mx_right - 0.2}] [expr {$chain_y + 0.1}]
rect metal2 [expr {$left(Rs3) - 1.0}] [expr {$chain_y - 0.7}] [expr {$left(Rs3) + 0.15}] [expr {$chain_y + 0.7}]
rect via2 [expr {$left(Rs3) - 0.9}] [expr {$chain_y - 0.6}] [expr {$left(Rs3) - 0.4}] [expr {$chain_y + 0.6}]
rect metal3 [expr {$left(Rs3) - 1.0}] [expr {$chain_y - 0.7}] [expr {$left(Rs3) - 0.3}] [expr {$chain_y + 0.7}]

# Mx gate: up out of its right gate bar, then Metal4 to Rgx
set gate_comp_x [expr {$centre(Mx) + 3.605}]
rect metal2 [expr {$gate_comp_x - 0.145}] [expr {$chain_y + 0.3}] [expr {$gate_comp_x + 0.145}] [expr {$chain_y + 2.2}]
stack $gate_comp_x [expr {$chain_y + 2.2}] 2 4

# RF path on TopMetal2, on the axis
pin RFA metal7 0 -2.5 [expr {$ms_left + 2.9}] 2.5
pin RFB metal7 [expr {$ms_right - 2.9}] -2.5 $W 2.5

# VSS plane under the RF lines, clear of the stacks, on substrate taps of its own.
# It keeps off Ms's ring, because a wide plane there brings the ring within the
# wide-line spacing of the gate ring inside it.
foreach {x1 x2} [list 0.3 [expr {$xm - 6.0}] [expr {$xm + 6.0}] [expr {$W - 0.3}]] {
    rect metal1 $x1 -2.3 $x2 1.0
    rect psubdiff [expr {$x1 + 0.3}] -2.1 [expr {$x2 - 0.3}] -1.3
    rect psubdiffcont [expr {$x1 + 0.4}] -2.0 [expr {$x2 - 0.4}] -1.4
}

# shunt arms: arm a from RFA, arm b (turned by 180 degrees) from RFB
set pattern {dummy 2 1 2 0 2 1 2 dummy}
set rhigh_offset {shunt 5.27 2 8.27 1 11.27 0 14.27}
set gate_line(2) [lindex $gate_lines 0]
set gate_line(1) [lindex $gate_lines 1]
set gate_line(0) [lindex $gate_lines 2]
set gate_line(shunt) [lindex $gate_lines 3]
set channel {shunt 0.7 2 1.5 1 2.3 0 3.1}

foreach arm {a b} {
    set turn [expr {$arm eq "b"}]

    # Cc, with its top plate out to the arm's RF stack and its bottom plate up to the arm node
    set cc_half [expr {$cc_size / 2.0 + 0.6}]
    set cc_x [expr {4.5 + $cc_half}]
    set cc_y [expr {$row_y + $cc_half}]
    place Cc$arm cap_cmim $cc_x $cc_y 0 w $cc_size l $cc_size
    set stack_x [expr {$cc_x + $cc_half + 1.9}]
    stack $stack_x 9.6 3 7
    rect metal6 $cc_x 8.3 [expr {$stack_x + 1.3}] 11.2
    rect metal7 [expr {$stack_x - 1.3}] 0 [expr {$stack_x + 1.3}] 10.9
    set chain_stack [expr {$arm eq "a" ? $rfa_chain_x : $W - $rfb_chain_x}]
    rect metal7 [expr {$stack_x - 1.3}] 0 [expr {$chain_stack + 1.3}] [expr {$chain_y - 1.0}]
    rect metal3 [expr {$stack_x - 0.5}] [expr {$rf_bus_y - 0.4}] [expr {$stack_x + 0.5}] 10.1
    rect metal5 [expr {$cc_x - 1.3}] [expr {$cc_y + $cc_half - 0.3}] [expr {$cc_x + 1.3}] [expr {$arm_bus_y + 0.6}]
    stack $cc_x $arm_bus_y 3 5

    # Rp
    set rp_x [expr {$stack_x + 8.56}]
    set rp_y [expr {$row_y + 2.81}]
    place Rp$arm rppd $rp_x $rp_y 0 w 12 l $rp_length bar 0
    set rp_end [expr {$rp_length / 2.0 - 0.02}]
    rect metal2 [expr {$rp_x - 4.2}] [expr {$rf_bus_y - 0.2}] [expr {$rp_x + 4.2}] [expr {$rp_y - $rp_end}]
    rect via2 [expr {$rp_x - 4.0}] [expr {$rf_bus_y - 0.1}] [expr {$rp_x + 4.0}] [expr {$rf_bus_y + 0.3}]
    rect metal2 [expr {$rp_x - 2.1}] [expr {$rp_y + $rp_end}] [expr {$rp_x + 2.1}] [expr {$arm_bus_y + 0.3}]
    rect via2 [expr {$rp_x - 1.9}] [expr {$arm_bus_y - 0.2}] [expr {$rp_x + 1.9}] [expr {$arm_bus_y + 0.2}]

    # Mp: drains up to the arm node, sources to VSS through the rings between Rp and Mp
    set mp_x [expr {$rp_x + 10.57}]
    set mp_y [expr {$row_y + 4.59}]
    place Mp$arm sg13_lv_rfnmos $mp_x $mp_y 0 w 8 l 0.13 nf 8 viasrc 0 viadrn 0
    rect metal3 [expr {$mp_x - 2.2}] [expr {$mp_y + 1.2}] [expr {$mp_x + 2.2}] [expr {$mp_y + 3.6}]
    rect metal3 [expr {$mp_x - 1.0}] [expr {$mp_y + 3.6}] [expr {$mp_x + 1.0}] [expr {$arm_bus_y + 0.3}]
    rect metal3 [expr {$mp_x - 3.9}] [expr {$mp_y - 3.6}] [expr {$mp_x + 2.2}] [expr {$mp_y - 1.2}]
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$mp_x + ($k - 4) * 0.51}]
        set y1 [expr {$k % 2 == 0 ? $mp_y + 1.3 : $mp_y - 3.5}]
        rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y1 + 2.2}]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$y1 + 2.2}]
    }
    rect metal1 [expr {$rp_x + 6.5}] [expr {$mp_y - 3.4}] [expr {$mp_x - 3.13}] [expr {$mp_y - 1.4}]
    rect metal1 [expr {$rp_x + 6.5}] [expr {$mp_y + 0.2}] [expr {$mp_x - 2.75}] [expr {$mp_y + 0.8}]
    rect metal2 [expr {$mp_x - 3.9}] [expr {$mp_y - 3.2}] [expr {$mp_x - 3.15}] [expr {$mp_y - 1.6}]
    rect via1 [expr {$mp_x - 3.8}] [expr {$mp_y - 3.1}] [expr {$mp_x - 3.35}] [expr {$mp_y - 1.7}]
    rect via2 [expr {$mp_x - 3.8}] [expr {$mp_y - 3.1}] [expr {$mp_x - 3.35}] [expr {$mp_y - 1.7}]
    set vss_x($arm) [expr {$arm eq "a" ? $mp_x - 3.43 : $mp_x - 0.43}]
    stack $vss_x($arm) [expr {$mp_y - 2.4}] 3 5
    rect metal2 [expr {$mp_x - 2.04}] [expr {$mp_y + 4.075}] [expr {$mp_x + 2.04}] [expr {$mp_y + 4.365}]
    rect metal2 [expr {$mp_x - 0.15}] [expr {$mp_y + 4.2}] [expr {$mp_x + 0.15}] [expr {$gate_line(shunt) + 0.2}]
    rect via2 [expr {$mp_x - 0.15}] [expr {$gate_line(shunt) - 0.15}] [expr {$mp_x + 0.15}] [expr {$gate_line(shunt) + 0.15}]

    # trim units in one row, each with its unit switch above it
    set unit_half [expr {$unit_length / 2.0}]
    set unit_y [expr {$row_y + $unit_half + 0.99}]
    set switch_y 19.6
    set seg_bus(2) 16.75
    set seg_bus(1) 17.65
    set k 0
    foreach segment $pattern {
        set x [expr {$mp_x + 4.82 + 3.2 * $k}]
        set unit_x($k) $x
        place Rt${arm}_$k rppd $x $unit_y 0 w 0.5 l $unit_length bar 0
        if {$segment eq "dummy"} {
            rect metal1 [expr {$x - 0.2}] [expr {$unit_y - $unit_half - 1.025}] [expr {$x + 0.2}] [expr {$unit_y - $unit_half - 0.175}]
            rect metal1 [expr {$x - 0.2}] [expr {$unit_y + $unit_half + 0.175}] [expr {$x + 0.2}] [expr {$unit_y + $unit_half + 1.025}]
            rect metal2 [expr {$x - 0.18}] [expr {$unit_y - $unit_half - 0.675}] [expr {$x + 0.18}] [expr {$unit_y - $unit_half - 0.055}]
            rect metal2 [expr {$x - 0.18}] [expr {$unit_y + $unit_half + 0.055}] [expr {$x + 0.18}] [expr {$unit_y + $unit_half + 0.675}]
            incr k
            continue
        }
        rect metal2 [expr {$x - 0.18}] [expr {$rf_bus_y - 0.2}] [expr {$x + 0.18}] [expr {$unit_y - $unit_half - 0.075}]
        rect via2 [expr {$x - 0.1}] [expr {$rf_bus_y - 0.1}] [expr {$x + 0.1}] [expr {$rf_bus_y + 0.3}]
        set sx [expr {$x + 1.2}]
        place Mt${arm}_$k sg13_lv_rfnmos $sx $switch_y 0 w 1 l 0.13 nf 1
        rect metal2 [expr {$x - 0.18}] [expr {$unit_y + $unit_half + 0.075}] [expr {$x + 0.18}] [expr {$switch_y + 0.25}]
        rect metal2 [expr {$x - 0.18}] [expr {$switch_y - 0.25}] [expr {$sx - 0.155}] [expr {$switch_y + 0.25}]
        rect metal2 [expr {$sx + 0.155}] [expr {$switch_y - 0.25}] [expr {$sx + 1.38}] [expr {$switch_y + 0.25}]
        rect metal2 [expr {$sx + 1.02}] [expr {$switch_y - 0.25}] [expr {$sx + 1.38}] [expr {$arm_bus_y + 0.3}]
        rect via2 [expr {$sx + 1.1}] [expr {$arm_bus_y - 0.2}] [expr {$sx + 1.3}] [expr {$arm_bus_y + 0.2}]
        rect metal1 [expr {$x + 0.45}] [expr {$unit_y + $unit_half + 0.925}] [expr {$x + 0.75}] [expr {$switch_y - 1.05}]
        rect metal2 [expr {$sx - 0.3}] [expr {$switch_y - 0.865}] [expr {$sx + 0.3}] [expr {$switch_y - 0.575}]
        rect metal2 [expr {$sx - 0.255}] [expr {$switch_y + 0.575}] [expr {$sx + 0.255}] [expr {$switch_y + 0.865}]
        rect metal2 [expr {$sx - 0.15}] [expr {$switch_y + 0.6}] [expr {$sx + 0.15}] [expr {$gate_line($segment) + 0.2}]
        rect via2 [expr {$sx - 0.15}] [expr {$gate_line($segment) - 0.15}] [expr {$sx + 0.15}] [expr {$gate_line($segment) + 0.15}]
        if {$segment > 0} {
            rect via2 [expr {$x - 0.1}] [expr {$seg_bus($segment) - 0.1}] [expr {$x + 0.1}] [expr {$seg_bus($segment) + 0.1}]
            lappend seg_x($segment) $x
        }
        lappend gate_x($segment) $sx
        incr k
    }
    foreach segment {2 1} {
        rect metal3 [expr {[lindex $seg_x($segment) 0] - 0.3}] [expr {$seg_bus($segment) - 0.2}] \
            [expr {[lindex $seg_x($segment) end] + 0.3}] [expr {$seg_bus($segment) + 0.2}]
    }
    unset seg_x

    # unit rings to each other and to Mp's ring
    rect metal1 [expr {$mp_x + 2.75}] [expr {$unit_y - 0.3}] [expr {$unit_x(0) - 0.75}] [expr {$unit_y + 0.3}]
    for {set k 0} {$k < 8} {incr k} {
        rect metal1 [expr {$unit_x($k) + 0.75}] [expr {$unit_y - 0.3}] [expr {$unit_x([expr {$k + 1}]) - 0.75}] [expr {$unit_y + 0.3}]
    }

    # RF bus and arm node on Metal3
    rect metal3 [expr {$stack_x - 0.5}] [expr {$rf_bus_y - 0.4}] [expr {$unit_x(7) + 0.4}] [expr {$rf_bus_y + 0.4}]
    rect metal3 [expr {$cc_x - 0.5}] [expr {$arm_bus_y - 0.3}] [expr {$unit_x(7) + 2.8}] [expr {$arm_bus_y + 0.3}]

    # gate lines; arm b's run on to the channel at the left edge
    set gate_x(shunt) $mp_x
    foreach segment {2 1 0 shunt} {
        set y $gate_line($segment)
        set x1 [lindex [lsort -real $gate_x($segment)] 0]
        set x2 [lindex [lsort -real $gate_x($segment)] end]
        if {$arm eq "a"} {
            set rhigh_x($segment) [expr {$mp_x + [dict get $rhigh_offset $segment]}]
            set x1 [expr {min($x1, $rhigh_x($segment))}]
            set x2 [expr {max($x2, $rhigh_x($segment))}]
        } else {
            set x2 [expr {$W - [dict get $channel $segment] + 0.2}]
            small_via [expr {$W - [dict get $channel $segment]}] $y 3
        }
        rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
    }
    unset gate_x
}
set turn 0

# gate resistors in one row; arm a's drop onto their gate lines, arm b's go to the channel
set rhigh {
    Rgs  series 2.935 drive_series riser
    Rgx  comp   6.655 drive_shunt  riser
    Rgpa  shunt 4.965 drive_shunt  shunt
    Rgt2a 2     1.585 drive_trim2  2
    Rgt1a 1     3.275 drive_trim1  1
    Rgt0a 0     6.655 drive_trim0  0
    Rgpb 6.0   4.965 drive_shunt  channel_shunt
    Rgt2b 8.6  1.585 drive_trim2  channel_2
    Rgt1b 11.2 3.275 drive_trim1  channel_1
    Rgt0b 13.8 6.655 drive_trim0  channel_0
}
set drive_line {drive_series 36.2 drive_shunt 36.9 drive_trim2 37.6 drive_trim1 38.3 drive_trim0 39.0}
set channel_line {shunt 26.6 2 25.9 1 25.2 0 24.5}
set bottom_pad [expr {$rhigh_y + 0.75}]
foreach {name x length drive target} $rhigh {
    if {[dict exists $rhigh_offset $x]} {set x [expr {$mp_x + [dict get $rhigh_offset $x]}]}
    if {$x eq "series"} {set x $gate_series_x}
    if {$x eq "comp"} {set x $gate_comp_x}
    place $name rhigh $x [expr {$rhigh_y + $length / 2.0 + 0.99}] 0 w 0.5 l $length bar 0
    set top_pad [expr {$rhigh_y + $length + 1.23}]
    set y [dict get $drive_line $drive]
    rect metal2 [expr {$x - 0.18}] [expr {$top_pad - 0.1}] [expr {$x + 0.18}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    lappend drive_x($drive) $x
    if {$target eq "riser"} {
        rect metal2 [expr {$x - 0.18}] [expr {$rhigh_y - 0.5}] [expr {$x + 0.18}] [expr {$bottom_pad + 0.1}]
        stack $x [expr {$rhigh_y - 0.5}] 2 4
        continue
    }
    if {[string match channel_* $target]} {
        set segment [string range $target 8 end]
        set y [dict get $channel_line $segment]
        set cx [dict get $channel $segment]
        rect metal3 [expr {$cx - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        small_via $cx $y 3
        rect metal4 [expr {$cx - 0.2}] [expr {-$gate_line($segment) - 0.25}] [expr {$cx + 0.2}] [expr {$y + 0.25}]
    } else {
        set y $gate_line($target)
    }
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.2}] [expr {$x + 0.18}] [expr {$bottom_pad + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Ms and Mx gate risers on Metal4
rect metal4 [expr {$gate_series_x - 0.2}] $band_y [expr {$gate_series_x + 0.2}] [expr {$rhigh_y - 0.5}]
rect metal4 [expr {$gate_comp_x - 0.2}] [expr {$chain_y + 2.2}] [expr {$gate_comp_x + 0.2}] [expr {$rhigh_y - 0.5}]

# drivers: one inverter a column, nMOS over the VSS rail, pMOS under the VDD rail.
# Their gates are joined on Metal1, since a Metal2 gate pad on a 0.5 um device is
# too close to its drain strip; taps under the rails hold the substrate and the well.
set vss_y 40.5
set vdd_y 53.0
set nmos_y 43.2
set pmos_y 48.8
set inverters {
    A            drive_series 2   4 22
    drive_series drive_shunt  1   2 26
    T2           trim2_inv    0.5 1 30
    trim2_inv    drive_trim2  0.5 1 34
    T1           trim1_inv    0.5 1 38
    trim1_inv    drive_trim1  0.5 1 42
    T0           trim0_inv    0.5 1 46
    trim0_inv    drive_trim0  0.5 1 50
}
set mid_y [expr {($nmos_y + $pmos_y) / 2.0 - 0.4}]
rect psubdiff 18.2 [expr {$vss_y - 0.8}] 53.8 [expr {$vss_y - 0.2}]
rect psubdiffcont 18.4 [expr {$vss_y - 0.7}] 53.6 [expr {$vss_y - 0.3}]
rect nwell 17.5 45.4 54.5 [expr {$vdd_y + 1.6}]
rect nsubdiff 18.2 [expr {$vdd_y + 0.2}] 53.8 [expr {$vdd_y + 0.8}]
rect nsubdiffcont 18.4 [expr {$vdd_y + 0.3}] 53.6 [expr {$vdd_y + 0.7}]
foreach {input output wn wp x} $inverters {
    place Mn_$output sg13_lv_nmos $x $nmos_y 0 w $wn l 0.13 guard 0 viagate 0 viasrc 0
    place Mp_$output sg13_lv_pmos $x $pmos_y 0 w $wp l 0.13 guard 0 viagate 0 viasrc 0

    # sources out to the rails on Metal1
    rect metal1 [expr {$x + 0.3}] [expr {$nmos_y - 0.1}] [expr {$x + 0.8}] [expr {$nmos_y + 0.1}]
    rect metal1 [expr {$x + 0.6}] [expr {$vss_y - 0.1}] [expr {$x + 0.8}] [expr {$nmos_y + 0.1}]
    rect metal1 [expr {$x + 0.3}] [expr {$pmos_y - 0.1}] [expr {$x + 0.8}] [expr {$pmos_y + 0.1}]
    rect metal1 [expr {$x + 0.6}] [expr {$pmos_y - 0.1}] [expr {$x + 0.8}] [expr {$vdd_y + 0.1}]

    # gates joined on Metal1, drains joined on Metal3
    rect metal1 [expr {$x - 0.1}] [expr {$nmos_y + $wn / 2.0 + 0.15}] [expr {$x + 0.1}] [expr {$pmos_y - $wp / 2.0 - 0.15}]
    small_via $x $mid_y 1
    rect metal2 [expr {$x - 1.25}] [expr {$mid_y - 0.15}] [expr {$x + 0.1}] [expr {$mid_y + 0.15}]
    set dx [expr {$x - 0.255}]
    rect metal1 [expr {$x - 0.215}] [expr {$nmos_y - $wn / 2.0 - 0.55}] [expr {$x + 0.215}] [expr {$nmos_y - $wn / 2.0 - 0.2}]
    rect metal1 [expr {$x - 0.215}] [expr {$pmos_y + $wp / 2.0 + 0.2}] [expr {$x + 0.215}] [expr {$pmos_y + $wp / 2.0 + 0.55}]
    foreach y [list $nmos_y $pmos_y] {
        rect metal2 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x - 0.155}] [expr {$y + 0.2}]
        rect via2 [expr {$dx - 0.1}] [expr {$y - 0.1}] [expr {$dx + 0.1}] [expr {$y + 0.1}]
    }
    rect metal3 [expr {$dx - 0.2}] [expr {$nmos_y - 0.15}] [expr {$dx + 0.2}] [expr {$pmos_y + 0.15}]
    set out_x($output) $dx
    set in_x($input) [expr {$x - 1.0}]

    if {[string match drive_* $output]} {
        set y [dict get $drive_line $output]
        rect via3 [expr {$dx - 0.1}] [expr {$nmos_y - 0.1}] [expr {$dx + 0.1}] [expr {$nmos_y + 0.1}]
        rect metal4 [expr {$dx - 0.2}] [expr {$y - 0.2}] [expr {$dx + 0.2}] [expr {$nmos_y + 0.2}]
        rect via3 [expr {$dx - 0.1}] [expr {$y - 0.1}] [expr {$dx + 0.1}] [expr {$y + 0.1}]
        lappend drive_x($output) $dx
    }
}

# inputs: port pads, or the output of the inverter before
foreach {input output wn wp x} $inverters {
    set ix $in_x($input)
    small_via $ix $mid_y 2
    if {[info exists out_x($input)]} {
        rect metal3 [expr {$out_x($input) - 0.2}] [expr {$mid_y - 0.2}] [expr {$ix + 0.2}] [expr {$mid_y + 0.2}]
    } else {
        pin $input metal3 [expr {$ix - 0.9}] [expr {$mid_y - 0.25}] [expr {$ix - 0.2}] [expr {$mid_y + 0.25}]
    }
}

# drive lines
foreach {drive y} $drive_line {
    set xs [lsort -real $drive_x($drive)]
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# Mp sources up to the VSS rail on Metal5, landing between the drivers' outputs
foreach arm {a b} sign {1 -1} landing {31.0 37.5} {
    set x [expr {$arm eq "a" ? $vss_x(a) : $W - $vss_x(b)}]
    rect metal5 [expr {$x - 0.3}] [expr {$sign * ($row_y + 4.59 - 2.4)}] [expr {$x + 0.3}] [expr {$vss_y - 0.2}]
    rect metal5 [expr {min($x, $landing) - 0.3}] [expr {$vss_y - 0.8}] [expr {max($x, $landing) + 0.3}] [expr {$vss_y - 0.2}]
    stack $landing [expr {$vss_y - 0.5}] 1 5
}

# rails
pin VSS metal1 18.0 [expr {$vss_y - 1.0}] 54.0 $vss_y
pin VDD metal1 18.0 $vdd_y 54.0 [expr {$vdd_y + 1.0}]

save att16_pi
gds write $out
quit -noprompt

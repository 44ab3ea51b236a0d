# 8 dB switched Pi cell with its trim segments and drivers, drawn from the kit's device generators

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/att8_pi.gds}

drc off
cellname create att8_pi
load att8_pi
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# via stack from metal $from up to metal $to; Magic fills each level with as many cuts as fit
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# device centred on (x, y), turned by a quarter when asked
proc device {generator name x y args} {
    set turn [expr {[lindex $args 0] eq "turn"}]
    if {$turn} {set args [lrange $args 1 end]}
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    if {$turn} {rotate 90}
    lassign [select bbox] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    label $name FreeSans 0.4 0 0 0 c $layer
    port make
}

# Via1 columns on the strips of a switch drawn without its own vias: even strips on one
# half and odd strips on the other, each under its own Metal2 comb. Strip k of a device
# centred at x0 lies at x0 + first + 0.51 k.
proc strip_vias {x0 first nf y_even y_odd} {
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $first + 0.51 * $k}]
        lassign [expr {$k % 2 == 0 ? $y_even : $y_odd}] y1 y2
        rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# the same for a switch turned by a quarter, whose strips run along x
proc strip_vias_turned {y0 first nf x_even x_odd} {
    for {set k 0} {$k <= $nf} {incr k} {
        set y [expr {$y0 + $first + 0.51 * $k}]
        lassign [expr {$k % 2 == 0 ? $x_even : $x_odd}] x1 x2
        rect via1 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
}

# floorplan: the RF axis is y = 0, RFA at x = 0 and RFB at x = width. Ms sits on the axis at
# the middle with the series chain above it; arm a lies above and arm b below, each the
# other's mirror, with its drivers at its own edge.
set width 86.0
set xc 43.0
set edge 42.6
set strip 2.5
set inner_strip 4.0
set stack_a [list [expr {$xc - 12.5}] [expr {$xc - 4.3}]]
set stack_b [list [expr {$xc + 4.3}] [expr {$xc + 12.5}]]

# RF strip on TopMetal2 over the Metal1 plane, 5 um at the edges, 8 um inside
rect metal7 0 -$strip 3.0 $strip
rect metal7 3.0 -$inner_strip [lindex $stack_a 1] $inner_strip
rect metal7 [expr {$width - 3.0}] -$strip $width $strip
rect metal7 [lindex $stack_b 0] -$inner_strip [expr {$width - 3.0}] $inner_strip
rect metal1 0.3 -4.5 [expr {[lindex $stack_a 0] - 1.0}] 4.5
rect metal1 [expr {[lindex $stack_b 1] + 1.0}] -4.5 [expr {$width - 0.3}] 4.5

# VSS edge strips
rect metal1 0.3 -$edge 1.8 $edge
rect metal1 [expr {$width - 1.8}] -$edge [expr {$width - 0.3}] $edge

# series switch Ms on the axis: RFA strips (even) tapped on the upper half, RFB strips on
# the lower half, each half under a Metal2 comb. Combs on Metal2 put one via level less in
# every strip than Metal3 ones. The combs and the plates above them add 3.5 fF from RFA to
# RFB to the 18.3 fF of the Metal1 fingers (21.8 fF extracted).
device sg13_lv_rfnmos Ms $xc 0 w 9.17 l 0.13 nf 12 viasrc 0 viadrn 0
strip_vias $xc -3.06 12 {0.4 4.35} {-4.35 -0.4}

# RF stacks beside Ms, every level an array, joined to the combs over the switch
foreach {side sign} {a 1 b -1} {
    lassign [set stack_$side] s1 s2
    set comb1 [expr {$xc - 3.3}]
    set comb2 [expr {$xc + 3.3}]
    set y1 [expr {$sign * 0.35}]
    set y2 [expr {$sign * 4.415}]
    set far [expr {$sign > 0 ? $s1 : $s2}]
    rect metal2 $s1 -4.5 $s2 4.5
    rect metal2 $far $y1 [expr {$sign > 0 ? $comb2 : $comb1}] $y2
    foreach level {2 3 4} {
        rect via$level [expr {$s1 + 0.1}] -4.4 [expr {$s2 - 0.1}] 4.4
        rect via$level [expr {$comb1 + 0.1}] [expr {$y1 + $sign * 0.1}] [expr {$comb2 - 0.1}] [expr {$y2 - $sign * 0.1}]
    }
    rect metal5 $far $y1 [expr {$sign > 0 ? $comb2 : $comb1}] $y2

    # TopMetal1 reaches 4 um further out than the lower plates, for 24 TopVia2 cuts
    set top1 [expr {$sign > 0 ? $s1 - 4.0 : $s1}]
    set top2 [expr {$sign > 0 ? $s2 : $s2 + 4.0}]
    rect metal6 $top1 -4.5 $top2 4.5
    rect via5 [expr {$s1 + 0.45}] -4.05 [expr {$s2 - 0.45}] 4.05
    rect via6 $top1 -4.0 $top2 4.0
}

# series chain above Ms: Rs1 from RFA, then Mx turned with its strips along the axis, to
# RFB. Rs1 is wide and short so that its ends carry many contacts. Mx's Metal2 combs add
# 0.65 fF across it to the 6.3 fF of its Metal1 fingers.
set chain_y 9.8
set rs1 [expr {$xc - 8.5}]
device rppd Rs1 $rs1 $chain_y turn w 9 l 1.34 bar 0 guard 0
device sg13_lv_rfnmos Mx $xc $chain_y turn w 7.7 l 0.13 nf 5 viasrc 0 viadrn 0
strip_vias_turned $chain_y -1.275 5 [list [expr {$xc - 3.65}] [expr {$xc - 0.4}]] \
    [list [expr {$xc + 0.4}] [expr {$xc + 3.65}]]

# Each resistor end gets its Metal1 and Metal2 widened away from the body, from x1 to x2,
# so that Via1 and Via2 are arrays too; the end's own contacts set what is left. The new
# Via1 keeps 0.29 um from the generator's row on the end, which starts at x_row, since
# a Via1 array of more than three rows and columns needs that spacing (V1.b1).
proc resistor_end {x1 x2 y1 y2 x_row} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    if {$x_row > ($x1 + $x2) / 2.0} {
        rect via1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x_row - 0.4}] [expr {$y2 - 0.05}]
    } else {
        rect via1 [expr {$x_row + 0.4}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
    rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# ends of a resistor turned by a quarter: its ends' Metal1 lies at xr -+ (inner..outer)
# and half_y either side of the row
proc turned_ends {xr inner outer half_y} {
    global chain_y
    set y1 [expr {$chain_y - $half_y}]
    set y2 [expr {$chain_y + $half_y}]
    resistor_end [expr {$xr - $outer - 1.85}] [expr {$xr - $inner}] $y1 $y2 [expr {$xr - $outer}]
    resistor_end [expr {$xr + $inner}] [expr {$xr + $outer + 1.85}] $y1 $y2 [expr {$xr + $outer}]
}
turned_ends $rs1 0.765 1.055 4.48

# Rs1's RFA end joined to the RFA stack on every level up to Metal5
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer [lindex $stack_a 0] 4.3 [expr {$rs1 - 0.725}] [expr {$chain_y + 4.48}]
}
foreach level {2 3 4} {
    rect via$level [expr {[lindex $stack_a 0] + 0.1}] 4.3 [expr {$rs1 - 0.85}] [expr {$chain_y + 4.38}]
}

# series_1 on Metal3 from Rs1's inner end to Mx's left comb; Mx's right comb on Metal3
# down to the RFB stack, every level joined over it
rect metal2 [expr {$xc - 3.7}] [expr {$chain_y - 1.9}] [expr {$xc - 0.35}] [expr {$chain_y + 1.9}]
rect via2 [expr {$xc - 3.6}] [expr {$chain_y - 1.8}] [expr {$xc - 0.45}] [expr {$chain_y + 1.8}]
rect metal3 [expr {$rs1 + 0.765}] [expr {$chain_y - 4.48}] [expr {$xc - 0.35}] [expr {$chain_y + 4.48}]
rect metal2 [expr {$xc + 0.35}] [expr {$chain_y - 1.9}] [expr {$xc + 3.7}] [expr {$chain_y + 1.9}]
rect via2 [expr {$xc + 0.45}] [expr {$chain_y - 1.8}] [expr {$xc + 3.6}] [expr {$chain_y + 1.8}]
rect metal3 [expr {$xc + 0.35}] [expr {$chain_y - 3.88}] [lindex $stack_b 1] [expr {$chain_y + 3.88}]
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer [expr {$xc + 5.0}] 4.3 [lindex $stack_b 1] [expr {$chain_y + 3.88}]
}
foreach level {2 3 4} {
    rect via$level [expr {$xc + 5.1}] 4.3 [expr {[lindex $stack_b 1] - 0.1}] [expr {$chain_y + 3.78}]
}

# device rings to the plane under the RF strip; ties touching a ring stay under 1 um
# along it, since a wide shape near the gate ring needs 0.22 um (M1.e)
rect metal1 [expr {[lindex $stack_a 0] - 1.0}] -0.4 [expr {$xc - 3.75}] 0.4
rect metal1 [expr {$xc + 3.75}] -0.4 [expr {[lindex $stack_b 1] + 1.0}] 0.4
rect metal1 [expr {$xc - 0.4}] 5.1 [expr {$xc + 0.4}] [expr {$chain_y - 1.97}]
rect metal1 [expr {$xc - 0.4}] [expr {$chain_y + 1.97}] [expr {$xc + 0.4}] 14.74
rect metal1 [expr {$xc - 0.4}] -14.74 [expr {$xc + 0.4}] -5.1

# Ms gate from its lower bar to Rgs, left of arm b's shunt switch; the bar is left on
# Metal3 between its tabs
rect via2 [expr {$xc - 2.905}] -4.95 [expr {$xc - 2.195}] -4.66
rect metal3 [expr {$xc - 2.905}] -5.65 [expr {$xc - 2.195}] -4.66
rect metal3 [expr {$xc - 4.3}] -5.65 [expr {$xc - 2.4}] -5.15
rect via2 [expr {$xc - 4.215}] -5.6 [expr {$xc - 3.925}] -5.2
rect metal2 [expr {$xc - 4.215}] -22.0 [expr {$xc - 3.925}] -5.15

# Mx gate from its left bar up to Rgx, left of arm a's shunt switch
rect metal2 [expr {$xc - 4.215}] [expr {$chain_y + 0.92}] [expr {$xc - 3.925}] 21.9

# one shunt arm, mirrored about the axis: s = 1 for arm a (RFA), -1 for arm b (RFB)
set unit_x0 6.0
set unit_pitch 2.6
set gate_track {0 18.3 1 19.0 2 19.7}
set rp_width 5.5
set rp_length 2.45
set cc_side 3.3
set unit_length 7.2

proc arm {s side segments} {
    global xc width stack_a stack_b unit_x0 unit_pitch gate_track rp_width rp_length unit_length cc_side

    # shunt switch at the port: drain strips (odd) on the half towards the axis. With its
    # Metal1 fingers its Metal2 combs put 6.9 fF between the port and the arm node (8.2 fF
    # on arm a, whose TopMetal1 bus runs nearer the arm node).
    set mp_y [expr {$s * 17.5}]
    device sg13_lv_rfnmos Mp$side $xc $mp_y w 4.5 l 0.13 nf 8 viasrc 0 viadrn 0
    strip_vias $xc -2.04 8 [list [expr {$s * 17.95}] [expr {$s * 19.55}]] \
        [list [expr {$s * 15.45}] [expr {$s * 17.05}]]

    # drain comb up to TopMetal1 and along to the port's stack
    rect metal2 [expr {$xc - 2.3}] [expr {$s * 15.385}] [expr {$xc + 2.3}] [expr {$s * 17.1}]
    stack 2 5 [expr {$xc - 2.2}] [expr {$s * 15.5}] [expr {$xc + 2.2}] [expr {$s * 17.0}]
    rect metal5 [expr {$xc - 2.7}] [expr {$s * 13.0}] [expr {$xc + 2.7}] [expr {$s * 17.1}]
    rect via5 [expr {$xc - 2.25}] [expr {$s * 13.45}] [expr {$xc + 2.25}] [expr {$s * 16.65}]
    if {$s > 0} {
        set bus [list 30.5 [expr {$xc + 3.2}]]
        set drop {30.5 33.0}
    } else {
        set bus [list [expr {$xc - 3.2}] [lindex $stack_b 1]]
        set drop [list [expr {[lindex $stack_b 1] - 2.5}] [lindex $stack_b 1]]
    }
    rect metal6 [lindex $bus 0] [expr {$s * 13.0}] [lindex $bus 1] [expr {$s * 17.3}]
    rect metal6 [lindex $drop 0] [expr {$s * 4.5}] [lindex $drop 1] [expr {$s * 17.3}]

    # source comb, the arm node on Metal3, and Rp turned beside the switch
    rect metal2 [expr {$xc - 2.3}] [expr {$s * 17.9}] [expr {$xc + 2.3}] [expr {$s * 19.615}]
    rect via2 [expr {$xc - 2.2}] [expr {$s * 18.0}] [expr {$xc + 2.2}] [expr {$s * 19.5}]
    set rp_x [expr {$xc + 6.3}]
    set rp_y [expr {$s * 18.8}]
    device rppd Rp$side $rp_x $rp_y turn w $rp_width l $rp_length bar 0 guard 0
    set head [expr {$rp_length / 2.0 + 0.095}]
    set half_w [expr {$rp_width / 2.0 - 0.02}]
    resistor_end [expr {$xc + 3.15}] [expr {$rp_x - $head}] [expr {$rp_y - $half_w}] [expr {$rp_y + $half_w}] \
        [expr {$rp_x - $head - 0.29}]
    rect metal3 [expr {$xc - 2.7}] [expr {$s * 17.75}] [expr {$rp_x - $head}] [expr {$s * 21.2}]

    # Rp's far end on Metal1 straight into VSS, which reaches the plane under the RF strip
    rect metal1 [expr {$rp_x + $head}] [expr {$rp_y - $half_w}] [expr {$rp_x + $head + 1.4}] [expr {$rp_y + $half_w}]
    rect metal1 [expr {$rp_x + $head + 1.0}] [expr {$s * 14.9}] [expr {[lindex $stack_b 1] + 3.0}] [expr {$s * 23.5}]
    rect metal1 [expr {[lindex $stack_b 1] + 1.0}] [expr {$s * 4.5}] [expr {[lindex $stack_b 1] + 3.0}] [expr {$s * 14.9}]

    # trim units left of the series section, one switch beyond each, segments interdigitated
    set yu [expr {$s * 9.8}]
    set inner [expr {$s * 5.96}]
    set outer [expr {$s * 13.64}]
    set sw_y [expr {$s * 15.6}]
    rect metal3 [expr {$unit_x0 - 1.0}] [expr {$s * 5.2}] 29.4 [expr {$s * 6.45}]
    rect metal1 0.3 [expr {$s * 17.0}] 27.6 [expr {$s * 17.8}]
    set i 0
    foreach segment $segments {
        set x [expr {$unit_x0 + $unit_pitch * $i}]
        device rppd Ru${side}_$i $x $yu w 0.5 l $unit_length bar 0 guard 0
        rect metal2 [expr {$x - 0.2}] [expr {$inner - 0.25}] [expr {$x + 0.2}] [expr {$inner + 0.25}]
        rect metal2 [expr {$x - 0.2}] [expr {$outer - 0.25}] [expr {$x + 0.2}] [expr {$outer + 0.25}]
        if {$segment eq "dummy"} {
            rect metal1 [expr {$x - 0.23}] [expr {$s * 4.4}] [expr {$x + 0.23}] $inner
            rect metal1 [expr {$x - 0.23}] $outer [expr {$x + 0.23}] [expr {$s * 17.2}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$s * 5.85}] [expr {$x + 0.1}] [expr {$s * 6.07}]
            device sg13_lv_rfnmos Mt${side}_$i [expr {$x + 0.255}] $sw_y w 1.0 l 0.13 nf 1
            rect metal1 [expr {$x - 0.2}] [expr {$s * 16.7}] [expr {$x - 0.6}] [expr {$s * 17.2}]
            # the unused inner gate pad is too small alone (M2.d)
            rect metal2 [expr {$x + 0.005}] [expr {$s * 14.65}] [expr {$x + 0.505}] [expr {$s * 15.025}]

            # end to drain on Metal3, then the segment's join
            rect via2 [expr {$x - 0.1}] [expr {$s * 13.52}] [expr {$x + 0.1}] [expr {$s * 13.78}]
            rect via2 [expr {$x - 0.1}] [expr {$s * 15.3}] [expr {$x + 0.1}] [expr {$s * 15.9}]
            rect metal3 [expr {$x - 0.15}] [expr {$s * 12.85}] [expr {$x + 0.15}] [expr {$s * 15.95}]
            if {$segment > 0} {
                set join [expr {$segment == 1 ? 13.075 : 14.075}]
                rect via3 [expr {$x - 0.1}] [expr {$s * ($join - 0.1)}] [expr {$x + 0.1}] [expr {$s * ($join + 0.1)}]
            }

            # source to VSS
            rect via2 [expr {$x + 0.41}] [expr {$s * 15.3}] [expr {$x + 0.61}] [expr {$s * 15.9}]
            rect metal3 [expr {$x + 0.41}] [expr {$s * 15.25}] [expr {$x + 0.97}] [expr {$s * 15.95}]
            rect metal3 [expr {$x + 0.57}] [expr {$s * 15.25}] [expr {$x + 0.97}] [expr {$s * 17.6}]
            stack 1 3 [expr {$x + 0.57}] [expr {$s * 17.1}] [expr {$x + 0.97}] [expr {$s * 17.6}]

            # gate from the outer bar to its track
            set ty [dict get $gate_track $segment]
            rect metal2 [expr {$x + 0.155}] [expr {$s * 16.2}] [expr {$x + 0.355}] [expr {$s * ($ty + 0.2)}]
            stack 2 4 [expr {$x + 0.055}] [expr {$s * ($ty - 0.2)}] [expr {$x + 0.455}] [expr {$s * ($ty + 0.2)}]
        }
        incr i
    }
    set x1 [expr {$unit_x0 + $unit_pitch}]
    rect metal4 [expr {$x1 - 0.15}] [expr {$s * 13.9}] [expr {$x1 + 6 * $unit_pitch + 0.15}] [expr {$s * 14.25}]
    rect metal4 [expr {$x1 + $unit_pitch - 0.15}] [expr {$s * 12.9}] [expr {$x1 + 5 * $unit_pitch + 0.15}] [expr {$s * 13.25}]
    foreach {segment ty} $gate_track {
        rect metal4 [expr {$unit_x0 - 0.5}] [expr {$s * ($ty - 0.2)}] 27.3 [expr {$s * ($ty + 0.2)}]
    }

    # phase capacitor across Rp: bottom plate on the arm node, top plate to the VSS rail
    set cc_x 34.0
    set cc_y [expr {$s * 23.0}]
    set half [expr {$cc_side / 2.0 + 0.6}]
    device cap_cmim Cc$side $cc_x $cc_y w $cc_side l $cc_side
    rect metal5 [expr {$cc_x - $half}] [expr {$s * 19.8}] [expr {$cc_x + $half}] $cc_y
    rect via4 [expr {$cc_x - $half + 0.1}] [expr {$s * 19.9}] [expr {$cc_x + $half - 0.1}] [expr {$s * 21.1}]
    rect metal6 [expr {$cc_x - 1.5}] $cc_y [expr {$cc_x + 1.5}] [expr {$s * 28.6}]
    rect metal5 [expr {$cc_x - 2.0}] [expr {$s * 26.8}] [expr {$cc_x + 2.0}] [expr {$s * 28.6}]
    rect via5 [expr {$cc_x - 1.05}] [expr {$s * 27.2}] [expr {$cc_x + 1.05}] [expr {$s * 28.2}]
    stack 1 5 [expr {$cc_x - 1.9}] [expr {$s * 26.9}] [expr {$cc_x + 1.9}] [expr {$s * 28.5}]
    rect metal1 [expr {$cc_x - 2.0}] [expr {$s * 26.8}] [expr {$cc_x + 2.0}] [expr {$s * 29.4}]

    # arm node from the units' inner ends to the switch's source comb on Metal4
    rect metal4 27.9 [expr {$s * 5.2}] 29.4 [expr {$s * 21.2}]
    rect via3 28.0 [expr {$s * 5.3}] 29.3 [expr {$s * 6.35}]
    rect metal4 27.9 [expr {$s * 19.8}] [expr {$xc + 2.7}] [expr {$s * 21.2}]
    rect via3 [expr {$xc - 2.6}] [expr {$s * 19.9}] [expr {$xc + 2.6}] [expr {$s * 21.1}]
}

# segments of 4, 2 and 1 units interdigitated, a dummy unit at each end of a row
arm 1 a {dummy 2 1 2 0 2 1 2 dummy}
arm -1 b {dummy 2 1 2 0 2 1 2 dummy}

# gate resistors beyond the switches, their far ends on the drive tracks
set track_a {drive_shunt_a 29.5 drive_trim0_a 30.15 drive_trim1_a 30.8 drive_trim2_a 31.45}
set track_b {drive_series 29.5 drive_shunt_b 30.15 drive_trim0_b 30.8 drive_trim1_b 31.45 drive_trim2_b 32.1}

# rhigh with its inner end at |y| = 21.5, the far end taken up to its track on Metal2
proc gate_resistor {name s x length track} {
    set half [expr {$length / 2.0 + 0.4275}]
    set y [expr {$s * (21.5 + $half)}]
    device rhigh $name $x $y w 0.5 l $length bar 0 guard 0
    set far [expr {$s * (21.5 + 2.0 * $half - 0.37)}]
    rect metal2 [expr {$x - 0.18}] $far [expr {$x + 0.18}] [expr {$s * ($track + 0.2)}]
    stack 2 4 [expr {$x - 0.2}] [expr {$s * ($track - 0.2)}] [expr {$x + 0.2}] [expr {$s * ($track + 0.2)}]
    return [expr {$s * (21.5 + 0.37)}]
}

foreach {s side} {1 a -1 b} {
    set tracks [set track_$side]
    if {$s > 0} {
        gate_resistor Rgx $s [expr {$xc - 4.07}] 6.655 [dict get $tracks drive_shunt_a]
    } else {
        gate_resistor Rgs $s [expr {$xc - 4.07}] 3.275 [dict get $tracks drive_series]
    }
    set inner [gate_resistor Rgp$side $s $xc 6.655 [dict get $tracks drive_shunt_$side]]
    # the shunt switch's outer gate bar, covered across two of its tabs
    rect metal2 [expr {$xc - 0.355}] [expr {$s * 19.825}] [expr {$xc + 0.355}] [expr {$s * 20.6}]
    rect metal2 [expr {$xc - 0.18}] [expr {$s * 20.4}] [expr {$xc + 0.18}] $inner

    foreach {segment x length} {0 10.0 6.655 1 15.2 3.275 2 20.4 1.585} {
        set inner [gate_resistor Rgt$segment$side $s $x $length [dict get $tracks drive_trim${segment}_$side]]
        set ty [dict get $gate_track $segment]
        rect metal2 [expr {$x - 0.18}] [expr {$s * ($ty - 0.2)}] [expr {$x + 0.18}] $inner
        stack 2 4 [expr {$x - 0.2}] [expr {$s * ($ty - 0.2)}] [expr {$x + 0.2}] [expr {$s * ($ty + 0.2)}]
    }
}

# drivers: two inverters per input between the VSS and VDD rails at each arm's edge
set rail_y 29.7
set n_y 32.1
set mid_y 34.1
set p_y 37.1
set vdd_y 40.1

# Gates are contacted on Metal1 only, because the generator's Metal2 gate pad lies 0.1 um from
# the drain strip of a 0.5 um device (M2.b).
proc inverter {s name x wn wp out_side} {
    global n_y p_y mid_y rail_y vdd_y
    set rail_via [expr {$out_side > 0 ? "viadrn" : "viasrc"}]
    set n_contact [expr {$s > 0 ? "botc" : "topc"}]
    set p_contact [expr {$s > 0 ? "topc" : "botc"}]
    set ny [expr {$s * $n_y}]
    set py [expr {$s * $p_y}]
    device sg13_lv_nmos Mn$name $x $ny w $wn l 0.13 nf 1 $n_contact 0 viagate 0 $rail_via 0
    device sg13_lv_pmos Mp$name $x $py w $wp l 0.13 nf 1 $p_contact 0 viagate 0 $rail_via 0
    set out [expr {$x + $out_side * 0.255}]
    set rail [expr {$x - $out_side * 0.255}]
    rect metal1 [expr {$rail - 0.13}] [expr {$s * $rail_y}] [expr {$rail + 0.13}] $ny
    rect metal1 [expr {$rail - 0.13}] $py [expr {$rail + 0.13}] [expr {$s * $vdd_y}]
    rect metal1 [expr {$x - 0.1}] [expr {$s * ($n_y + $wn / 2.0 + 0.2)}] [expr {$x + 0.1}] [expr {$s * ($p_y - $wp / 2.0 - 0.2)}]
    set via [expr {$x + $out_side * 0.75}]
    set out_edge [expr {$out - $out_side * 0.05}]
    foreach {y1 y2} [list [expr {$n_y - 0.3}] [expr {$n_y + 0.1}] [expr {$p_y - 0.1}] [expr {$p_y + 0.3}]] {
        rect metal2 [expr {min($out_edge, $via)}] [expr {$s * $y1}] [expr {max($out_edge, $via)}] [expr {$s * $y2}]
        rect via2 [expr {$via - 0.2}] [expr {$s * $y1}] [expr {$via + 0.2}] [expr {$s * $y2}]
    }
    rect metal3 [expr {$via - 0.15}] [expr {$s * ($n_y - 0.3)}] [expr {$via + 0.15}] [expr {$s * ($p_y + 0.3)}]
    return $via
}

proc driver_row {s chains tracks} {
    global width n_y p_y mid_y rail_y vdd_y edge
    set x1 [expr {[lindex $chains 1] - 1.5}]
    set x2 [expr {[lindex $chains end-6] + 4.5}]
    rect metal1 0.3 [expr {$s * ($rail_y - 0.4)}] [expr {$width - 0.3}] [expr {$s * ($rail_y + 0.4)}]
    rect psubdiff [expr {$x1 + 0.2}] [expr {$s * ($rail_y - 0.35)}] [expr {$x2 - 0.2}] [expr {$s * ($rail_y + 0.35)}]
    rect psubdiffcont [expr {$x1 + 0.5}] [expr {$s * ($rail_y - 0.2)}] [expr {$x2 - 0.5}] [expr {$s * ($rail_y + 0.2)}]
    rect nwell $x1 [expr {$s * ($mid_y + 0.4)}] $x2 [expr {$s * $edge}]
    rect metal1 $x1 [expr {$s * ($vdd_y - 0.4)}] $x2 [expr {$s * ($vdd_y + 0.4)}]
    rect nsubdiff [expr {$x1 + 0.3}] [expr {$s * ($vdd_y - 0.35)}] [expr {$x2 - 0.3}] [expr {$s * ($vdd_y + 0.35)}]
    rect nsubdiffcont [expr {$x1 + 0.5}] [expr {$s * ($vdd_y - 0.2)}] [expr {$x2 - 0.5}] [expr {$s * ($vdd_y + 0.2)}]

    set side [expr {$s > 0 ? "a" : "b"}]
    foreach {input x wn1 wp1 wn2 wp2 drive1 drive2} $chains {
        set first [inverter $s ${input}_1$side $x $wn1 $wp1 -1]
        set second [inverter $s ${input}_2$side [expr {$x + 3.0}] $wn2 $wp2 1]

        # input from the edge
        set my [expr {$s * $mid_y}]
        rect metal1 $x [expr {$my - 0.2}] [expr {$x + 1.25}] [expr {$my + 0.2}]
        stack 1 3 [expr {$x + 0.85}] [expr {$my - 0.2}] [expr {$x + 1.25}] [expr {$my + 0.2}]
        rect metal3 [expr {$x + 0.9}] $my [expr {$x + 1.2}] [expr {$s * $edge}]
        pin $input metal3 [expr {$x + 0.9}] [expr {$s * ($edge - 0.4)}] [expr {$x + 1.2}] [expr {$s * $edge}]

        # first inverter into the second on Metal4
        rect via3 [expr {$first - 0.2}] [expr {$my - 0.2}] [expr {$first + 0.2}] [expr {$my + 0.2}]
        rect metal4 [expr {$first - 0.2}] [expr {$my - 0.2}] [expr {$x + 2.45}] [expr {$my + 0.2}]
        stack 1 4 [expr {$x + 2.05}] [expr {$my - 0.2}] [expr {$x + 2.45}] [expr {$my + 0.2}]
        rect metal1 [expr {$x + 2.05}] [expr {$my - 0.2}] [expr {$x + 3.0}] [expr {$my + 0.2}]

        # outputs down to their drive tracks
        foreach via [list $first $second] drive [list $drive1 $drive2] {
            if {$drive eq ""} continue
            set dy [dict get $tracks $drive]
            rect metal3 [expr {$via - 0.2}] [expr {$s * ($dy - 0.2)}] [expr {$via + 0.2}] [expr {$s * ($n_y + 0.1)}]
            rect via3 [expr {$via - 0.2}] [expr {$s * ($dy - 0.2)}] [expr {$via + 0.2}] [expr {$s * ($dy + 0.2)}]
        }
    }
    pin VDD metal1 $x1 [expr {$s * ($vdd_y - 0.4)}] $x2 [expr {$s * ($vdd_y + 0.4)}]
}

# drive tracks on Metal4, each from its leftmost to its rightmost end
proc drive_track {s y x1 x2} {
    rect metal4 [expr {$x1 - 0.2}] [expr {$s * ($y - 0.2)}] [expr {$x2 + 0.2}] [expr {$s * ($y + 0.2)}]
}

driver_row 1 {A 22.0 0.5 1 1 2 {} drive_shunt_a
              T2 28.0 0.5 1 0.5 1 {} drive_trim2_a
              T1 34.0 0.5 1 0.5 1 {} drive_trim1_a
              T0 40.0 0.5 1 0.5 1 {} drive_trim0_a} $track_a
driver_row -1 {A 22.0 2 4 1 2 drive_series drive_shunt_b
               T2 28.0 0.5 1 0.5 1 {} drive_trim2_b
               T1 34.0 0.5 1 0.5 1 {} drive_trim1_b
               T0 40.0 0.5 1 0.5 1 {} drive_trim0_b} $track_b

drive_track 1 29.5 25.75 $xc
drive_track 1 30.15 10.0 43.75
drive_track 1 30.8 15.2 37.75
drive_track 1 31.45 20.4 31.75
drive_track -1 29.5 21.25 [expr {$xc - 4.07}]
drive_track -1 30.15 25.75 $xc
drive_track -1 30.8 10.0 43.75
drive_track -1 31.45 15.2 37.75
drive_track -1 32.1 20.4 31.75

# ports
pin RFA metal7 0 -$strip 1.0 $strip
pin RFB metal7 [expr {$width - 1.0}] -$strip $width $strip
pin VSS metal1 70.0 -1.0 72.0 1.0

gds write $out
quit -noprompt

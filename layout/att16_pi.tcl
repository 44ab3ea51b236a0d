# 16 dB Pi cell of CIELO-STEP, drawn with the kit's device generators
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/att16_pi.tcl OUT.gds

set out [lindex $argv end]
if {![string match *.gds $out]} {set out build/layout/att16_pi.gds}

drc off
cellname create att16_pi
load att16_pi

# values
# Ms's Via1 and Via2 run the whole length of its strips, since fewer cuts put its
# wiring over the coarse row's 0.25 dB.
set ms_w 4.0
set ms_nf 20
set ms_zone 2.0
set mx_w 2.335
set mx_nf 6
set mx_zone 1.3
set mp_w 4.0
set mp_nf 16
set mp_zone 0.9
set rs_w 4.455
set rs_length {0.5 0.5 0.651}
set rsil_w 4.0
set rsil_length 0.5
set rp_w 6.43
set rp_pieces 3
set rp_length 0.5
set cc_size 11.7
set unit_length 3.0

# floorplan: the axis is y = 0, Ms sits at x = xm
set x_vss 7.6
set xm [expr {$x_vss + $cc_size + 1.0 + 15.5}]
set y_chain 11.6
set y_mp 22.8
set y_bus1 15.69
set y_bus2 17.99
set y_unit 21.3
set y_switch 26.6
set y_gate {comp 28.3 2 29.0 1 29.7 0 30.4}
set y_rhigh 32.0
set W [expr {$xm + 66.0}]

# Arm b is arm a mirrored about the axis. Every device is symmetric about its own
# centre, so mirroring moves centres and wires only.
set mirror 0
proc Y {y} {expr {$::mirror ? -$y : $y}}
proc um {v} {format %.3fum $v}
proc rect {layer x1 y1 x2 y2} {
    set y1 [Y $y1]
    set y2 [Y $y2]
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc place {name device cx cy rotation args} {
    set cy [Y $cy]
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    if {$rotation != 0} {rotate $rotation}
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
}

# A via stack over one rectangle. Magic fills each via rectangle with as many cuts as fit,
# so the arrays follow the rectangle; TopVia1 needs 0.42 um of TopMetal1 around its cuts.
set metals {- metal1 metal2 metal3 metal4 metal5 metal6 metal7}
proc stack {x1 y1 x2 y2 from to} {
    lassign [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]] x1 y1 x2 y2
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $::metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.35 : ($level == 6 ? 0.0 : 0.06)}]
        rect via$level [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# one cut between two neighbouring metals, with small pads
proc small_via {x y level} {
    set pad 0.25
    rect [lindex $::metals $level] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect [lindex $::metals [expr {$level + 1}]] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A switch of the kit's RF nMOS with its fingers strapped and tapped at both ends. In the
# device's own frame the strips lie at u (0.51 um apart) and the fingers run along v. Near
# each end of a strip a zone of stacked Via1 and Via2 lifts it to a Metal3 strap. The source
# straps stop in the zone under a Metal4 bar, and the drain straps run on under that bar to
# a Metal3 bar beyond it, so drain and source straps lie side by side only in the zones.
# A zone as long as half a finger makes one column of cuts along the whole strip. Returns
# the bars' distances from the centre along v (inner bar, then outer) and half the strips' span.
proc rfswitch {name cx cy w nf rotation zone inner outer} {
    place $name sg13_lv_rfnmos $cx $cy $rotation w $w l 0.13 nf $nf viasrc 0 viadrn 0
    set cy [Y $cy]
    set end [expr {$w / 2.0}]
    set pad_top [expr {$end - 0.14}]
    set inner1 [expr {max(0.0, $end - $zone)}]
    set inner2 [expr {max($inner1 + $inner, $pad_top + 0.05)}]
    set outer1 [expr {max($inner2 + 0.4, $pad_top + 0.25)}]
    set outer2 [expr {$outer1 + $outer}]
    set half [expr {$nf * 0.255}]

    # cut centres and pads along a strip; a zone that reaches the middle is one column
    if {$inner1 <= 0.2} {
        set count [expr {int(floor((2.0 * ($end - 0.29) + 0.001) / 0.41)) + 1}]
        set cuts {}
        for {set j 0} {$j < $count} {incr j} {lappend cuts [expr {($count - 1) * 0.205 - 0.41 * $j}]}
        set pads [list [expr {-$pad_top}] $pad_top]
    } else {
        set cuts {}
        for {set v [expr {$end - 0.29}]} {$v - 0.1 >= $inner1 + 0.045} {set v [expr {$v - 0.41}]} {
            lappend cuts $v [expr {-$v}]
        }
        set pads [list [expr {-$pad_top}] [expr {-$inner1}] $inner1 $pad_top]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set u [expr {($k - $nf / 2.0) * 0.51}]
        foreach {v1 v2} $pads {
            frame_rect $cx $cy $rotation metal2 [expr {$u - 0.1}] $v1 [expr {$u + 0.1}] $v2
            frame_rect $cx $cy $rotation metal3 [expr {$u - 0.13}] $v1 [expr {$u + 0.13}] $v2
        }
        foreach v $cuts {
            set layers [expr {$k % 2 == 1 ? {via1 via2 via3} : {via1 via2}}]
            foreach layer $layers {
                frame_rect $cx $cy $rotation $layer [expr {$u - 0.1}] [expr {$v - 0.1}] [expr {$u + 0.1}] [expr {$v + 0.1}]
            }
        }
        if {$k % 2 == 0} {
            foreach side {1 -1} {
                frame_rect $cx $cy $rotation metal3 [expr {$u - 0.13}] [expr {$side * $inner1}] [expr {$u + 0.13}] [expr {$side * $outer2}]
            }
        }
    }
    foreach side {1 -1} {
        frame_rect $cx $cy $rotation metal4 [expr {-$half + 0.18}] [expr {$side * $inner1}] [expr {$half - 0.18}] [expr {$side * $inner2}]
        frame_rect $cx $cy $rotation metal3 [expr {-$half - 0.33}] [expr {$side * $outer1}] [expr {$half + 0.33}] [expr {$side * $outer2}]
        # the generator's gate bar, painted solid
        frame_rect $cx $cy $rotation metal2 [expr {-$half}] [expr {$side * ($end + 0.075)}] [expr {$half}] [expr {$side * ($end + 0.32)}]
    }
    return [list $inner1 $inner2 $outer1 $outer2 $half]
}

# a rectangle in a switch's own frame (u, v); rotation 90 puts v along -x
proc frame_rect {cx cy rotation layer u1 v1 u2 v2} {
    if {$rotation == 0} {
        set x1 [expr {$cx + $u1}]; set x2 [expr {$cx + $u2}]
        set y1 [expr {$cy + $v1}]; set y2 [expr {$cy + $v2}]
    } else {
        set x1 [expr {$cx - $v1}]; set x2 [expr {$cx - $v2}]
        set y1 [expr {$cy + $u1}]; set y2 [expr {$cy + $u2}]
    }
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# ---------------------------------------------------------------- series band
# Ms across the axis: drains on the outer Metal3 bars, joined by the RFA stack at the
# left; sources on the inner Metal4 bars, joined by the RFB stack at the right.
# Straps and bars add 29 fF from drain to source (40 against 11 fF bare), which Cc offsets.
lassign [rfswitch Ms $xm 0 $ms_w $ms_nf 0 $ms_zone 3.0 3.0] ms_in1 ms_in2 ms_out1 ms_out2 ms_half
set rfa_x1 [expr {$xm - 14.0}]
set rfa_x2 [expr {$xm - 7.0}]
set rfb_x1 [expr {$xm + 7.0}]
set rfb_x2 [expr {$xm + 14.0}]
# Metal2 under the drain bars and Metal5 over the source bars halve their resistance; the
# lower drain bar's Metal2 keeps off Ms's gate line at the left.
foreach side {1 -1} {
    rect metal3 $rfa_x2 [expr {$side * $ms_out1}] [expr {$xm + $ms_half + 0.33}] [expr {$side * $ms_out2}]
    set x1 [expr {$side > 0 ? $rfa_x2 : $xm - 6.0}]
    rect metal2 $x1 [expr {$side * $ms_out1}] [expr {$xm + $ms_half + 0.33}] [expr {$side * $ms_out2}]
    rect via2 [expr {$x1 + 0.06}] [expr {$side * ($ms_out1 + 0.06)}] [expr {$xm + $ms_half + 0.27}] [expr {$side * ($ms_out2 - 0.06)}]
    rect metal4 [expr {$xm - $ms_half + 0.18}] [expr {$side * $ms_in1}] $rfb_x1 [expr {$side * $ms_in2}]
    rect metal5 [expr {$xm - $ms_half + 0.18}] [expr {$side * $ms_in1}] $rfb_x1 [expr {$side * $ms_in2}]
    rect via4 [expr {$xm - $ms_half + 0.24}] [expr {$side * ($ms_in1 + 0.06)}] [expr {$rfb_x1 - 0.06}] [expr {$side * ($ms_in2 - 0.06)}]
}
# The TopMetal pads reach out beyond the lower plates, since TopVia2 at 1.1 ohm a cut
# sets most of the stacks' resistance.
stack $rfa_x1 [expr {-$ms_out2}] $rfa_x2 $ms_out2 3 4
stack [expr {$rfa_x1 - 3.0}] [expr {-$ms_out2}] $rfa_x2 $ms_out2 5 7
rect via4 [expr {$rfa_x1 + 0.06}] [expr {-$ms_out2 + 0.06}] [expr {$rfa_x2 - 0.06}] [expr {$ms_out2 - 0.06}]
rect metal4 $rfb_x1 [expr {-$ms_in2}] $rfb_x2 $ms_in2
stack $rfb_x1 [expr {-$ms_out2}] [expr {$rfb_x2 + 3.0}] $ms_out2 5 7
rect via4 [expr {$rfb_x1 + 0.06}] [expr {-$ms_in2 + 0.06}] [expr {$rfb_x2 - 0.06}] [expr {$ms_in2 - 0.06}]

# chain above Ms: Rs1, Rs2, Mx, Rs3 and the rsil, each turned so that current runs along x
set rs_x {-8.5 -6.02 2.5}
set mx [expr {$xm - 2.1}]
set rsil_x [expr {$xm + 6.6}]
foreach name {Rs1 Rs2 Rs3} x $rs_x length $rs_length {
    set centre($name) [expr {$xm + $x}]
    set head($name) [list [expr {$length / 2.0 + 0.055}] [expr {$length / 2.0 + 0.425}]]
    place $name rppd $centre($name) $y_chain 90 w $rs_w l $length bar 0
}
place Rs4 rsil $rsil_x $y_chain 90 w $rsil_w l $rsil_length bar 0 guard 0
set head(Rs4) [list [expr {$rsil_length / 2.0 + 0.055}] [expr {$rsil_length / 2.0 + 0.345}]]
set centre(Rs4) $rsil_x
proc head_x {name side} {
    lassign $::head($name) a b
    if {$side < 0} {return [list [expr {$::centre($name) - $b}] [expr {$::centre($name) - $a}]]}
    return [list [expr {$::centre($name) + $a}] [expr {$::centre($name) + $b}]]
}
set rs_half [expr {$rs_w / 2.0 - 0.0675}]
set rsil_half [expr {$rsil_w / 2.0 - 0.07}]

# RFA into Rs1 on a Metal3 finger of the RFA stack
lassign [head_x Rs1 -1] a b
rect metal2 [expr {$a - 0.45}] [expr {$y_chain - $rs_half}] $b [expr {$y_chain + $rs_half}]
rect metal3 [expr {$a - 0.45}] $ms_out2 [expr {$b + 0.125}] [expr {$y_chain + $rs_half}]
rect via2 [expr {$a - 0.39}] [expr {$y_chain - $rs_half + 0.06}] [expr {$b - 0.06}] [expr {$y_chain + $rs_half - 0.06}]

# Rs1 to Rs2
lassign [head_x Rs1 1] a -
lassign [head_x Rs2 -1] - b
rect metal2 $a [expr {$y_chain - $rs_half}] $b [expr {$y_chain + $rs_half}]

# Mx: drains to Rs2 on the left, sources to Rs3 on the right
# straps and bars add 5.0 fF from drain to source (6.6 against 1.6 fF bare)
lassign [rfswitch Mx $mx $y_chain $mx_w $mx_nf 90 $mx_zone 0.9 0.9] mx_in1 mx_in2 mx_out1 mx_out2 mx_half
set mx_drain [expr {$mx_half + 0.33}]
set mx_reach 3.7
foreach sign {-1 1} {
    rect metal3 [expr {$mx + $sign * $mx_out1}] [expr {$y_chain - $mx_reach}] [expr {$mx + $sign * $mx_out2}] [expr {$y_chain - $mx_drain}]
    rect metal4 [expr {$mx + $sign * $mx_in1}] [expr {$y_chain + $mx_half - 0.18}] [expr {$mx + $sign * $mx_in2}] [expr {$y_chain + $mx_reach}]
}
rect metal3 [expr {$mx - $mx_out2}] [expr {$y_chain - $mx_reach}] [expr {$mx + $mx_out2}] [expr {$y_chain - $mx_reach + 0.9}]
lassign [head_x Rs2 1] a b
set gap_x [expr {$mx - $mx_w / 2.0 - 0.6}]
rect metal3 $a [expr {$y_chain - $rs_half}] [expr {$mx - $mx_out1}] [expr {$y_chain + $rs_half}]
rect metal2 $a [expr {$y_chain - $rs_half}] $gap_x [expr {$y_chain + $rs_half}]
rect via2 [expr {$a + 0.06}] [expr {$y_chain - $rs_half + 0.06}] [expr {$gap_x - 0.06}] [expr {$y_chain + $rs_half - 0.06}]
lassign [head_x Rs3 -1] a b
set pad_x [expr {$mx + $mx_out2 + 0.3}]
rect metal4 [expr {$mx - $mx_in2}] [expr {$y_chain + $mx_reach - 1.5}] $b [expr {$y_chain + $mx_reach}]
rect metal4 $pad_x [expr {$y_chain - $rs_half}] $b [expr {$y_chain + $mx_reach}]
foreach layer {metal2 metal3} {
    rect $layer $pad_x [expr {$y_chain - $rs_half}] $b [expr {$y_chain + $rs_half}]
}
foreach layer {via2 via3} {
    rect $layer [expr {$pad_x + 0.06}] [expr {$y_chain - $rs_half + 0.06}] [expr {$b - 0.06}] [expr {$y_chain + $rs_half - 0.06}]
}

# Rs3 to the rsil, and the rsil out to RFB on a Metal4 finger of the RFB stack
lassign [head_x Rs3 1] a -
lassign [head_x Rs4 -1] - b
rect metal2 $a [expr {$y_chain - $rsil_half}] $b [expr {$y_chain + $rsil_half}]
lassign [head_x Rs4 1] a b
rect metal4 $a $ms_in2 [expr {$b + 0.9}] [expr {$y_chain + $rsil_half}]
foreach layer {metal2 metal3} {
    rect $layer $a [expr {$y_chain - $rsil_half}] [expr {$b + 0.9}] [expr {$y_chain + $rsil_half}]
}
foreach layer {via2 via3} {
    rect $layer [expr {$a + 0.06}] [expr {$y_chain - $rsil_half + 0.06}] [expr {$b + 0.84}] [expr {$y_chain + $rsil_half - 0.06}]
}

# ---------------------------------------------------------------- shunt arms
# Arm a hangs off RFA above the axis, arm b off RFB below it. In each, Mp runs from the
# port to the arm node, and Rp (two short pieces), Cc and the trim units from the arm node
# to VSS, so in the reference state the off Mp hides them from the port.
set pattern {dummy 2 1 2 0 2 1 2 dummy}
set unit_half [expr {$unit_length / 2.0}]
set cc_half [expr {$cc_size / 2.0 + 0.6}]
set xc [expr {$x_vss + $cc_half - 0.3}]
set yc [expr {$y_bus2 + 0.25 + $cc_half}]
set xr [expr {$xm - 11.0}]
set yr1 19.0
set yr_top [expr {$yr1 + 2.48 * ($rp_pieces - 1)}]
set rp_half [expr {$rp_w / 2.0 - 0.07}]
set y_seg {2 24.75 1 25.26}
set x_comp [expr {$xm + 6.95}]
set rhigh_length {shunt 4.965 2 1.585 1 3.275 0 6.655 comp 6.655 series 2.935}
set y_drive {series 33.4 shunt 34.1 2 34.8 1 35.5 0 36.2}

foreach arm {a b} {
    set mirror [expr {$arm eq "b"}]

    # Mp, its drain bars stacked up to a TopMetal1 plate, its source bars down to the arm bus
    # Straps in 0.9 um end zones and bars add 12 fF from drain to source (20 against 8.5 fF
    # bare), which sits on the port in the reference state.
    lassign [rfswitch Mp$arm $xm $y_mp $mp_w $mp_nf 90 $mp_zone 2.8 2.4] in1 in2 out1 out2 half
    set drain_half [expr {$half + 0.33}]
    set source_half [expr {$half - 0.18}]
    foreach sign {-1 1} {
        stack [expr {$xm + $sign * $out1}] [expr {$y_mp - $drain_half}] [expr {$xm + $sign * $out2}] [expr {$y_mp + $drain_half}] 3 6
        rect metal4 [expr {$xm + $sign * $in1}] $y_bus1 [expr {$xm + $sign * $in2}] [expr {$y_mp - $source_half}]
    }
    rect metal6 [expr {$xm - $out2}] [expr {$y_mp - $drain_half}] [expr {$xm + $out2}] [expr {$y_mp + $drain_half}]
    if {$arm eq "a"} {
        rect metal6 $rfa_x1 [expr {$ms_out2 - 1.0}] [expr {$rfa_x1 + 2.0}] [expr {$y_bus2 + 0.6}]
        rect metal6 $rfa_x1 $y_bus1 [expr {$xm - $out1}] [expr {$y_bus2 + 0.6}]
    } else {
        rect metal6 [expr {$rfb_x2 - 2.0}] [expr {$ms_in2 - 1.0}] $rfb_x2 [expr {$y_bus2 + 0.6}]
        rect metal6 [expr {$xm + $out1}] $y_bus1 $rfb_x2 [expr {$y_bus2 + 0.6}]
    }
    set gate_x(shunt) [expr {$xm - $mp_w / 2.0 - 0.22}]
    rect metal2 [expr {$gate_x(shunt) - 0.15}] [expr {$y_mp + $half - 0.2}] [expr {$gate_x(shunt) + 0.15}] [expr {$y_rhigh + 0.18}]

    # Arm bus on Metal4 from Cc to the last trim unit. Between Cc and Mp, where Rp's and
    # Cc's currents run, Metal2 and Metal3 under it share the load.
    set bus_x2 [expr {$xm + 7.8 + 3.2 * 7 + 0.5}]
    rect metal4 [expr {$xc - 2.0}] $y_bus1 $bus_x2 $y_bus2
    set main_x2 [expr {$xm - $in1}]
    set wide_x2 [expr {$xm - $out2 - 0.9}]
    rect metal3 [expr {$xc - 2.0}] $y_bus1 $main_x2 $y_bus2
    rect metal3 [expr {$xc - 2.0}] $y_bus1 $wide_x2 [expr {$y_bus2 + 0.5}]
    rect metal4 [expr {$xc - 2.0}] $y_bus1 $wide_x2 [expr {$y_bus2 + 0.5}]
    rect metal2 [expr {$wide_x2 - 0.5}] [expr {$y_bus1 + 0.3}] $main_x2 $y_bus2
    rect via2 [expr {$xr + $rp_half + 0.5}] [expr {$y_bus1 + 0.36}] [expr {$main_x2 - 0.06}] [expr {$y_bus2 - 0.06}]
    # the Via3 array stops short of Rp1's own cuts above the bus
    foreach {x1 x2} [list [expr {$xc - 1.94}] [expr {$xr - $rp_half - 0.5}] [expr {$xr + $rp_half + 0.5}] [expr {$main_x2 - 0.06}]] {
        rect via3 $x1 [expr {$y_bus1 + 0.06}] $x2 [expr {$y_bus2 - 0.06}]
    }

    # Cc: bottom plate on VSS, merged with the VSS block; top plate down to the arm bus
    place Cc$arm cap_cmim $xc $yc 0 w $cc_size l $cc_size
    rect metal6 [expr {$xc - 2.0}] $y_bus1 [expr {$xc + 2.0}] $yc
    stack [expr {$xc - 2.0}] $y_bus1 [expr {$xc + 2.0}] $y_bus2 4 6

    # Rp as short rppd pieces in series, like the pieces of Rs, so that contact resistance
    # moves the shunt arms by the same fraction as Rs; arm bus at the bottom, VSS at the top
    set h1 [expr {$rp_length / 2.0 + 0.055}]
    set h2 [expr {$rp_length / 2.0 + 0.425}]
    for {set piece 1} {$piece <= $rp_pieces} {incr piece} {
        set y [expr {$yr1 + 2.48 * ($piece - 1)}]
        place Rp$piece$arm rppd $xr $y 0 w $rp_w l $rp_length bar 0
        if {$piece > 1} {
            rect metal2 [expr {$xr - $rp_half}] [expr {$y - 2.48 + $h1}] [expr {$xr + $rp_half}] [expr {$y - $h1}]
        }
    }

    # each end's pad reaches out over the ring, for two rows of cuts
    rect metal4 [expr {$xr - $rp_half}] $y_bus1 [expr {$xr + $rp_half}] [expr {$yr1 - $h1}]
    foreach layer {metal2 metal3} {
        rect $layer [expr {$xr - $rp_half}] [expr {$yr1 - $h2 - 0.45}] [expr {$xr + $rp_half}] [expr {$yr1 - $h1}]
    }
    foreach layer {via2 via3} {
        rect $layer [expr {$xr - $rp_half + 0.06}] [expr {$yr1 - $h2 - 0.39}] [expr {$xr + $rp_half - 0.06}] [expr {$yr1 - $h1 - 0.06}]
    }
    rect metal2 [expr {$xr - $rp_half}] [expr {$yr_top + $h1}] [expr {$xr + $rp_half}] [expr {$yr_top + $h2 + 0.45}]
    foreach level {3 4 5} {
        rect [lindex $metals $level] [expr {$xr - $rp_half}] [expr {$yr_top + $h1}] [expr {$xr + $rp_half}] [expr {$yr_top + $h2 + 0.45}]
        rect via[expr {$level - 1}] [expr {$xr - $rp_half + 0.06}] [expr {$yr_top + $h1 + 0.06}] [expr {$xr + $rp_half - 0.06}] [expr {$yr_top + $h2 + 0.39}]
    }

    # VSS from the top piece on Metal5 to Cc's bottom plate
    rect metal5 [expr {$xc + $cc_half - 0.3}] [expr {$yr_top + 0.305}] [expr {$xr + $rp_half}] [expr {$yr_top + 3.6}]

    # trim units in one row, each with its unit switch above it
    set k 0
    foreach segment $pattern {
        set x [expr {$xm + 7.8 + 3.2 * $k}]
        set unit_x($k) $x
        place Rt${arm}_$k rppd $x $y_unit 0 w 0.5 l $unit_length bar 0
        set low [expr {$y_unit - $unit_half}]
        set high [expr {$y_unit + $unit_half}]
        if {$segment eq "dummy"} {
            rect metal1 [expr {$x - 0.2}] [expr {$low - 1.025}] [expr {$x + 0.2}] [expr {$low - 0.175}]
            rect metal1 [expr {$x - 0.2}] [expr {$high + 0.175}] [expr {$x + 0.2}] [expr {$high + 1.025}]
            rect metal2 [expr {$x - 0.18}] [expr {$low - 0.675}] [expr {$x + 0.18}] [expr {$low - 0.055}]
            rect metal2 [expr {$x - 0.18}] [expr {$high + 0.055}] [expr {$x + 0.18}] [expr {$high + 0.675}]
            incr k
            continue
        }

        # arm end down to the bus
        rect metal2 [expr {$x - 0.18}] [expr {$y_bus2 - 0.14}] [expr {$x + 0.18}] [expr {$low - 0.055}]
        rect metal3 [expr {$x - 0.18}] [expr {$y_bus2 - 1.0}] [expr {$x + 0.18}] [expr {$low - 0.055}]
        foreach y [list [expr {$y_bus2 - 0.1}] [expr {$y_bus2 + 0.31}]] {
            rect via2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.2}]
        }
        foreach y [list [expr {$y_bus2 - 0.9}] [expr {$y_bus2 - 0.49}]] {
            rect via3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.2}]
        }

        # segment end to its switch; the switch's source to VSS on Metal5
        set sx [expr {$x + 1.2}]
        place Mt${arm}_$k sg13_lv_rfnmos $sx $y_switch 0 w 1 l 0.13 nf 1
        rect metal2 [expr {$x - 0.18}] [expr {$high + 0.055}] [expr {$x + 0.18}] [expr {$y_switch + 0.25}]
        rect metal2 [expr {$x - 0.18}] [expr {$y_switch - 0.25}] [expr {$sx - 0.155}] [expr {$y_switch + 0.25}]
        rect metal2 [expr {$sx + 0.155}] [expr {$y_switch - 0.25}] [expr {$sx + 1.6}] [expr {$y_switch + 0.25}]
        stack [expr {$sx + 0.8}] [expr {$y_switch - 0.35}] [expr {$sx + 1.6}] [expr {$y_switch + 0.35}] 2 5
        rect metal1 [expr {$x + 0.45}] [expr {$high + 0.925}] [expr {$x + 0.75}] [expr {$y_switch - 1.05}]
        rect metal2 [expr {$sx - 0.3}] [expr {$y_switch - 0.865}] [expr {$sx + 0.3}] [expr {$y_switch - 0.575}]
        rect metal2 [expr {$sx - 0.255}] [expr {$y_switch + 0.575}] [expr {$sx + 0.255}] [expr {$y_switch + 0.865}]
        set y [dict get $y_gate $segment]
        rect metal2 [expr {$sx - 0.15}] [expr {$y_switch + 0.6}] [expr {$sx + 0.15}] [expr {$y + 0.2}]
        rect via2 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
        if {$segment > 0} {
            set y [dict get $y_seg $segment]
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            lappend seg_x($segment) $x
        }
        lappend gate_x($segment) $sx
        incr k
    }
    foreach segment {2 1} {
        set y [dict get $y_seg $segment]
        rect metal3 [expr {[lindex $seg_x($segment) 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $seg_x($segment) end] + 0.3}] [expr {$y + 0.15}]
    }
    unset seg_x

    # VSS on Metal5 over the unit switches, down to the VSS block at the right
    rect metal5 [expr {$unit_x(1) + 1.7}] [expr {$y_switch - 0.35}] [expr {$unit_x(8)}] [expr {$y_switch + 0.35}]
    rect metal5 [expr {$unit_x(8) - 1.0}] 10.0 [expr {$unit_x(8) + 1.0}] [expr {$y_switch + 0.35}]

    # Mx (arm a) or Ms (arm b) gate line up to the gate-line row
    if {$arm eq "a"} {
        rect metal2 [expr {$mx + $mx_w / 2.0 + 0.12}] [expr {$y_chain + 1.4}] [expr {$mx + $mx_w / 2.0 + 0.32}] [expr {$y_chain + 4.1}]
        rect metal2 [expr {$mx + $mx_w / 2.0 + 0.12}] [expr {$y_chain + 3.8}] [expr {$x_comp + 0.15}] [expr {$y_chain + 4.1}]
    } else {
        rect metal2 [expr {$xm - 6.65}] [expr {$ms_w / 2.0 + 0.12}] [expr {$xm - $ms_half + 0.1}] [expr {$ms_w / 2.0 + 0.32}]
        rect metal2 [expr {$xm - 6.65}] [expr {$ms_w / 2.0 + 0.12}] [expr {$xm - 6.35}] [expr {$y_chain + 4.1}]
        rect metal2 [expr {$xm - 6.65}] [expr {$y_chain + 3.8}] [expr {$x_comp + 0.15}] [expr {$y_chain + 4.1}]
    }
    set y [dict get $y_gate comp]
    rect metal2 [expr {$x_comp - 0.15}] [expr {$y_chain + 3.8}] [expr {$x_comp + 0.15}] [expr {$y + 0.2}]
    rect via2 [expr {$x_comp - 0.1}] [expr {$y - 0.1}] [expr {$x_comp + 0.1}] [expr {$y + 0.1}]
    set gate_x(comp) $x_comp

    # gate resistors in a row above the gate lines, gate ends at the left
    set names [list Rgp$arm Rgt2$arm Rgt1$arm Rgt0$arm [expr {$arm eq "a" ? "Rgx" : "Rgs"}]]
    set drives [list shunt 2 1 0 [expr {$arm eq "a" ? "shunt" : "series"}]]
    # The comparison resistor's gate end sits between two unit switches, since its drop
    # passes every gate line.
    set x $gate_x(shunt)
    foreach name $names segment {shunt 2 1 0 comp} drive $drives {
        set length [dict get $rhigh_length $segment]
        if {$segment eq "comp"} {
            set x [expr {max($x, $unit_x(5) + 2.8)}]
            if {$arm eq "b"} {set length [dict get $rhigh_length series]}
        }
        set middle [expr {$x + $length / 2.0 + 0.24}]
        place $name rhigh $middle $y_rhigh 90 w 0.5 l $length bar 0
        set gate_end [expr {$middle - $length / 2.0 - 0.24}]
        set drive_end [expr {$middle + $length / 2.0 + 0.24}]
        if {$segment ne "shunt"} {
            set y [dict get $y_gate $segment]
            rect metal2 [expr {$gate_end - 0.15}] [expr {$y - 0.2}] [expr {$gate_end + 0.15}] [expr {$y_rhigh + 0.18}]
            rect via2 [expr {$gate_end - 0.1}] [expr {$y - 0.1}] [expr {$gate_end + 0.1}] [expr {$y + 0.1}]
            lappend gate_x($segment) $gate_end
        }
        set y [dict get $y_drive $drive]
        rect metal2 [expr {$drive_end - 0.15}] [expr {$y_rhigh - 0.18}] [expr {$drive_end + 0.15}] [expr {$y + 0.2}]
        rect via2 [expr {$drive_end - 0.1}] [expr {$y - 0.1}] [expr {$drive_end + 0.1}] [expr {$y + 0.1}]
        lappend drive_x($arm,$drive) $drive_end
        set x [expr {$drive_end + 2.2}]
    }
    foreach segment {comp 2 1 0} {
        set y [dict get $y_gate $segment]
        set xs [lsort -real $gate_x($segment)]
        rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
    unset gate_x
}
set mirror 0

# ---------------------------------------------------------------- drivers
# One row of inverters for each arm at the RFB end, with its own VSS and VDD rails, so
# that no drive line crosses the axis. Their gates are joined on Metal1, since a Metal2
# gate pad on a 0.5 um device is too close to its drain strip; taps under the rails hold
# the substrate and the well.
set x_driver [expr {$xm + 38.5}]
set pitch 3.5
set vss_y 18.7
set vdd_y 31.2
set nmos_y 21.4
set pmos_y 27.0
set mid_y [expr {($nmos_y + $pmos_y) / 2.0 - 0.4}]
set rail_x1 [expr {$x_driver - 2.0}]
set rail_x2 [expr {$W - 0.4}]
foreach arm {a b} {
    set mirror [expr {$arm eq "b"}]
    set inverters [list \
        A drive_series_$arm 2 4 \
        drive_series_$arm drive_shunt_$arm 1 2 \
        T2 trim2_inv_$arm 0.5 1 \
        trim2_inv_$arm drive_trim2_$arm 0.5 1 \
        T1 trim1_inv_$arm 0.5 1 \
        trim1_inv_$arm drive_trim1_$arm 0.5 1 \
        T0 trim0_inv_$arm 0.5 1 \
        trim0_inv_$arm drive_trim0_$arm 0.5 1]
    set drive_of [list drive_series_$arm series drive_shunt_$arm shunt drive_trim2_$arm 2 drive_trim1_$arm 1 drive_trim0_$arm 0]
    rect psubdiff [expr {$rail_x1 + 0.2}] [expr {$vss_y - 0.8}] [expr {$rail_x2 - 0.2}] [expr {$vss_y - 0.2}]
    rect psubdiffcont [expr {$rail_x1 + 0.4}] [expr {$vss_y - 0.7}] [expr {$rail_x2 - 0.4}] [expr {$vss_y - 0.3}]
    rect nwell [expr {$rail_x1 - 0.5}] [expr {$vss_y + 4.9}] [expr {$rail_x2 + 0.3}] [expr {$vdd_y + 1.6}]
    rect nsubdiff [expr {$rail_x1 + 0.2}] [expr {$vdd_y + 0.2}] [expr {$rail_x2 - 0.2}] [expr {$vdd_y + 0.8}]
    rect nsubdiffcont [expr {$rail_x1 + 0.4}] [expr {$vdd_y + 0.3}] [expr {$rail_x2 - 0.4}] [expr {$vdd_y + 0.7}]
    set column 0
    foreach {input output wn wp} $inverters {
        set x [expr {$x_driver + $pitch * $column}]
        incr column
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

        if {[dict exists $drive_of $output]} {
            set y [dict get $y_drive [dict get $drive_of $output]]
            rect via3 [expr {$dx - 0.1}] [expr {$nmos_y - 0.1}] [expr {$dx + 0.1}] [expr {$nmos_y + 0.1}]
            rect metal4 [expr {$dx - 0.2}] [expr {$nmos_y - 0.2}] [expr {$dx + 0.2}] [expr {$y + 0.2}]
            rect via3 [expr {$dx - 0.1}] [expr {$y - 0.1}] [expr {$dx + 0.1}] [expr {$y + 0.1}]
            lappend drive_x($arm,[dict get $drive_of $output]) $dx
        }
    }

    # inputs: port pads on arm a's row, the same nets crossing the axis to arm b's row
    foreach {input output wn wp} $inverters {
        set ix $in_x($input)
        small_via $ix $mid_y 2
        if {[info exists out_x($input)]} {
            rect metal3 [expr {$out_x($input) - 0.2}] [expr {$mid_y - 0.2}] [expr {$ix + 0.2}] [expr {$mid_y + 0.2}]
        } elseif {$arm eq "a"} {
            pin $input metal3 [expr {$ix - 0.9}] [expr {$mid_y - 0.25}] [expr {$ix - 0.2}] [expr {$mid_y + 0.25}]
            rect metal2 [expr {$ix - 0.15}] [expr {-$mid_y}] [expr {$ix + 0.15}] $mid_y
        }
    }

    # drive lines
    foreach drive {series shunt 2 1 0} {
        if {![info exists drive_x($arm,$drive)]} continue
        set y [dict get $y_drive $drive]
        set xs [lsort -real $drive_x($arm,$drive)]
        rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
    unset out_x in_x

    # rails
    rect metal1 $rail_x1 [expr {$vss_y - 1.0}] $rail_x2 $vss_y
    rect metal1 $rail_x1 $vdd_y $rail_x2 [expr {$vdd_y + 1.0}]
    rect via1 [expr {$rail_x2 - 0.55}] [expr {$vdd_y + 0.1}] [expr {$rail_x2 - 0.05}] [expr {$vdd_y + 0.9}]
}
set mirror 0

# VDD of both rows joined across the axis at the RFB end
rect metal2 [expr {$rail_x2 - 0.6}] [expr {-$vdd_y - 1.0}] $rail_x2 [expr {$vdd_y + 1.0}]
pin VDD metal1 [expr {$rail_x2 - 2.0}] $vdd_y [expr {$rail_x2 - 1.0}] [expr {$vdd_y + 1.0}]

# ---------------------------------------------------------------- VSS
# A Metal1 plane under each port strip, continuing as the line sections' ground, and
# stacked planes at the RFA end that take the arms' Rp and Cc to it.
proc taps {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    for {set y [expr {$y1 + 0.3}]} {$y + 0.8 <= $y2} {set y [expr {$y + 2.0}]} {
        rect psubdiff [expr {$x1 + 0.3}] $y [expr {$x2 - 0.3}] [expr {$y + 0.8}]
        rect psubdiffcont [expr {$x1 + 0.4}] [expr {$y + 0.1}] [expr {$x2 - 0.4}] [expr {$y + 0.7}]
    }
}
taps 0.3 -3.5 [expr {$rfa_x1 - 0.5}] 3.5
taps [expr {$rfb_x2 + 0.5}] -3.5 [expr {$W - 0.3}] 3.5
set y_top 38.0
foreach mirror {0 1} {
    taps 0.3 3.5 $x_vss $y_top
    foreach level {2 3 4 5} {
        rect [lindex $metals $level] 0.3 3.5 $x_vss $y_top
        rect via[expr {$level - 1}] 0.36 3.56 [expr {$x_vss - 0.06}] [expr {$y_top - 0.06}]
    }
    # split in two, since Metal1 wider than 30 um needs slits
    set slit [expr {($unit_x(8) + $W) / 2.0}]
    taps [expr {$unit_x(8) - 1.0}] 3.5 [expr {$slit - 0.3}] [expr {$vss_y - 1.0}]
    taps [expr {$slit + 0.3}] 3.5 [expr {$W - 0.3}] [expr {$vss_y - 1.0}]
    stack [expr {$unit_x(8) - 1.0}] 10.0 [expr {$unit_x(8) + 1.0}] 12.0 1 5
    rect metal5 0.3 [expr {$y_top - 1.4}] [expr {$unit_x(8) + 1.0}] $y_top
    rect metal5 [expr {$unit_x(8) - 1.0}] 10.0 [expr {$unit_x(8) + 1.0}] $y_top
}
set mirror 0

# The band below Ms carries VSS from the RFB end to the RFA end, where the pin is, so
# that the capacitance at RFB does not return through a long path. It keeps off the
# columns on Metal3 and off Ms's gate line on Metal2.
set band1 [expr {-$y_chain - 3.4}]
set band2 [expr {-$ms_out2 - 0.7}]
taps 0.3 $band1 [expr {$W - 0.3}] $band2
foreach level {4 5} {
    rect [lindex $metals $level] 0.3 $band1 [expr {$W - 0.3}] $band2
}
rect via4 0.36 [expr {$band1 + 0.06}] [expr {$W - 0.36}] [expr {$band2 - 0.06}]
rect metal3 [expr {$rfb_x2 + 1.0}] $band1 [expr {$W - 0.3}] $band2
rect via3 [expr {$rfb_x2 + 1.06}] [expr {$band1 + 0.06}] [expr {$W - 0.36}] [expr {$band2 - 0.06}]
foreach {x1 x2} [list 0.3 [expr {$rfa_x1 - 1.0}] [expr {$rfb_x2 + 1.0}] [expr {$x_driver - 3.0}]] {
    stack $x1 $band1 $x2 $band2 1 4
}
pin VSS metal1 0.5 -1.0 3.0 1.0

# RF path on TopMetal2 along the axis, with the port pins at the short edges
pin RFA metal7 0 -2.5 $rfa_x2 2.5
pin RFB metal7 $rfb_x1 -2.5 $W 2.5

save att16_pi
gds write $out
quit -noprompt

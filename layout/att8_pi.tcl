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

# via stack from metal $from up to metal $to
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

# vias from Metal1 to Metal3 on each strip of a switch, every other strip on its own
# half: even strips span the first y range, odd strips the second
proc finger_vias {first_x nf even odd} {
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first_x + 0.51 * $k}]
        lassign [expr {$k % 2 == 0 ? $even : $odd}] y1 y2
        stack 1 3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    label $name FreeSans 0.4 0 0 0 c $layer
    port make
}

# floorplan
set width 50.0
set rf_edge 2.5
set channel {drive_series 45.2 drive_shunt 46.0 drive_trim0 46.8 drive_trim1 47.6 drive_trim2 48.4}
set track {drive_series 41.0 drive_shunt 41.8 drive_trim0 42.6 drive_trim1 43.4 drive_trim2 44.2}
set gate_track {0 28.6 1 29.4 2 30.2}
set unit_x0 16.5
set unit_pitch 2.6
set unit_segments {dummy 2 1 2 0 2 1 2 dummy}
set rp_length 1.475
set unit_length 7.2
set cc_side 6.95

# VSS edge strips, joined by the straps of each row
rect metal1 0.3 -46.0 1.3 46.0
rect metal1 [expr {$width - 1.3}] -46.0 [expr {$width - 0.3}] 46.0

# RF path on TopMetal2 over the Metal1 plane
rect metal7 0 -$rf_edge 16.0 $rf_edge
rect metal7 33.9 -$rf_edge $width $rf_edge
rect metal1 0.3 -3.5 12.0 3.5
rect metal1 38.0 -3.5 [expr {$width - 0.3}] 3.5

# series switch Ms: RFA comb on top, RFB comb below and out on Metal4
# Vias go on each strip's own half only. With the generator's Metal2 over every strip the
# fingers coupled RFA to RFB by 35 fF.
device sg13_lv_rfnmos Ms 21.0 0 w 9.17 l 0.13 nf 12 viasrc 0 viadrn 0
finger_vias [expr {21.0 - 3.06}] 12 {0.5 4.25} {-4.25 -0.5}
rect metal3 12.6 0.45 24.2 4.3
rect metal3 17.8 -4.3 24.2 -0.45
rect via3 18.5 -4.0 23.6 -0.8
rect metal4 17.8 -4.3 37.4 -0.45

# compensation switch Mx between Rs1 and Rs2
device sg13_lv_rfnmos Mx 29.0 0 w 7.7 l 0.13 nf 5 viasrc 0 viadrn 0
finger_vias [expr {29.0 - 1.275}] 5 {0.5 3.55} {-3.55 -0.5}
rect metal3 27.6 0.45 30.4 3.6
rect metal3 27.6 -3.6 30.4 -0.45

device rppd Rs1 25.0 7.8 w 4.815 l 0.54 bar 0
rect via2 26.6 7.19 27.2 7.39
rect metal3 26.6 3.0 27.8 7.45
stack 2 4 22.8 8.21 24.0 8.41
rect metal4 12.6 8.05 24.0 8.6

# No guard ring: the EXTBlock that Magic draws around an rsil comes within 0.31 um of the
# ring's pSD (EXTB.c).
device rsil Rs2 25.0 -8.0 w 6 l 1.2 bar 0 guard 0
rect via2 26.6 -7.3 27.6 -7.1
rect metal3 26.6 -7.35 27.8 -3.0
stack 2 4 22.3 -8.9 23.5 -8.7
rect metal4 22.3 -9.1 37.4 -8.5

# gate resistors of Ms and Mx, fed from the channel on Metal4
device rhigh Rgs 16.5 -7.5 turn w 0.5 l 3.275 bar 0
rect metal2 18.0 -7.7 18.9 -4.7
stack 2 4 14.42 -7.7 14.82 -7.3
rect metal4 14.42 -10.6 14.82 -7.3
rect metal4 14.42 -10.6 [expr {[dict get $channel drive_series] + 0.2}] -10.2

device rhigh Rgx 33.5 7.5 turn w 0.5 l 6.655 bar 0
rect metal2 29.92 3.93 30.12 7.6
stack 2 4 36.9 7.3 37.3 7.7
rect metal4 36.9 7.3 [expr {[dict get $channel drive_shunt] + 0.2}] 7.7

# RF stacks down from TopMetal2: RFA left of Ms, RFB right of Mx
rect metal3 12.6 -2.4 15.9 4.3
rect via3 12.7 -2.3 15.8 3.3
rect metal4 12.6 -2.4 15.9 8.6
rect via4 12.7 -2.3 15.8 2.3
rect metal5 12.6 -2.4 15.9 12.5
rect via5 12.8 -2.1 15.7 2.1
rect metal6 12.5 -2.5 16.0 3.5
rect via6 13.0 -1.9 15.5 1.9

rect metal4 34.0 -9.1 37.4 2.4
rect via4 34.1 -2.3 37.3 2.3
rect metal5 34.0 -12.5 37.4 2.4
rect via5 34.2 -2.1 37.2 2.1
rect metal6 33.9 -2.5 37.5 2.5
rect via6 34.4 -1.9 37.0 1.9

# VSS of the series devices
rect metal1 0.3 -5.6 17.6 -5.15
rect metal1 15.0 -6.7 15.6 -5.4
rect metal1 24.8 -0.3 26.95 0.3
rect metal1 22.0 5.2 22.6 6.5
rect metal1 22.0 -6.45 22.6 -5.2
rect metal1 28.0 7.0 29.15 7.6

# one shunt arm, mirrored about the axis: s = 1 for arm a (RFA), -1 for arm b (RFB)
proc arm {s side} {
    global unit_x0 unit_pitch unit_segments gate_track track width rp_length cc_side unit_length

    # RF bus on Metal5, VSS straps on Metal1
    rect metal5 2.0 [expr {$s * 11.5}] 38.2 [expr {$s * 12.5}]
    rect metal1 0.3 [expr {$s * 12.7}] 44.0 [expr {$s * 13.2}]
    rect metal1 0.3 [expr {$s * 30.9}] 44.0 [expr {$s * 31.5}]
    rect metal3 [expr {$cc_side + 0.78}] [expr {$s * 27.0}] 42.5 [expr {$s * 27.6}]

    # phase capacitor: top plate to the RF bus, bottom plate up to the arm node
    set plate [expr {$cc_side / 2.0 + 0.6}]
    set cx [expr {1.0 + $plate}]
    set cy [expr {13.14 + $plate}]
    set right [expr {$cx + $plate}]
    set top [expr {$cy + $plate}]
    device cap_cmim Cc$side $cx [expr {$s * $cy}] w $cc_side l $cc_side
    rect metal6 [expr {$cx - 1.0}] [expr {$s * 11.1}] [expr {$cx + 1.0}] [expr {$s * $cy}]
    rect via5 [expr {$cx - 0.5}] [expr {$s * 11.6}] [expr {$cx + 0.5}] [expr {$s * 12.4}]
    rect metal5 [expr {$right - 1.72}] [expr {$s * ($top - 0.06)}] $right [expr {$s * ($top + 1.74)}]
    stack 3 5 [expr {$right - 1.42}] [expr {$s * ($top + 0.74)}] [expr {$right - 0.22}] [expr {$s * ($top + 1.54)}]
    rect metal3 [expr {$right - 1.42}] [expr {$s * ($top + 0.74)}] [expr {$right - 0.22}] [expr {$s * 27.6}]

    # arm resistor
    set end [expr {$rp_length / 2.0 + 0.28}]
    device rppd Rp$side 12.24 [expr {$s * 14.9}] w 4.005 l $rp_length bar 0
    rect metal2 10.4 [expr {$s * 11.6}] 14.1 [expr {$s * (14.9 - $end)}]
    stack 2 5 10.4 [expr {$s * 11.6}] 14.1 [expr {$s * 12.4}]
    rect via2 10.4 [expr {$s * (14.9 + $end - 0.1)}] 14.1 [expr {$s * (14.9 + $end + 0.1)}]
    rect metal3 10.4 [expr {$s * (14.9 + $end - 0.1)}] 11.4 [expr {$s * 27.6}]

    # trim units, one switch above each, segments interdigitated
    set end [expr {$unit_length / 2.0 + 0.28}]
    set yu [expr {13.92 + $end}]
    set pad [expr {$yu + $end - 0.04}]
    set ring [expr {$yu + $end + 0.63}]
    set i 0
    foreach segment $unit_segments {
        set x [expr {$unit_x0 + $unit_pitch * $i}]
        device rppd Ru${side}_$i $x [expr {$s * $yu}] w 0.5 l $unit_length bar 0
        if {$i < [llength $unit_segments] - 1} {
            rect metal1 [expr {$x + 0.75}] [expr {$s * 15.1}] [expr {$x + $unit_pitch - 0.75}] [expr {$s * 21.1}]
        }
        if {$segment eq "dummy"} {
            # both ends on the unit's own ring
            rect metal1 [expr {$x - 0.2}] [expr {$s * ($pad - 0.04)}] [expr {$x + 0.2}] [expr {$s * ($ring + 0.09)}]
            rect metal1 [expr {$x - 0.2}] [expr {$s * 13.2}] [expr {$x + 0.2}] [expr {$s * 14.0}]
            rect metal2 [expr {$x - 0.2}] [expr {$s * ($pad - 0.29)}] [expr {$x + 0.2}] [expr {$s * ($pad + 0.26)}]
            rect metal2 [expr {$x - 0.2}] [expr {$s * 13.7}] [expr {$x + 0.2}] [expr {$s * 14.25}]
        } else {
            device sg13_lv_rfnmos Mt${side}_$i [expr {$x + 0.255}] [expr {$s * 25.0}] w 1.0 l 0.13 nf 1
            rect metal1 [expr {$x + 0.55}] [expr {$s * ($ring + 0.04)}] [expr {$x + 0.85}] [expr {$s * 23.9}]
            rect metal2 [expr {$x - 0.2}] [expr {$s * 11.6}] [expr {$x + 0.2}] [expr {$s * 14.0}]
            stack 2 5 [expr {$x - 0.2}] [expr {$s * 11.6}] [expr {$x + 0.2}] [expr {$s * 12.4}]
            rect metal2 [expr {$x - 0.2}] [expr {$s * ($pad - 0.29)}] [expr {$x + 0.2}] [expr {$s * ($pad + 0.26)}]
            rect via2 [expr {$x - 0.1}] [expr {$s * ($pad - 0.1)}] [expr {$x + 0.1}] [expr {$s * ($pad + 0.1)}]
            rect metal3 [expr {$x - 0.17}] [expr {$s * ($pad - 0.29)}] [expr {$x + 0.12}] [expr {$s * 25.3}]
            # the unused lower gate pad is too small alone (M2.d)
            rect metal2 [expr {$x + 0.005}] [expr {$s * 24.05}] [expr {$x + 0.505}] [expr {$s * 24.425}]
            rect via2 [expr {$x - 0.1}] [expr {$s * 24.7}] [expr {$x + 0.1}] [expr {$s * 25.3}]
            rect via2 [expr {$x + 0.41}] [expr {$s * 24.7}] [expr {$x + 0.61}] [expr {$s * 25.3}]
            rect metal3 [expr {$x + 0.36}] [expr {$s * 24.65}] [expr {$x + 0.66}] [expr {$s * 27.6}]
            if {$segment > 0} {
                set join [expr {$segment == 1 ? 22.3 : 25.0}]
                rect via3 [expr {$x - 0.15}] [expr {$s * ($join - 0.1)}] [expr {$x + 0.1}] [expr {$s * ($join + 0.1)}]
            }
            set ty [dict get $gate_track $segment]
            rect metal2 [expr {$x + 0.155}] [expr {$s * 25.8}] [expr {$x + 0.355}] [expr {$s * ($ty + 0.2)}]
            stack 2 4 [expr {$x + 0.055}] [expr {$s * ($ty - 0.2)}] [expr {$x + 0.455}] [expr {$s * ($ty + 0.2)}]
        }
        incr i
    }
    rect metal4 21.5 [expr {$s * 22.15}] 32.3 [expr {$s * 22.45}]
    rect metal4 18.9 [expr {$s * 24.85}] 34.9 [expr {$s * 25.15}]
    rect metal4 19.1 [expr {$s * 30.0}] 35.2 [expr {$s * 30.4}]
    rect metal4 21.7 [expr {$s * 29.2}] 32.6 [expr {$s * 29.6}]
    rect metal4 25.8 [expr {$s * 28.4}] 27.4 [expr {$s * 28.8}]

    # shunt switch: drain comb up to the arm node, source comb out to VSS
    device sg13_lv_rfnmos Mp$side 41.3 [expr {$s * 20.0}] w 9.0 l 0.13 nf 4 viasrc 0 viadrn 0
    finger_vias [expr {41.3 - 1.02}] 4 [list [expr {$s * 20.5}] [expr {$s * 24.15}]] \
        [list [expr {$s * 15.85}] [expr {$s * 19.5}]]
    rect metal3 40.1 [expr {$s * 20.45}] 42.5 [expr {$s * 27.6}]
    rect metal3 40.1 [expr {$s * 15.8}] 44.3 [expr {$s * 19.55}]
    stack 1 3 43.5 [expr {$s * 16.0}] 44.3 [expr {$s * 16.8}]
    rect metal1 43.1 [expr {$s * 15.9}] [expr {$width - 0.3}] [expr {$s * 16.9}]
    rect metal2 41.4 [expr {$s * 24.6}] 41.7 [expr {$s * 32.3}]

    # gate resistors, bottom ends on the gate tracks, top ends up to the drive tracks
    set resistors [list \
        Rgt2$side 20.0 1.585 1.935 2 drive_trim2 \
        Rgt1$side 23.0 3.275 2.78 1 drive_trim1 \
        Rgt0$side 26.0 6.655 4.47 0 drive_trim0 \
        Rgp$side 41.55 6.655 4.47 shunt drive_shunt]
    foreach {name x length half segment drive} $resistors {
        set centre [expr {31.4 + $half}]
        set terminal [expr {$half - 0.86}]
        device rhigh $name $x [expr {$s * $centre}] w 0.5 l $length bar 0
        if {$segment ne "shunt"} {
            set ty [dict get $gate_track $segment]
            rect metal2 [expr {$x - 0.18}] [expr {$s * ($ty - 0.2)}] [expr {$x + 0.18}] [expr {$s * ($centre - $terminal)}]
            stack 2 4 [expr {$x - 0.2}] [expr {$s * ($ty - 0.2)}] [expr {$x + 0.2}] [expr {$s * ($ty + 0.2)}]
        }
        set dy [dict get $track $drive]
        rect metal2 [expr {$x - 0.18}] [expr {$s * ($centre + $terminal)}] [expr {$x + 0.18}] [expr {$s * ($dy + 0.2)}]
        stack 2 4 [expr {$x - 0.2}] [expr {$s * ($dy - 0.2)}] [expr {$x + 0.2}] [expr {$s * ($dy + 0.2)}]
    }
}

arm 1 a
arm -1 b

# drive tracks on Metal4 above arm a and below arm b, joined in the channel on Metal2
foreach {drive x} $channel {
    set dy [dict get $track $drive]
    rect metal4 15.5 [expr {$dy - 0.2}] [expr {$x + 0.2}] [expr {$dy + 0.2}]
    if {$drive eq "drive_series"} {
        rect metal2 [expr {$x - 0.2}] -10.6 [expr {$x + 0.2}] [expr {$dy + 0.2}]
        stack 2 4 [expr {$x - 0.2}] -10.6 [expr {$x + 0.2}] -10.2
    } else {
        rect metal4 15.5 [expr {-$dy - 0.2}] [expr {$x + 0.2}] [expr {-$dy + 0.2}]
        rect metal2 [expr {$x - 0.2}] [expr {-$dy - 0.2}] [expr {$x + 0.2}] [expr {$dy + 0.2}]
        stack 2 4 [expr {$x - 0.2}] [expr {-$dy - 0.2}] [expr {$x + 0.2}] [expr {-$dy + 0.2}]
    }
    stack 2 4 [expr {$x - 0.2}] [expr {$dy - 0.2}] [expr {$x + 0.2}] [expr {$dy + 0.2}]
    if {$drive eq "drive_shunt"} {
        stack 2 4 [expr {$x - 0.2}] 7.3 [expr {$x + 0.2}] 7.7
    }
}

# drivers: two inverters per input between the VSS and VDD rails at the top edge
set n_y 48.0
set p_y 53.0
set mid_y 50.0
rect metal1 0.3 45.2 [expr {$width - 0.3}] 46.0
rect psubdiff 15.7 45.25 40.3 45.95
rect psubdiffcont 16.0 45.4 40.0 45.8
rect nwell 15.5 50.4 40.5 57.0
rect metal1 15.5 55.6 40.5 56.4
rect nsubdiff 15.8 55.65 40.2 56.35
rect nsubdiffcont 16.0 55.8 40.0 56.2

# Gates are contacted on Metal1 only, because the generator's Metal2 gate pad lies 0.1 um from
# the drain strip of a 0.5 um device (M2.b).
proc inverter {name x wn wp out_side} {
    global n_y p_y mid_y
    set rail_via [expr {$out_side > 0 ? "viadrn" : "viasrc"}]
    device sg13_lv_nmos Mn$name $x $n_y w $wn l 0.13 nf 1 botc 0 viagate 0 $rail_via 0
    device sg13_lv_pmos Mp$name $x $p_y w $wp l 0.13 nf 1 topc 0 viagate 0 $rail_via 0
    set out [expr {$x + $out_side * 0.255}]
    set rail [expr {$x - $out_side * 0.255}]
    rect metal1 [expr {$rail - 0.13}] 45.6 [expr {$rail + 0.13}] $n_y
    rect metal1 [expr {$rail - 0.13}] $p_y [expr {$rail + 0.13}] 56.0
    rect metal1 [expr {$x - 0.1}] [expr {$n_y + $wn / 2.0 + 0.2}] [expr {$x + 0.1}] [expr {$p_y - $wp / 2.0 - 0.2}]
    set via [expr {$x + $out_side * 0.75}]
    set out_edge [expr {$out - $out_side * 0.05}]
    foreach {y1 y2} [list [expr {$n_y - 0.3}] [expr {$n_y + 0.1}] [expr {$p_y - 0.1}] [expr {$p_y + 0.3}]] {
        rect metal2 [expr {min($out_edge, $via)}] $y1 [expr {max($out_edge, $via)}] $y2
        rect via2 [expr {$via - 0.2}] $y1 [expr {$via + 0.2}] $y2
    }
    rect metal3 [expr {$via - 0.15}] [expr {$n_y - 0.3}] [expr {$via + 0.15}] [expr {$p_y + 0.3}]
    return $via
}

set chains {A 17.0 2 4 1 2 drive_series drive_shunt
            T2 23.0 0.5 1 0.5 1 {} drive_trim2
            T1 29.0 0.5 1 0.5 1 {} drive_trim1
            T0 35.0 0.5 1 0.5 1 {} drive_trim0}
foreach {input x wn1 wp1 wn2 wp2 drive1 drive2} $chains {
    set first [inverter ${input}_1 $x $wn1 $wp1 -1]
    set second [inverter ${input}_2 [expr {$x + 3.0}] $wn2 $wp2 1]

    # input from the top edge
    rect metal1 $x [expr {$mid_y - 0.2}] [expr {$x + 1.25}] [expr {$mid_y + 0.2}]
    stack 1 3 [expr {$x + 0.85}] [expr {$mid_y - 0.2}] [expr {$x + 1.25}] [expr {$mid_y + 0.2}]
    rect metal3 [expr {$x + 0.9}] $mid_y [expr {$x + 1.2}] 58.0
    pin $input metal3 [expr {$x + 0.9}] 57.6 [expr {$x + 1.2}] 58.0

    # first inverter into the second on Metal4
    rect via3 [expr {$first - 0.2}] [expr {$mid_y - 0.2}] [expr {$first + 0.2}] [expr {$mid_y + 0.2}]
    rect metal4 [expr {$first - 0.2}] [expr {$mid_y - 0.2}] [expr {$x + 2.45}] [expr {$mid_y + 0.2}]
    stack 1 4 [expr {$x + 2.05}] [expr {$mid_y - 0.2}] [expr {$x + 2.45}] [expr {$mid_y + 0.2}]
    rect metal1 [expr {$x + 2.05}] [expr {$mid_y - 0.2}] [expr {$x + 3.0}] [expr {$mid_y + 0.2}]

    # outputs down to their drive tracks
    foreach via [list $first $second] drive [list $drive1 $drive2] {
        if {$drive eq ""} continue
        set dy [dict get $track $drive]
        rect metal3 [expr {$via - 0.15}] [expr {$dy - 0.2}] [expr {$via + 0.15}] $n_y
        rect via3 [expr {$via - 0.2}] [expr {$dy - 0.2}] [expr {$via + 0.2}] [expr {$dy + 0.2}]
    }
}

# ports
pin RFA metal7 0 -$rf_edge 1.0 $rf_edge
pin RFB metal7 [expr {$width - 1.0}] -$rf_edge $width $rf_edge
pin VSS metal1 0.3 -46.0 1.3 46.0
pin VDD metal1 15.5 55.6 40.5 56.4

gds write $out
quit -noprompt

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -150 0 2 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} 3650 0 0 0 {name=p2 lab=RFOUT}
C {devices/ipin.sym} 1300 500 0 0 {name=p3 lab=DIN}
C {devices/ipin.sym} 1300 540 0 0 {name=p4 lab=CLK}
C {devices/ipin.sym} 1300 580 0 0 {name=p5 lab=LEN}
C {devices/ipin.sym} 1300 620 0 0 {name=p6 lab=RST}
C {devices/opin.sym} 2020 540 0 0 {name=p7 lab=SDO}
C {devices/ipin.sym} -100 -400 0 0 {name=p8 lab=TRIM16_2}
C {devices/ipin.sym} -100 -360 0 0 {name=p9 lab=TRIM16_1}
C {devices/ipin.sym} -100 -320 0 0 {name=p10 lab=TRIM16_0}
C {devices/ipin.sym} -100 -280 0 0 {name=p11 lab=TRIM8_2}
C {devices/ipin.sym} -100 -240 0 0 {name=p12 lab=TRIM8_1}
C {devices/ipin.sym} -100 -200 0 0 {name=p13 lab=TRIM8_0}
C {devices/iopin.sym} -100 -120 2 0 {name=p14 lab=VDD}
C {devices/iopin.sym} -100 -80 2 0 {name=p15 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=Rbleed_in
w=0.5u
l=19.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -150 0 0 0 {lab=RFIN}
N 0 0 0 30 {lab=RFIN}
C {devices/lab_pin.sym} 0 90 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 3500 60 0 0 {name=Rbleed_out
w=0.5u
l=19.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3500 30 3500 0 {lab=RFOUT}
C {devices/lab_pin.sym} 3500 90 2 0 {name=l2 sig_type=std_logic lab=VSS}
T {Rbleed_in, Rbleed_out:
10 kohm port bleeds that
hold the RF path at 0 V} 30 110 0 0 0.2 0.2 {}
C {devices/ind.sym} 150 0 3 0 {name=Lstub_in
m=1
value=188.0p}
N 0 0 120 0 {lab=RFIN}
N 180 0 300 0 {lab=in_2}
C {devices/lab_wire.sym} 210 0 0 0 {name=l3 sig_type=std_logic lab=in_2}
T {input stub 416 um
188.0 pH, 1.58 ohm
2 x 13.31 fF} 80 40 0 0 0.2 0.2 {}
C {att2_bt.sym} 420 0 0 0 {name=Xatt2}
N 420 -70 420 -110 {lab=A2}
C {devices/lab_pin.sym} 420 -110 2 0 {name=l4 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 380 70 1 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 70 1 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/ind.sym} 690 0 3 0 {name=L1
m=1
value=321.8p}
N 540 0 660 0 {lab=out_2}
C {devices/lab_wire.sym} 560 0 0 0 {name=l7 sig_type=std_logic lab=out_2}
N 720 0 840 0 {lab=in_16}
C {devices/lab_wire.sym} 750 0 0 0 {name=l8 sig_type=std_logic lab=in_16}
T {L1 712 um, two halves
2 x 160.9 pH, 2 x 1.352 ohm
11.39, 22.78, 11.39 fF} 620 40 0 0 0.2 0.2 {}
C {att16_pi.sym} 980 0 0 0 {name=Xatt16}
N 920 -70 920 -230 {lab=A5}
C {devices/lab_pin.sym} 920 -230 2 0 {name=l9 sig_type=std_logic lab=A5}
N 960 -70 960 -190 {lab=TRIM16_2}
C {devices/lab_pin.sym} 960 -190 2 0 {name=l10 sig_type=std_logic lab=TRIM16_2}
N 1000 -70 1000 -150 {lab=TRIM16_1}
C {devices/lab_pin.sym} 1000 -150 2 0 {name=l11 sig_type=std_logic lab=TRIM16_1}
N 1040 -70 1040 -110 {lab=TRIM16_0}
C {devices/lab_pin.sym} 1040 -110 2 0 {name=l12 sig_type=std_logic lab=TRIM16_0}
C {devices/lab_pin.sym} 940 70 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 70 1 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/ind.sym} 1270 0 3 0 {name=L2
m=1
value=301.8p}
N 1120 0 1240 0 {lab=out_16}
C {devices/lab_wire.sym} 1140 0 0 0 {name=l15 sig_type=std_logic lab=out_16}
N 1300 0 1420 0 {lab=in_1}
C {devices/lab_wire.sym} 1330 0 0 0 {name=l16 sig_type=std_logic lab=in_1}
T {L2 668 um, two halves
2 x 150.9 pH, 2 x 1.268 ohm
10.69, 21.38, 10.69 fF} 1200 40 0 0 0.2 0.2 {}
C {att1_bt.sym} 1540 0 0 0 {name=Xatt1}
N 1540 -70 1540 -110 {lab=A1}
C {devices/lab_pin.sym} 1540 -110 2 0 {name=l17 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1500 70 1 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 70 1 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/ind.sym} 1810 0 3 0 {name=L3
m=1
value=327.6p}
N 1660 0 1780 0 {lab=out_1}
C {devices/lab_wire.sym} 1680 0 0 0 {name=l20 sig_type=std_logic lab=out_1}
N 1840 0 1960 0 {lab=in_8}
C {devices/lab_wire.sym} 1870 0 0 0 {name=l21 sig_type=std_logic lab=in_8}
T {L3 725 um, two halves
2 x 163.8 pH, 2 x 1.376 ohm
11.60, 23.20, 11.60 fF} 1740 40 0 0 0.2 0.2 {}
C {att8_pi.sym} 2100 0 0 0 {name=Xatt8}
N 2040 -70 2040 -230 {lab=A4}
C {devices/lab_pin.sym} 2040 -230 2 0 {name=l22 sig_type=std_logic lab=A4}
N 2080 -70 2080 -190 {lab=TRIM8_2}
C {devices/lab_pin.sym} 2080 -190 2 0 {name=l23 sig_type=std_logic lab=TRIM8_2}
N 2120 -70 2120 -150 {lab=TRIM8_1}
C {devices/lab_pin.sym} 2120 -150 2 0 {name=l24 sig_type=std_logic lab=TRIM8_1}
N 2160 -70 2160 -110 {lab=TRIM8_0}
C {devices/lab_pin.sym} 2160 -110 2 0 {name=l25 sig_type=std_logic lab=TRIM8_0}
C {devices/lab_pin.sym} 2060 70 1 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 70 1 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/ind.sym} 2390 0 3 0 {name=L4
m=1
value=216.0p}
N 2240 0 2360 0 {lab=out_8}
C {devices/lab_wire.sym} 2260 0 0 0 {name=l28 sig_type=std_logic lab=out_8}
N 2420 0 2540 0 {lab=in_05}
C {devices/lab_wire.sym} 2450 0 0 0 {name=l29 sig_type=std_logic lab=in_05}
T {L4 478 um
216.0 pH, 1.815 ohm
2 x 15.30 fF} 2320 40 0 0 0.2 0.2 {}
C {att05_bt.sym} 2660 0 0 0 {name=Xatt05}
N 2660 -70 2660 -110 {lab=A0}
C {devices/lab_pin.sym} 2660 -110 2 0 {name=l30 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 2620 70 1 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2700 70 1 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/ind.sym} 2940 0 3 0 {name=L5
m=1
value=107.6p}
N 2780 0 2910 0 {lab=out_05}
C {devices/lab_wire.sym} 2800 0 0 0 {name=l33 sig_type=std_logic lab=out_05}
N 2970 0 3100 0 {lab=in_4}
C {devices/lab_wire.sym} 3000 0 0 0 {name=l34 sig_type=std_logic lab=in_4}
T {L5 238 um
107.6 pH, 0.904 ohm
2 x 7.62 fF} 2870 40 0 0 0.2 0.2 {}
C {att4_pi.sym} 3220 0 0 0 {name=Xatt4}
N 3220 -70 3220 -110 {lab=A3}
C {devices/lab_pin.sym} 3220 -110 2 0 {name=l35 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 3180 70 1 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3260 70 1 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/ind.sym} 3460 0 3 0 {name=Lstub_out
m=1
value=70.5p}
N 3340 0 3430 0 {lab=out_4}
N 3490 0 3650 0 {lab=RFOUT}
C {devices/lab_wire.sym} 3370 0 0 0 {name=l38 sig_type=std_logic lab=out_4}
T {output stub 156 um
70.5 pH, 0.592 ohm
2 x 4.99 fF} 3410 40 0 0 0.2 0.2 {}
C {cielo_step_ctrl.sym} 1660 560 0 0 {name=Xctrl}
N 1300 500 1520 500 {lab=DIN}
N 1300 540 1520 540 {lab=CLK}
N 1300 580 1520 580 {lab=LEN}
N 1300 620 1520 620 {lab=RST}
N 1560 420 1560 180 {lab=A5}
C {devices/lab_pin.sym} 1560 180 2 0 {name=l39 sig_type=std_logic lab=A5}
N 1600 420 1600 220 {lab=A4}
C {devices/lab_pin.sym} 1600 220 2 0 {name=l40 sig_type=std_logic lab=A4}
N 1640 420 1640 260 {lab=A3}
C {devices/lab_pin.sym} 1640 260 2 0 {name=l41 sig_type=std_logic lab=A3}
N 1680 420 1680 300 {lab=A2}
C {devices/lab_pin.sym} 1680 300 2 0 {name=l42 sig_type=std_logic lab=A2}
N 1720 420 1720 340 {lab=A1}
C {devices/lab_pin.sym} 1720 340 2 0 {name=l43 sig_type=std_logic lab=A1}
N 1760 420 1760 380 {lab=A0}
C {devices/lab_pin.sym} 1760 380 2 0 {name=l44 sig_type=std_logic lab=A0}
N 1800 540 2020 540 {lab=SDO}
C {devices/lab_pin.sym} 1620 720 1 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 720 1 0 {name=l46 sig_type=std_logic lab=VSS}
T {CIELO-STEP macro} -150 -800 0 0 0.6 0.6 {}
T {For reading only. The simulated macro is the hand-written spice/cielo_step.spice, with the core in
spice/cielo_step_core.spice and the control netlist from the synthesis. This sheet follows their order
and names (in_2, out_2 and so on are the core's nodes) and is netlisted by make netlists as a check, never simulated.
Each line section is drawn as its inductance, with its series resistance and its capacitance to VSS at its ends
(and middle) written beside it.} -150 -680 0 0 0.3 0.3 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rs1 rppd 19.4 ohm: rest of the
series arm} 300 -500 0 0 0.2 0.2 {}
T {Cw_series_1: Metal5 3
um x 14 um over
Metal1, 1.5 fF} 510 -150 0 0 0.16 0.16 {}
T {Mx 76u: Ron 7.9 ohm, on in
attenuation only. Its rise at
low supply adds series
resistance, which offsets the
lighter shunt arms and the
higher Ms loss of the
reference state. Junctions 42
fF} 600 -500 0 0 0.2 0.2 {}
T {Cw_series_x: Metal5 3
um x 20 um over
Metal1, 2.2 fF} 810 -150 0 0 0.16 0.16 {}
T {Rs2 rsil 0.87 ohm: its +3100
ppm/K sets the temperature
slope to zero} 900 -500 0 0 0.2 0.2 {}
T {Ms 125u: Ron 4.8 ohm, Coff 24 fF, junctions 68 fF} 150 -630 0 0 0.2 0.2 {}
T {Cw_RFA 9.9 fF: TopMetal2 strip, RF stack
and Ms comb as in the drawn
8 dB cell, 6.6 fF, and the
Rpa and Cca taps with
their Metal5 bus, 3.3 fF} 40 -90 0 0 0.16 0.16 {}
T {Cw_RFB 9.9 fF: TopMetal2 strip, RF stack
and Ms comb as in the drawn
8 dB cell, 6.6 fF, and the
Rpb and Ccb taps with
their Metal5 bus, 3.3 fF} 1200 -90 0 0 0.16 0.16 {}
T {Rpa 182.8 ohm: arm 212.6 ohm
with the switch} -270 -170 0 0 0.2 0.2 {}
T {Cca 25 fF: offsets the phase
advance from the Ms
off-capacitance and its
finger metal} -270 -100 0 0 0.2 0.2 {}
T {Rgpa 20k: Rg*Cg 0.7 ns
on the 36 fF gate, gate
tracking 0.91 off} -90 540 0 0 0.2 0.2 {}
T {Mpa 20u: Ron 29.8 ohm
(14% of the arm), Coff
10 fF} -330 390 0 0 0.2 0.2 {}
T {Cw_arm_a 7.6 fF: Cca bottom plate and
Rpa risers, 3.8 fF, and
Mpa drain comb with its
Metal3 riser, 0.19 fF/um,
3.8 fF} 140 325 0 0 0.16 0.16 {}
T {Rpb 182.8 ohm: arm 212.6 ohm
with the switch} 1440 -170 0 0 0.2 0.2 {}
T {Ccb 25 fF: offsets the phase
advance from the Ms
off-capacitance and its
finger metal} 1440 -100 0 0 0.2 0.2 {}
T {Rgpb 20k: Rg*Cg 0.7 ns
on the 36 fF gate, gate
tracking 0.91 off} 1310 540 0 0 0.2 0.2 {}
T {Mpb 20u: Ron 29.8 ohm
(14% of the arm), Coff
10 fF} 1070 390 0 0 0.2 0.2 {}
T {Cw_arm_b 7.6 fF: Ccb bottom plate and
Rpb risers, 3.8 fF, and
Mpb drain comb with its
Metal3 riser, 0.19 fF/um,
3.8 fF} 1460 400 0 0 0.16 0.16 {}
T {Rgs 9k: Rg*Cg 1.8 ns on
the 203 fF gate, gate
tracking 0.91 off} 260 540 0 0 0.2 0.2 {}
T {Rgx 15k: Rg*Cg 1.9 ns on
the 125 fF gate, gate
tracking 0.90 off} 710 540 0 0 0.2 0.2 {}
T {Mp1 4u: twice Mn1 for
equal edges} 160 1140 0 0 0.2 0.2 {}
T {Mn1 2u: drives Ms
through Rgs} 160 1190 0 0 0.2 0.2 {}
T {Mp2 2u: twice Mn2} 360 1140 0 0 0.2 0.2 {}
T {Mn2 1u: drives both
shunt gates} 360 1190 0 0 0.2 0.2 {}
T {4 dB switched Pi} -200 -860 0 0 0.6 0.6 {}
T {Cw_*: Estimated wire loads from the drawn Pi cells' extraction, until the cell is drawn} -200 -780 0 0 0.3 0.3 {}
T {Cw_RFA_RFB 20.6 fF: Ms finger metal, 14 Metal1
strips of 8.9 um under
Metal3 combs, 0.165 fF/um
of switch as in the drawn
Pi cells} 1170 -950 0 0 0.16 0.16 {}
T {Cw_series_1_x 12.5 fF: Mx finger metal, 10
strips of 7.6 um,
0.165 fF/um} 1470 -950 0 0 0.16 0.16 {}
C {devices/iopin.sym} -200 -300 2 0 {name=p900 lab=RFA}
C {devices/iopin.sym} 1600 -300 0 0 {name=p901 lab=RFB}
C {devices/ipin.sym} 120 1000 0 0 {name=p902 lab=A}
C {devices/iopin.sym} 60 900 2 0 {name=p903 lab=VDD}
C {devices/iopin.sym} 60 1100 2 0 {name=p904 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 250 -540 3 0 {name=Ms
l=0.13u
w=125u
ng=14
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 250 620 0 0 {name=Rgs
w=0.5u
l=2.935u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 400 -300 3 0 {name=Rs1
w=11.8u
l=0.61u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rsil.sym} 1000 -300 3 0 {name=Rs2
w=20.065u
l=1.21u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 -280 3 0 {name=Mx
l=0.13u
w=76u
ng=10
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 700 620 0 0 {name=Rgx
w=0.5u
l=4.965u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -90 150 0 0 {name=Rpa
w=2.035u
l=1.165u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -230 150 0 0 {name=Cca model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -60 400 0 0 {name=Mpa
l=0.13u
w=20u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} -100 620 0 0 {name=Rgpa
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1450 150 0 0 {name=Rpb
w=2.035u
l=1.165u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1590 150 0 0 {name=Ccb model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1340 400 0 0 {name=Mpb
l=0.13u
w=20u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1300 620 0 0 {name=Rgpb
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1060 0 0 {name=Mn1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 940 0 0 {name=Mp1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1060 0 0 {name=Mn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 940 0 0 {name=Mp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/capa.sym} 80 -150 0 0 {name=Cw_RFA m=1 value=9.9f}
C {devices/capa.sym} 1320 -150 0 0 {name=Cw_RFB m=1 value=9.9f}
C {devices/capa.sym} 550 -200 0 0 {name=Cw_series_1 m=1 value=1.5f}
C {devices/capa.sym} 850 -200 0 0 {name=Cw_series_x m=1 value=2.2f}
C {devices/capa.sym} 60 360 0 0 {name=Cw_arm_a m=1 value=7.6f}
C {devices/capa.sym} 1440 360 0 0 {name=Cw_arm_b m=1 value=7.6f}
N 0 -560 0 0 {lab=RFA}
N 1400 -560 1400 0 {lab=RFB}
N -200 -300 0 -300 {lab=RFA}
N 1400 -300 1600 -300 {lab=RFB}
N 0 -300 370 -300 {lab=RFA}
N 550 -300 550 -230 {lab=series_1}
N 430 -300 670 -300 {lab=series_1}
N 700 -300 700 -350 {lab=VSS}
N 850 -300 850 -230 {lab=series_x}
N 730 -300 970 -300 {lab=series_x}
N 1030 -300 1400 -300 {lab=RFB}
N 0 -560 220 -560 {lab=RFA}
N 280 -560 1400 -560 {lab=RFB}
N 250 -560 250 -590 {lab=VSS}
N 0 -220 80 -220 {lab=RFA}
N 80 -220 80 -180 {lab=RFA}
N 1400 -220 1320 -220 {lab=RFB}
N 1320 -220 1320 -180 {lab=RFB}
N -90 0 -90 120 {lab=RFA}
N -90 180 -90 300 {lab=arm_a}
N -230 0 -230 120 {lab=RFA}
N -230 180 -230 300 {lab=arm_a}
N -230 0 -90 0 {lab=RFA}
N -230 300 -90 300 {lab=arm_a}
N 0 0 -90 0 {lab=RFA}
N -40 370 -40 300 {lab=arm_a}
N -40 300 -90 300 {lab=arm_a}
N -40 400 -20 400 {lab=VSS}
N -80 400 -100 400 {lab=gate_shunt_a}
N -100 400 -100 590 {lab=gate_shunt_a}
N -100 650 -100 760 {lab=drive_shunt}
N -40 300 60 300 {lab=arm_a}
N 60 300 60 330 {lab=arm_a}
N 1450 0 1450 120 {lab=RFB}
N 1450 180 1450 300 {lab=arm_b}
N 1590 0 1590 120 {lab=RFB}
N 1590 180 1590 300 {lab=arm_b}
N 1450 0 1590 0 {lab=RFB}
N 1450 300 1590 300 {lab=arm_b}
N 1400 0 1450 0 {lab=RFB}
N 1360 370 1360 300 {lab=arm_b}
N 1360 300 1450 300 {lab=arm_b}
N 1360 400 1380 400 {lab=VSS}
N 1320 400 1300 400 {lab=gate_shunt_b}
N 1300 400 1300 590 {lab=gate_shunt_b}
N 1300 650 1300 760 {lab=drive_shunt}
N 1440 300 1440 330 {lab=arm_b}
N 250 -520 250 590 {lab=gate_series}
N 250 650 250 720 {lab=drive_series}
N 700 -260 700 590 {lab=gate_comp}
N 700 650 700 760 {lab=drive_shunt}
N 180 940 180 1060 {lab=A}
N 220 970 220 1030 {lab=drive_series}
N 220 910 220 880 {lab=VDD}
N 220 1090 220 1110 {lab=VSS}
N 120 1000 180 1000 {lab=A}
N 220 1000 280 1000 {lab=drive_series}
N 280 1000 280 720 {lab=drive_series}
N 220 1000 380 1000 {lab=drive_series}
N 380 940 380 1060 {lab=drive_series}
N 420 970 420 1030 {lab=drive_shunt}
N 420 910 420 880 {lab=VDD}
N 420 1090 420 1110 {lab=VSS}
N 420 1000 480 1000 {lab=drive_shunt}
N 480 1000 480 760 {lab=drive_shunt}
N 250 720 280 720 {lab=drive_series}
N -100 760 1300 760 {lab=drive_shunt}
C {devices/lab_pin.sym} 550 -170 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 490 -300 0 0 {name=l2 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 700 -350 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 850 -170 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 790 -300 0 0 {name=l5 sig_type=std_logic lab=series_x}
C {devices/lab_pin.sym} 250 -590 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -120 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -90 300 0 0 {name=l9 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -20 400 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 430 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -100 480 0 0 {name=l12 sig_type=std_logic lab=gate_shunt_a}
C {devices/lab_pin.sym} 60 390 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1450 300 0 0 {name=l14 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 1380 400 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 430 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1300 480 0 0 {name=l17 sig_type=std_logic lab=gate_shunt_b}
C {devices/lab_pin.sym} 1440 390 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 250 480 0 0 {name=l19 sig_type=std_logic lab=gate_series}
C {devices/lab_wire.sym} 700 480 0 0 {name=l20 sig_type=std_logic lab=gate_comp}
C {devices/lab_pin.sym} 220 880 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 940 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1060 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 880 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 940 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1060 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 270 720 0 0 {name=l29 sig_type=std_logic lab=drive_series}
C {devices/lab_wire.sym} -80 760 0 0 {name=l30 sig_type=std_logic lab=drive_shunt}
C {devices/capa.sym} 1150 -820 0 0 {name=Cw_RFA_RFB m=1 value=20.6f}
C {devices/lab_pin.sym} 1150 -850 0 0 {name=l31 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 1150 -790 0 0 {name=l32 sig_type=std_logic lab=RFB}
C {devices/capa.sym} 1450 -820 0 0 {name=Cw_series_1_x m=1 value=12.5f}
C {devices/lab_pin.sym} 1450 -850 0 0 {name=l33 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 1450 -790 0 0 {name=l34 sig_type=std_logic lab=series_x}

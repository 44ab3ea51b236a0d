v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rs1 rppd 44.9 ohm: one of
three short pieces, whose
fixed contact resistance
offsets the switch share of
the arms at the resistor
corners} 300 -500 0 0 0.2 0.2 {}
T {Metal2 link between
rppd pieces inside the
chain, 0.6 fF} 510 -150 0 0 0.16 0.16 {}
T {Rs2 rppd 44.9 ohm: one of
three short pieces, whose
fixed contact resistance
offsets the switch share of
the arms at the resistor
corners} 600 -500 0 0 0.2 0.2 {}
T {Metal3 link from Rs2
to the Mx drains, 1.4
fF} 810 -150 0 0 0.16 0.16 {}
T {Mx 13.54u: Ron 44 ohm, on in
attenuation only. Its rise at
low supply adds series
resistance, which offsets the
lighter shunt arms and the
higher Ms loss of the
reference state. Junctions 10
fF} 900 -500 0 0 0.2 0.2 {}
T {Metal3 link from the
Mx source to Rs3, 1.3
fF} 1110 -150 0 0 0.16 0.16 {}
T {Rs3 rppd 44.9 ohm: one of
three short pieces, whose
fixed contact resistance
offsets the switch share of
the arms at the resistor
corners} 1200 -500 0 0 0.2 0.2 {}
T {Metal2 link from Rs3
to the rsil, 1.7 fF} 1410 -150 0 0 0.16 0.16 {}
T {Rs4 rsil 9.9 ohm: its +3100
ppm/K sets the temperature
slope to zero at typical} 1500 -500 0 0 0.2 0.2 {}
T {Ms 80u: Ron 7.5 ohm, Coff 15 fF, junctions 44 fF} 150 -630 0 0 0.2 0.2 {}
T {Ms finger metal, Metal1 strips, 8 gaps
of 10 um, 13.0 fF} 1060 -710 0 0 0.16 0.16 {}
T {TopMetal2 line and Cc branch,
stacks and Ms drain bar, 16.4
fF} 40 -90 0 0 0.16 0.16 {}
T {TopMetal2 line and Cc branch,
stacks and Ms source bar, 16.4
fF} 1800 -90 0 0 0.16 0.16 {}
T {Rt0a_1 unit 2070 ohm: about
0.09 dB a step} -500 -60 0 0 0.2 0.2 {}
T {Mt0a 1 x 1u: Ron 703
ohm, 26% of its segment} -490 330 0 0 0.2 0.2 {}
T {Metal2 riser from one
unit to its switch, 0.6
fF} -490 380 0 0 0.16 0.16 {}
T {Rgt0a 20k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} -510 540 0 0 0.2 0.2 {}
T {Rt1a_1 to Rt1a_2 unit 2070 ohm:
about 0.09 dB a step} -800 -60 0 0 0.2 0.2 {}
T {Mt1a 2 x 1u: Ron 352
ohm, 26% of its segment} -790 330 0 0 0.2 0.2 {}
T {Metal2 risers and a
Metal3 bus over two
units, 1.5 fF} -790 380 0 0 0.16 0.16 {}
T {Rgt1a 10k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} -810 540 0 0 0.2 0.2 {}
T {Rt2a_1 to Rt2a_4 unit 2070 ohm:
about 0.09 dB a step} -1220 -60 0 0 0.2 0.2 {}
T {Mt2a 4 x 1u: Ron 176
ohm, 26% of its segment} -1210 330 0 0 0.2 0.2 {}
T {Metal2 risers and a
Metal3 bus over four
units, 3.1 fF} -1210 380 0 0 0.16 0.16 {}
T {Rgt2a 5k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} -1230 540 0 0 0.2 0.2 {}
T {Rpa 78.2 ohm, with the
switch 87.6 ohm} -270 -170 0 0 0.2 0.2 {}
T {Cca 143 fF: offsets the phase
advance from the Ms
off-capacitance and finger
metal} -270 -100 0 0 0.2 0.2 {}
T {Rgpa 15k: Rg*Cg 1.6 ns
on the 105 fF gate, gate
tracking 0.90 off} -90 540 0 0 0.2 0.2 {}
T {Mpa 64u: Ron 9.4 ohm
(11% of the arm), Coff
29 fF} -330 390 0 0 0.2 0.2 {}
T {Metal3 arm bus 57
um, Mp fingers and
Cc bottom plate,
20.9 fF} 140 325 0 0 0.16 0.16 {}
T {Rt0b_1 unit 2070 ohm: about
0.09 dB a step} 2300 -60 0 0 0.2 0.2 {}
T {Mt0b 1 x 1u: Ron 703
ohm, 26% of its segment} 2310 330 0 0 0.2 0.2 {}
T {Metal2 riser from one
unit to its switch, 0.6
fF} 2310 380 0 0 0.16 0.16 {}
T {Rgt0b 20k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} 2290 540 0 0 0.2 0.2 {}
T {Rt1b_1 to Rt1b_2 unit 2070 ohm:
about 0.09 dB a step} 2540 -60 0 0 0.2 0.2 {}
T {Mt1b 2 x 1u: Ron 352
ohm, 26% of its segment} 2550 330 0 0 0.2 0.2 {}
T {Metal2 risers and a
Metal3 bus over two
units, 1.5 fF} 2550 380 0 0 0.16 0.16 {}
T {Rgt1b 10k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} 2530 540 0 0 0.2 0.2 {}
T {Rt2b_1 to Rt2b_4 unit 2070 ohm:
about 0.09 dB a step} 2840 -60 0 0 0.2 0.2 {}
T {Mt2b 4 x 1u: Ron 176
ohm, 26% of its segment} 2850 330 0 0 0.2 0.2 {}
T {Metal2 risers and a
Metal3 bus over four
units, 3.1 fF} 2850 380 0 0 0.16 0.16 {}
T {Rgt2b 5k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} 2830 540 0 0 0.2 0.2 {}
T {Rpb 78.2 ohm, with the
switch 87.6 ohm} 2040 -170 0 0 0.2 0.2 {}
T {Ccb 143 fF: offsets the phase
advance from the Ms
off-capacitance and finger
metal} 2040 -100 0 0 0.2 0.2 {}
T {Rgpb 15k: Rg*Cg 1.6 ns
on the 105 fF gate, gate
tracking 0.90 off} 1910 540 0 0 0.2 0.2 {}
T {Mpb 64u: Ron 9.4 ohm
(11% of the arm), Coff
29 fF} 1670 390 0 0 0.2 0.2 {}
T {Metal3 arm bus 57 um, Mp
fingers and Cc bottom
plate, 20.9 fF} 2060 400 0 0 0.16 0.16 {}
T {Rgs 9k: Rg*Cg 1.2 ns on
the 130 fF gate, gate
tracking 0.91 off} 260 540 0 0 0.2 0.2 {}
T {Rgx 20k: Rg*Cg 0.5 ns on
the 24 fF gate, gate
tracking 0.90 off} 1010 540 0 0 0.2 0.2 {}
T {Mp1 4u: twice Mn1 for
equal edges} 160 1220 0 0 0.2 0.2 {}
T {Mn1 2u: drives Ms
through Rgs} 160 1270 0 0 0.2 0.2 {}
T {Mp2 2u: twice Mn2} 360 1220 0 0 0.2 0.2 {}
T {Mn2 1u: drives both
shunt gates} 360 1270 0 0 0.2 0.2 {}
T {Mpt2_1 1u: twice the
nMOS} 660 1220 0 0 0.2 0.2 {}
T {Mnt2_1 0.5u: static
trim bit, minimum
practical size} 660 1270 0 0 0.2 0.2 {}
T {Mpt2_2 1u: twice the
nMOS} 860 1220 0 0 0.2 0.2 {}
T {Mnt2_2 0.5u: drives
two trim gates} 860 1270 0 0 0.2 0.2 {}
T {Mpt1_1 1u: twice the
nMOS} 1160 1220 0 0 0.2 0.2 {}
T {Mnt1_1 0.5u: static
trim bit, minimum
practical size} 1160 1270 0 0 0.2 0.2 {}
T {Mpt1_2 1u: twice the
nMOS} 1360 1220 0 0 0.2 0.2 {}
T {Mnt1_2 0.5u: drives
two trim gates} 1360 1270 0 0 0.2 0.2 {}
T {Mpt0_1 1u: twice the
nMOS} 1660 1220 0 0 0.2 0.2 {}
T {Mnt0_1 0.5u: static
trim bit, minimum
practical size} 1660 1270 0 0 0.2 0.2 {}
T {Mpt0_2 1u: twice the
nMOS} 1860 1220 0 0 0.2 0.2 {}
T {Mnt0_2 0.5u: drives
two trim gates} 1860 1270 0 0 0.2 0.2 {}
T {16 dB switched Pi with trim} -200 -860 0 0 0.6 0.6 {}
T {Cw_*: Wire loads of the drawn cell (Magic extraction), for the schematic only} -200 -780 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 2 0 {name=p900 lab=RFA}
C {devices/iopin.sym} 2200 -300 0 0 {name=p901 lab=RFB}
C {devices/ipin.sym} 120 1080 0 0 {name=p902 lab=A}
C {devices/ipin.sym} 620 1080 0 0 {name=p903 lab=T2}
C {devices/ipin.sym} 1120 1080 0 0 {name=p904 lab=T1}
C {devices/ipin.sym} 1620 1080 0 0 {name=p905 lab=T0}
C {devices/iopin.sym} 60 980 2 0 {name=p906 lab=VDD}
C {devices/iopin.sym} 60 1180 2 0 {name=p907 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 250 -540 3 0 {name=Ms
l=0.13u
w=80u
ng=8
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
w=4.455u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 700 -300 3 0 {name=Rs2
w=4.455u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1300 -300 3 0 {name=Rs3
w=4.455u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rsil.sym} 1600 -300 3 0 {name=Rs4
w=4u
l=4.35u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 -280 3 0 {name=Mx
l=0.13u
w=13.54u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1000 620 0 0 {name=Rgx
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -90 150 0 0 {name=Rpa
w=12u
l=3.34u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -230 150 0 0 {name=Cca model=cap_cmim w=9.75u l=9.75u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -60 400 0 0 {name=Mpa
l=0.13u
w=64u
ng=8
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} -100 620 0 0 {name=Rgpa
w=0.5u
l=4.965u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -460 80 0 0 {name=Rt0a_1
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -480 200 0 0 {name=Mt0a
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} -520 620 0 0 {name=Rgt0a
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -760 80 0 0 {name=Rt1a_1
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -700 80 0 0 {name=Rt1a_2
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -780 200 0 0 {name=Mt1a
l=0.13u
w=1u
ng=1
m=2
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} -820 620 0 0 {name=Rgt1a
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1180 80 0 0 {name=Rt2a_1
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1120 80 0 0 {name=Rt2a_2
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1060 80 0 0 {name=Rt2a_3
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1000 80 0 0 {name=Rt2a_4
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -1200 200 0 0 {name=Mt2a
l=0.13u
w=1u
ng=1
m=4
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} -1240 620 0 0 {name=Rgt2a
w=0.5u
l=1.585u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2050 150 0 0 {name=Rpb
w=12u
l=3.34u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 2190 150 0 0 {name=Ccb model=cap_cmim w=9.75u l=9.75u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1940 400 0 0 {name=Mpb
l=0.13u
w=64u
ng=8
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1900 620 0 0 {name=Rgpb
w=0.5u
l=4.965u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2340 80 0 0 {name=Rt0b_1
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2320 200 0 0 {name=Mt0b
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2280 620 0 0 {name=Rgt0b
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2580 80 0 0 {name=Rt1b_1
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2640 80 0 0 {name=Rt1b_2
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2560 200 0 0 {name=Mt1b
l=0.13u
w=1u
ng=1
m=2
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2520 620 0 0 {name=Rgt1b
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2880 80 0 0 {name=Rt2b_1
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2940 80 0 0 {name=Rt2b_2
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3000 80 0 0 {name=Rt2b_3
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3060 80 0 0 {name=Rt2b_4
w=0.5u
l=3.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2860 200 0 0 {name=Mt2b
l=0.13u
w=1u
ng=1
m=4
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2820 620 0 0 {name=Rgt2b
w=0.5u
l=1.585u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1140 0 0 {name=Mn1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1020 0 0 {name=Mp1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=Mn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1020 0 0 {name=Mp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1140 0 0 {name=Mnt2_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1020 0 0 {name=Mpt2_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1140 0 0 {name=Mnt2_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1020 0 0 {name=Mpt2_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=Mnt1_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1020 0 0 {name=Mpt1_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1140 0 0 {name=Mnt1_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1020 0 0 {name=Mpt1_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1140 0 0 {name=Mnt0_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1020 0 0 {name=Mpt0_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1140 0 0 {name=Mnt0_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1020 0 0 {name=Mpt0_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/capa.sym} 80 -150 0 0 {name=Cw_RFA
m=1
value=16.4f}
C {devices/capa.sym} 1920 -150 0 0 {name=Cw_RFB
m=1
value=16.4f}
C {devices/capa.sym} 60 360 0 0 {name=Cw_arm_a
m=1
value=20.9f}
C {devices/capa.sym} 2040 360 0 0 {name=Cw_arm_b
m=1
value=20.9f}
C {devices/capa.sym} 550 -200 0 0 {name=Cw_series_1
m=1
value=0.6f}
C {devices/capa.sym} 850 -200 0 0 {name=Cw_series_2
m=1
value=1.4f}
C {devices/capa.sym} 1150 -200 0 0 {name=Cw_series_x
m=1
value=1.3f}
C {devices/capa.sym} 1450 -200 0 0 {name=Cw_series_3
m=1
value=1.7f}
C {devices/capa.sym} -390 200 0 0 {name=Cw_seg0_a
m=1
value=0.6f}
C {devices/capa.sym} -630 200 0 0 {name=Cw_seg1_a
m=1
value=1.5f}
C {devices/capa.sym} -930 200 0 0 {name=Cw_seg2_a
m=1
value=3.1f}
C {devices/capa.sym} 2410 200 0 0 {name=Cw_seg0_b
m=1
value=0.6f}
C {devices/capa.sym} 2710 200 0 0 {name=Cw_seg1_b
m=1
value=1.5f}
C {devices/capa.sym} 3130 200 0 0 {name=Cw_seg2_b
m=1
value=3.1f}
C {devices/capa.sym} 1000 -670 3 0 {name=Cw_RFA_RFB
m=1
value=13.0f}
N 0 -560 0 0 {lab=RFA}
N 2000 -560 2000 0 {lab=RFB}
N -200 -300 0 -300 {lab=RFA}
N 2000 -300 2200 -300 {lab=RFB}
N 0 -300 370 -300 {lab=RFA}
N 550 -300 550 -230 {lab=series_1}
N 430 -300 670 -300 {lab=series_1}
N 850 -300 850 -230 {lab=series_2}
N 730 -300 970 -300 {lab=series_2}
N 1000 -300 1000 -350 {lab=VSS}
N 1150 -300 1150 -230 {lab=series_x}
N 1030 -300 1270 -300 {lab=series_x}
N 1450 -300 1450 -230 {lab=series_3}
N 1330 -300 1570 -300 {lab=series_3}
N 1630 -300 2000 -300 {lab=RFB}
N 0 -560 220 -560 {lab=RFA}
N 280 -560 2000 -560 {lab=RFB}
N 250 -560 250 -590 {lab=VSS}
N 0 -560 0 -670 {lab=RFA}
N 0 -670 970 -670 {lab=RFA}
N 1030 -670 2000 -670 {lab=RFB}
N 2000 -670 2000 -560 {lab=RFB}
N 0 -220 80 -220 {lab=RFA}
N 80 -220 80 -180 {lab=RFA}
N 2000 -220 1920 -220 {lab=RFB}
N 1920 -220 1920 -180 {lab=RFB}
N -90 0 -90 120 {lab=RFA}
N -90 180 -90 300 {lab=arm_a}
N -230 0 -230 120 {lab=RFA}
N -230 180 -230 300 {lab=arm_a}
N -460 0 -460 50 {lab=RFA}
N -460 110 -460 140 {lab=seg0_a}
N -460 140 -390 140 {lab=seg0_a}
N -390 140 -390 170 {lab=seg0_a}
N -460 140 -460 170 {lab=seg0_a}
N -460 200 -450 200 {lab=VSS}
N -460 230 -460 300 {lab=arm_a}
N -500 200 -520 200 {lab=gate_trim0_a}
N -520 200 -520 590 {lab=gate_trim0_a}
N -520 650 -520 800 {lab=drive_trim0}
N -760 0 -760 50 {lab=RFA}
N -760 110 -760 140 {lab=seg1_a}
N -700 0 -700 50 {lab=RFA}
N -700 110 -700 140 {lab=seg1_a}
N -760 140 -630 140 {lab=seg1_a}
N -630 140 -630 170 {lab=seg1_a}
N -760 140 -760 170 {lab=seg1_a}
N -760 200 -750 200 {lab=VSS}
N -760 230 -760 300 {lab=arm_a}
N -800 200 -820 200 {lab=gate_trim1_a}
N -820 200 -820 590 {lab=gate_trim1_a}
N -820 650 -820 840 {lab=drive_trim1}
N -1180 0 -1180 50 {lab=RFA}
N -1180 110 -1180 140 {lab=seg2_a}
N -1120 0 -1120 50 {lab=RFA}
N -1120 110 -1120 140 {lab=seg2_a}
N -1060 0 -1060 50 {lab=RFA}
N -1060 110 -1060 140 {lab=seg2_a}
N -1000 0 -1000 50 {lab=RFA}
N -1000 110 -1000 140 {lab=seg2_a}
N -1180 140 -930 140 {lab=seg2_a}
N -930 140 -930 170 {lab=seg2_a}
N -1180 140 -1180 170 {lab=seg2_a}
N -1180 200 -1170 200 {lab=VSS}
N -1180 230 -1180 300 {lab=arm_a}
N -1220 200 -1240 200 {lab=gate_trim2_a}
N -1240 200 -1240 590 {lab=gate_trim2_a}
N -1240 650 -1240 880 {lab=drive_trim2}
N -1180 0 -90 0 {lab=RFA}
N -1180 300 -90 300 {lab=arm_a}
N 0 0 -90 0 {lab=RFA}
N -40 370 -40 300 {lab=arm_a}
N -40 300 -90 300 {lab=arm_a}
N -40 400 -20 400 {lab=VSS}
N -80 400 -100 400 {lab=gate_shunt_a}
N -100 400 -100 590 {lab=gate_shunt_a}
N -100 650 -100 760 {lab=drive_shunt}
N -40 300 60 300 {lab=arm_a}
N 60 300 60 330 {lab=arm_a}
N 2050 0 2050 120 {lab=RFB}
N 2050 180 2050 300 {lab=arm_b}
N 2190 0 2190 120 {lab=RFB}
N 2190 180 2190 300 {lab=arm_b}
N 2340 0 2340 50 {lab=RFB}
N 2340 110 2340 140 {lab=seg0_b}
N 2340 140 2410 140 {lab=seg0_b}
N 2410 140 2410 170 {lab=seg0_b}
N 2340 140 2340 170 {lab=seg0_b}
N 2340 200 2350 200 {lab=VSS}
N 2340 230 2340 300 {lab=arm_b}
N 2300 200 2280 200 {lab=gate_trim0_b}
N 2280 200 2280 590 {lab=gate_trim0_b}
N 2280 650 2280 800 {lab=drive_trim0}
N 2580 0 2580 50 {lab=RFB}
N 2580 110 2580 140 {lab=seg1_b}
N 2640 0 2640 50 {lab=RFB}
N 2640 110 2640 140 {lab=seg1_b}
N 2580 140 2710 140 {lab=seg1_b}
N 2710 140 2710 170 {lab=seg1_b}
N 2580 140 2580 170 {lab=seg1_b}
N 2580 200 2590 200 {lab=VSS}
N 2580 230 2580 300 {lab=arm_b}
N 2540 200 2520 200 {lab=gate_trim1_b}
N 2520 200 2520 590 {lab=gate_trim1_b}
N 2520 650 2520 840 {lab=drive_trim1}
N 2880 0 2880 50 {lab=RFB}
N 2880 110 2880 140 {lab=seg2_b}
N 2940 0 2940 50 {lab=RFB}
N 2940 110 2940 140 {lab=seg2_b}
N 3000 0 3000 50 {lab=RFB}
N 3000 110 3000 140 {lab=seg2_b}
N 3060 0 3060 50 {lab=RFB}
N 3060 110 3060 140 {lab=seg2_b}
N 2880 140 3130 140 {lab=seg2_b}
N 3130 140 3130 170 {lab=seg2_b}
N 2880 140 2880 170 {lab=seg2_b}
N 2880 200 2890 200 {lab=VSS}
N 2880 230 2880 300 {lab=arm_b}
N 2840 200 2820 200 {lab=gate_trim2_b}
N 2820 200 2820 590 {lab=gate_trim2_b}
N 2820 650 2820 880 {lab=drive_trim2}
N 2050 0 3060 0 {lab=RFB}
N 2050 300 2880 300 {lab=arm_b}
N 2000 0 2050 0 {lab=RFB}
N 1960 370 1960 300 {lab=arm_b}
N 1960 300 2050 300 {lab=arm_b}
N 1960 400 1980 400 {lab=VSS}
N 1920 400 1900 400 {lab=gate_shunt_b}
N 1900 400 1900 590 {lab=gate_shunt_b}
N 1900 650 1900 760 {lab=drive_shunt}
N 2040 300 2040 330 {lab=arm_b}
N 250 -520 250 590 {lab=gate_series}
N 250 650 250 720 {lab=drive_series}
N 1000 -260 1000 590 {lab=gate_comp}
N 1000 650 1000 760 {lab=drive_shunt}
N 180 1020 180 1140 {lab=A}
N 220 1050 220 1110 {lab=drive_series}
N 220 990 220 960 {lab=VDD}
N 220 1170 220 1190 {lab=VSS}
N 120 1080 180 1080 {lab=A}
N 220 1080 280 1080 {lab=drive_series}
N 280 1080 280 720 {lab=drive_series}
N 220 1080 380 1080 {lab=drive_series}
N 380 1020 380 1140 {lab=drive_series}
N 420 1050 420 1110 {lab=drive_shunt}
N 420 990 420 960 {lab=VDD}
N 420 1170 420 1190 {lab=VSS}
N 420 1080 480 1080 {lab=drive_shunt}
N 480 1080 480 760 {lab=drive_shunt}
N 680 1020 680 1140 {lab=T2}
N 720 1050 720 1110 {lab=trim2_inv}
N 720 990 720 960 {lab=VDD}
N 720 1170 720 1190 {lab=VSS}
N 620 1080 680 1080 {lab=T2}
N 720 1080 880 1080 {lab=trim2_inv}
N 880 1020 880 1140 {lab=trim2_inv}
N 920 1050 920 1110 {lab=drive_trim2}
N 920 990 920 960 {lab=VDD}
N 920 1170 920 1190 {lab=VSS}
N 920 1080 980 1080 {lab=drive_trim2}
N 980 1080 980 880 {lab=drive_trim2}
N 1180 1020 1180 1140 {lab=T1}
N 1220 1050 1220 1110 {lab=trim1_inv}
N 1220 990 1220 960 {lab=VDD}
N 1220 1170 1220 1190 {lab=VSS}
N 1120 1080 1180 1080 {lab=T1}
N 1220 1080 1380 1080 {lab=trim1_inv}
N 1380 1020 1380 1140 {lab=trim1_inv}
N 1420 1050 1420 1110 {lab=drive_trim1}
N 1420 990 1420 960 {lab=VDD}
N 1420 1170 1420 1190 {lab=VSS}
N 1420 1080 1480 1080 {lab=drive_trim1}
N 1480 1080 1480 840 {lab=drive_trim1}
N 1680 1020 1680 1140 {lab=T0}
N 1720 1050 1720 1110 {lab=trim0_inv}
N 1720 990 1720 960 {lab=VDD}
N 1720 1170 1720 1190 {lab=VSS}
N 1620 1080 1680 1080 {lab=T0}
N 1720 1080 1880 1080 {lab=trim0_inv}
N 1880 1020 1880 1140 {lab=trim0_inv}
N 1920 1050 1920 1110 {lab=drive_trim0}
N 1920 990 1920 960 {lab=VDD}
N 1920 1170 1920 1190 {lab=VSS}
N 1920 1080 1980 1080 {lab=drive_trim0}
N 1980 1080 1980 800 {lab=drive_trim0}
N 250 720 280 720 {lab=drive_series}
N -100 760 1900 760 {lab=drive_shunt}
N -520 800 2280 800 {lab=drive_trim0}
N -820 840 2520 840 {lab=drive_trim1}
N -1240 880 2820 880 {lab=drive_trim2}
C {devices/lab_pin.sym} 550 -170 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 490 -300 0 0 {name=l2 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 850 -170 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 790 -300 0 0 {name=l4 sig_type=std_logic lab=series_2}
C {devices/lab_pin.sym} 1000 -350 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 -170 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1090 -300 0 0 {name=l7 sig_type=std_logic lab=series_x}
C {devices/lab_pin.sym} 1450 -170 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1390 -300 0 0 {name=l9 sig_type=std_logic lab=series_3}
C {devices/lab_pin.sym} 250 -590 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -120 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -430 140 0 0 {name=l13 sig_type=std_logic lab=seg0_a}
C {devices/lab_pin.sym} -390 230 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -450 200 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -520 440 0 0 {name=l16 sig_type=std_logic lab=gate_trim0_a}
C {devices/lab_wire.sym} -670 140 0 0 {name=l17 sig_type=std_logic lab=seg1_a}
C {devices/lab_pin.sym} -630 230 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -750 200 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -820 440 0 0 {name=l20 sig_type=std_logic lab=gate_trim1_a}
C {devices/lab_wire.sym} -970 140 0 0 {name=l21 sig_type=std_logic lab=seg2_a}
C {devices/lab_pin.sym} -930 230 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1170 200 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1240 440 0 0 {name=l24 sig_type=std_logic lab=gate_trim2_a}
C {devices/lab_wire.sym} -90 300 0 0 {name=l25 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -20 400 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 430 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -100 480 0 0 {name=l28 sig_type=std_logic lab=gate_shunt_a}
C {devices/lab_pin.sym} 60 390 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2370 140 0 0 {name=l30 sig_type=std_logic lab=seg0_b}
C {devices/lab_pin.sym} 2410 230 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2350 200 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2280 440 0 0 {name=l33 sig_type=std_logic lab=gate_trim0_b}
C {devices/lab_wire.sym} 2670 140 0 0 {name=l34 sig_type=std_logic lab=seg1_b}
C {devices/lab_pin.sym} 2710 230 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2590 200 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2520 440 0 0 {name=l37 sig_type=std_logic lab=gate_trim1_b}
C {devices/lab_wire.sym} 3090 140 0 0 {name=l38 sig_type=std_logic lab=seg2_b}
C {devices/lab_pin.sym} 3130 230 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2890 200 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2820 440 0 0 {name=l41 sig_type=std_logic lab=gate_trim2_b}
C {devices/lab_wire.sym} 2050 300 0 0 {name=l42 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 1980 400 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 430 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1900 480 0 0 {name=l45 sig_type=std_logic lab=gate_shunt_b}
C {devices/lab_pin.sym} 2040 390 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 250 480 0 0 {name=l47 sig_type=std_logic lab=gate_series}
C {devices/lab_wire.sym} 1000 480 0 0 {name=l48 sig_type=std_logic lab=gate_comp}
C {devices/lab_pin.sym} 220 960 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1020 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1190 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1140 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 960 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1020 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1190 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1140 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 960 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1020 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1190 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1140 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 800 1080 0 0 {name=l61 sig_type=std_logic lab=trim2_inv}
C {devices/lab_pin.sym} 920 960 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1020 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1190 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1140 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1020 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1190 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1140 2 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1300 1080 0 0 {name=l70 sig_type=std_logic lab=trim1_inv}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1020 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1190 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1140 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 960 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1020 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1190 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1140 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1800 1080 0 0 {name=l79 sig_type=std_logic lab=trim0_inv}
C {devices/lab_pin.sym} 1920 960 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 1020 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 1190 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 1140 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 270 720 0 0 {name=l84 sig_type=std_logic lab=drive_series}
C {devices/lab_wire.sym} -80 760 0 0 {name=l85 sig_type=std_logic lab=drive_shunt}
C {devices/lab_wire.sym} -500 800 0 0 {name=l86 sig_type=std_logic lab=drive_trim0}
C {devices/lab_wire.sym} -800 840 0 0 {name=l87 sig_type=std_logic lab=drive_trim1}
C {devices/lab_wire.sym} -1220 880 0 0 {name=l88 sig_type=std_logic lab=drive_trim2}

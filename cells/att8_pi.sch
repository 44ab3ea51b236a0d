v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rs1 rppd 43.7 ohm: rest of the
series arm} 400 -500 0 0 0.2 0.2 {}
T {Metal3 4 um from Rs1
to Mx, 1.7 fF} 660 -150 0 0 0.16 0.16 {}
T {Mx 38.5u: Ron 15.7
ohm, on in attenuation
only. Its rise at low
supply adds series
resistance, which
offsets the lighter
shunt arms and the
higher Ms loss of the
reference state.
Junctions 23 fF} 1000 -500 0 0 0.2 0.2 {}
T {Metal3 4 um from Mx to
Rs2, 1.6 fF} 1060 -150 0 0 0.16 0.16 {}
T {Rs2 rsil 2.9 ohm: its +3100
ppm/K sets the temperature
slope to zero} 1200 -500 0 0 0.2 0.2 {}
T {Mx finger metal,
Metal1 strips 5 gaps
of 7.7 um, 6.3 fF} 610 -500 0 0 0.16 0.16 {}
T {Ms 110u: Ron 5.4 ohm, Coff 21 fF, junctions 60 fF} 150 -630 0 0 0.2 0.2 {}
T {Ms finger metal, Metal1 strips 12 gaps
of 9 um, 18.3 fF} 960 -710 0 0 0.16 0.16 {}
T {TopMetal2 stub 16 um x 5 um
over the Metal1 plane, RF
stack, Metal5 arm bus 36 um,
13.9 fF} 40 -90 0 0 0.16 0.16 {}
T {TopMetal2 stub 16 um x 5 um
over the Metal1 plane, RF
stack, Metal5 arm bus 36 um,
13.5 fF} 1600 -90 0 0 0.16 0.16 {}
T {Rt0a_1 unit 3800 ohm: about
0.04 dB a step} -500 -60 0 0 0.2 0.2 {}
T {Mt0a 1 x 1u: Ron 703
ohm, 16% of its segment} -490 330 0 0 0.2 0.2 {}
T {Metal3 3 um, one unit
switch, 1.3 fF} -490 380 0 0 0.16 0.16 {}
T {Rgt0a 20k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} -510 540 0 0 0.2 0.2 {}
T {Rt1a_1 to Rt1a_2 unit 3800 ohm:
about 0.04 dB a step} -800 -60 0 0 0.2 0.2 {}
T {Mt1a 2 x 1u: Ron 352
ohm, 16% of its segment} -790 330 0 0 0.2 0.2 {}
T {Metal4 join 11 um over
two units, 3.4 fF} -790 380 0 0 0.16 0.16 {}
T {Rgt1a 10k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} -810 540 0 0 0.2 0.2 {}
T {Rt2a_1 to Rt2a_4 unit 3800 ohm:
about 0.04 dB a step} -1220 -60 0 0 0.2 0.2 {}
T {Mt2a 4 x 1u: Ron 176
ohm, 16% of its segment} -1210 330 0 0 0.2 0.2 {}
T {Metal4 join 16 um over
four units, 6.4 fF} -1210 380 0 0 0.16 0.16 {}
T {Rgt2a 5k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} -1230 540 0 0 0.2 0.2 {}
T {Rpa 113.0 ohm: arm 119.4 ohm
with the switch and code 100} -270 -170 0 0 0.2 0.2 {}
T {Cca 78 fF: offsets the phase
advance from the Ms
off-capacitance and finger
metal} -270 -100 0 0 0.2 0.2 {}
T {Rgpa 20k: Rg*Cg 1.2 ns
on the 61 fF gate, gate
tracking 0.90 off} -90 540 0 0 0.2 0.2 {}
T {Mpa 36u: Ron 16.7 ohm
(14% of the arm), Coff
17 fF} -330 390 0 0 0.2 0.2 {}
T {Mp finger metal,
Metal3 arm bus 35
um, 12.7 fF} 140 325 0 0 0.16 0.16 {}
T {Rt0b_1 unit 3800 ohm: about
0.04 dB a step} 2100 -60 0 0 0.2 0.2 {}
T {Mt0b 1 x 1u: Ron 703
ohm, 16% of its segment} 2110 330 0 0 0.2 0.2 {}
T {Metal3 3 um, one unit
switch, 1.3 fF} 2110 380 0 0 0.16 0.16 {}
T {Rgt0b 20k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} 2090 540 0 0 0.2 0.2 {}
T {Rt1b_1 to Rt1b_2 unit 3800 ohm:
about 0.04 dB a step} 2340 -60 0 0 0.2 0.2 {}
T {Mt1b 2 x 1u: Ron 352
ohm, 16% of its segment} 2350 330 0 0 0.2 0.2 {}
T {Metal4 join 11 um over
two units, 3.4 fF} 2350 380 0 0 0.16 0.16 {}
T {Rgt1b 10k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} 2330 540 0 0 0.2 0.2 {}
T {Rt2b_1 to Rt2b_4 unit 3800 ohm:
about 0.04 dB a step} 2640 -60 0 0 0.2 0.2 {}
T {Mt2b 4 x 1u: Ron 176
ohm, 16% of its segment} 2650 330 0 0 0.2 0.2 {}
T {Metal4 join 16 um over
four units, 6.4 fF} 2650 380 0 0 0.16 0.16 {}
T {Rgt2b 5k: scaled with
the switch, gate
tracking 0.79 on, 0.64
off} 2630 540 0 0 0.2 0.2 {}
T {Rpb 113.0 ohm: arm 119.4 ohm
with the switch and code 100} 1840 -170 0 0 0.2 0.2 {}
T {Ccb 78 fF: offsets the phase
advance from the Ms
off-capacitance and finger
metal} 1840 -100 0 0 0.2 0.2 {}
T {Rgpb 20k: Rg*Cg 1.2 ns
on the 61 fF gate, gate
tracking 0.90 off} 1710 540 0 0 0.2 0.2 {}
T {Mpb 36u: Ron 16.7 ohm
(14% of the arm), Coff
17 fF} 1470 390 0 0 0.2 0.2 {}
T {Mp finger metal, Metal3
arm bus 35 um, 12.7 fF} 1860 400 0 0 0.16 0.16 {}
T {Rgs 10k: Rg*Cg 1.8 ns on
the 179 fF gate, gate
tracking 0.91 off} 260 540 0 0 0.2 0.2 {}
T {Rgx 20k: Rg*Cg 1.3 ns on
the 64 fF gate, gate
tracking 0.90 off} 910 540 0 0 0.2 0.2 {}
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
T {8 dB switched Pi with trim} -200 -860 0 0 0.6 0.6 {}
T {Cw_*: Wire loads of the drawn cell (lumped from its extraction), left out of its LVS view} -200 -780 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 2 0 {name=p900 lab=RFA}
C {devices/iopin.sym} 2000 -300 0 0 {name=p901 lab=RFB}
C {devices/ipin.sym} 120 1080 0 0 {name=p902 lab=A}
C {devices/ipin.sym} 620 1080 0 0 {name=p903 lab=T2}
C {devices/ipin.sym} 1120 1080 0 0 {name=p904 lab=T1}
C {devices/ipin.sym} 1620 1080 0 0 {name=p905 lab=T0}
C {devices/iopin.sym} 60 980 2 0 {name=p906 lab=VDD}
C {devices/iopin.sym} 60 1180 2 0 {name=p907 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 250 -540 3 0 {name=Ms
l=0.13u
w=110u
ng=12
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 250 620 0 0 {name=Rgs
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 500 -300 3 0 {name=Rs1
w=4.815u
l=0.54u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rsil.sym} 1300 -300 3 0 {name=Rs2
w=6u
l=1.2u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 -280 3 0 {name=Mx
l=0.13u
w=38.5u
ng=5
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 900 620 0 0 {name=Rgx
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -90 150 0 0 {name=Rpa
w=4.005u
l=1.475u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -230 150 0 0 {name=Cca model=cap_cmim w=6.95u l=6.95u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -60 400 0 0 {name=Mpa
l=0.13u
w=36u
ng=4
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
C {sg13g2_pr/rppd.sym} -460 80 0 0 {name=Rt0a_1
w=0.5u
l=7.2u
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
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -700 80 0 0 {name=Rt1a_2
w=0.5u
l=7.2u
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
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1120 80 0 0 {name=Rt2a_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1060 80 0 0 {name=Rt2a_3
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1000 80 0 0 {name=Rt2a_4
w=0.5u
l=7.2u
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
C {sg13g2_pr/rppd.sym} 1850 150 0 0 {name=Rpb
w=4.005u
l=1.475u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1990 150 0 0 {name=Ccb model=cap_cmim w=6.95u l=6.95u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1740 400 0 0 {name=Mpb
l=0.13u
w=36u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1700 620 0 0 {name=Rgpb
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2140 80 0 0 {name=Rt0b_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2120 200 0 0 {name=Mt0b
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2080 620 0 0 {name=Rgt0b
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2380 80 0 0 {name=Rt1b_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2440 80 0 0 {name=Rt1b_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2360 200 0 0 {name=Mt1b
l=0.13u
w=1u
ng=1
m=2
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2320 620 0 0 {name=Rgt1b
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2680 80 0 0 {name=Rt2b_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2740 80 0 0 {name=Rt2b_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2800 80 0 0 {name=Rt2b_3
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2860 80 0 0 {name=Rt2b_4
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2660 200 0 0 {name=Mt2b
l=0.13u
w=1u
ng=1
m=4
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 2620 620 0 0 {name=Rgt2b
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
value=13.9f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1720 -150 0 0 {name=Cw_RFB
m=1
value=13.5f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 900 -670 3 0 {name=Cw_RFA_RFB
m=1
value=18.3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 60 360 0 0 {name=Cw_arm_a
m=1
value=12.7f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1840 360 0 0 {name=Cw_arm_b
m=1
value=12.7f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 700 -200 0 0 {name=Cw_series_1
m=1
value=1.7f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1100 -200 0 0 {name=Cw_series_x
m=1
value=1.6f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 900 -420 3 0 {name=Cw_series_1_x
m=1
value=6.3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} -390 200 0 0 {name=Cw_seg0_a
m=1
value=1.3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} -630 200 0 0 {name=Cw_seg1_a
m=1
value=3.4f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} -930 200 0 0 {name=Cw_seg2_a
m=1
value=6.4f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2210 200 0 0 {name=Cw_seg0_b
m=1
value=1.3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2510 200 0 0 {name=Cw_seg1_b
m=1
value=3.4f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 2930 200 0 0 {name=Cw_seg2_b
m=1
value=6.4f
footprint=1206
device="ceramic capacitor"}
N 0 -560 0 0 {lab=RFA}
N 1800 -560 1800 0 {lab=RFB}
N -200 -300 0 -300 {lab=RFA}
N 1800 -300 2000 -300 {lab=RFB}
N 0 -300 470 -300 {lab=RFA}
N 700 -300 700 -230 {lab=series_1}
N 530 -300 870 -300 {lab=series_1}
N 900 -300 900 -350 {lab=VSS}
N 1100 -300 1100 -230 {lab=series_x}
N 930 -300 1270 -300 {lab=series_x}
N 1330 -300 1800 -300 {lab=RFB}
N 810 -300 810 -420 {lab=series_1}
N 810 -420 870 -420 {lab=series_1}
N 930 -420 990 -420 {lab=series_x}
N 990 -420 990 -300 {lab=series_x}
N 0 -560 220 -560 {lab=RFA}
N 280 -560 1800 -560 {lab=RFB}
N 250 -560 250 -590 {lab=VSS}
N 0 -560 0 -670 {lab=RFA}
N 0 -670 870 -670 {lab=RFA}
N 930 -670 1800 -670 {lab=RFB}
N 1800 -670 1800 -560 {lab=RFB}
N 0 -220 80 -220 {lab=RFA}
N 80 -220 80 -180 {lab=RFA}
N 1800 -220 1720 -220 {lab=RFB}
N 1720 -220 1720 -180 {lab=RFB}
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
N 1850 0 1850 120 {lab=RFB}
N 1850 180 1850 300 {lab=arm_b}
N 1990 0 1990 120 {lab=RFB}
N 1990 180 1990 300 {lab=arm_b}
N 2140 0 2140 50 {lab=RFB}
N 2140 110 2140 140 {lab=seg0_b}
N 2140 140 2210 140 {lab=seg0_b}
N 2210 140 2210 170 {lab=seg0_b}
N 2140 140 2140 170 {lab=seg0_b}
N 2140 200 2150 200 {lab=VSS}
N 2140 230 2140 300 {lab=arm_b}
N 2100 200 2080 200 {lab=gate_trim0_b}
N 2080 200 2080 590 {lab=gate_trim0_b}
N 2080 650 2080 800 {lab=drive_trim0}
N 2380 0 2380 50 {lab=RFB}
N 2380 110 2380 140 {lab=seg1_b}
N 2440 0 2440 50 {lab=RFB}
N 2440 110 2440 140 {lab=seg1_b}
N 2380 140 2510 140 {lab=seg1_b}
N 2510 140 2510 170 {lab=seg1_b}
N 2380 140 2380 170 {lab=seg1_b}
N 2380 200 2390 200 {lab=VSS}
N 2380 230 2380 300 {lab=arm_b}
N 2340 200 2320 200 {lab=gate_trim1_b}
N 2320 200 2320 590 {lab=gate_trim1_b}
N 2320 650 2320 840 {lab=drive_trim1}
N 2680 0 2680 50 {lab=RFB}
N 2680 110 2680 140 {lab=seg2_b}
N 2740 0 2740 50 {lab=RFB}
N 2740 110 2740 140 {lab=seg2_b}
N 2800 0 2800 50 {lab=RFB}
N 2800 110 2800 140 {lab=seg2_b}
N 2860 0 2860 50 {lab=RFB}
N 2860 110 2860 140 {lab=seg2_b}
N 2680 140 2930 140 {lab=seg2_b}
N 2930 140 2930 170 {lab=seg2_b}
N 2680 140 2680 170 {lab=seg2_b}
N 2680 200 2690 200 {lab=VSS}
N 2680 230 2680 300 {lab=arm_b}
N 2640 200 2620 200 {lab=gate_trim2_b}
N 2620 200 2620 590 {lab=gate_trim2_b}
N 2620 650 2620 880 {lab=drive_trim2}
N 1850 0 2860 0 {lab=RFB}
N 1850 300 2680 300 {lab=arm_b}
N 1800 0 1850 0 {lab=RFB}
N 1760 370 1760 300 {lab=arm_b}
N 1760 300 1850 300 {lab=arm_b}
N 1760 400 1780 400 {lab=VSS}
N 1720 400 1700 400 {lab=gate_shunt_b}
N 1700 400 1700 590 {lab=gate_shunt_b}
N 1700 650 1700 760 {lab=drive_shunt}
N 1840 300 1840 330 {lab=arm_b}
N 250 -520 250 590 {lab=gate_series}
N 250 650 250 720 {lab=drive_series}
N 900 -260 900 590 {lab=gate_comp}
N 900 650 900 760 {lab=drive_shunt}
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
N -100 760 1700 760 {lab=drive_shunt}
N -520 800 2080 800 {lab=drive_trim0}
N -820 840 2320 840 {lab=drive_trim1}
N -1240 880 2620 880 {lab=drive_trim2}
C {devices/lab_pin.sym} 700 -170 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 640 -300 0 0 {name=l2 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 900 -350 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -170 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1040 -300 0 0 {name=l5 sig_type=std_logic lab=series_x}
C {devices/lab_pin.sym} 250 -590 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -120 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -120 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -430 140 0 0 {name=l9 sig_type=std_logic lab=seg0_a}
C {devices/lab_pin.sym} -390 230 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -450 200 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -520 440 0 0 {name=l12 sig_type=std_logic lab=gate_trim0_a}
C {devices/lab_wire.sym} -670 140 0 0 {name=l13 sig_type=std_logic lab=seg1_a}
C {devices/lab_pin.sym} -630 230 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -750 200 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -820 440 0 0 {name=l16 sig_type=std_logic lab=gate_trim1_a}
C {devices/lab_wire.sym} -970 140 0 0 {name=l17 sig_type=std_logic lab=seg2_a}
C {devices/lab_pin.sym} -930 230 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1170 200 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1240 440 0 0 {name=l20 sig_type=std_logic lab=gate_trim2_a}
C {devices/lab_wire.sym} -90 300 0 0 {name=l21 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -20 400 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 430 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -100 480 0 0 {name=l24 sig_type=std_logic lab=gate_shunt_a}
C {devices/lab_pin.sym} 60 390 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2170 140 0 0 {name=l26 sig_type=std_logic lab=seg0_b}
C {devices/lab_pin.sym} 2210 230 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2150 200 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2080 440 0 0 {name=l29 sig_type=std_logic lab=gate_trim0_b}
C {devices/lab_wire.sym} 2470 140 0 0 {name=l30 sig_type=std_logic lab=seg1_b}
C {devices/lab_pin.sym} 2510 230 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2390 200 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2320 440 0 0 {name=l33 sig_type=std_logic lab=gate_trim1_b}
C {devices/lab_wire.sym} 2890 140 0 0 {name=l34 sig_type=std_logic lab=seg2_b}
C {devices/lab_pin.sym} 2930 230 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2690 200 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2620 440 0 0 {name=l37 sig_type=std_logic lab=gate_trim2_b}
C {devices/lab_wire.sym} 1850 300 0 0 {name=l38 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 1780 400 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 430 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1700 480 0 0 {name=l41 sig_type=std_logic lab=gate_shunt_b}
C {devices/lab_pin.sym} 1840 390 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 250 480 0 0 {name=l43 sig_type=std_logic lab=gate_series}
C {devices/lab_wire.sym} 900 480 0 0 {name=l44 sig_type=std_logic lab=gate_comp}
C {devices/lab_pin.sym} 220 960 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1020 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1190 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1140 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 960 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1020 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1190 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1140 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 960 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1020 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1190 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1140 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 800 1080 0 0 {name=l57 sig_type=std_logic lab=trim2_inv}
C {devices/lab_pin.sym} 920 960 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1020 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1190 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1140 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1020 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1190 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1140 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1300 1080 0 0 {name=l66 sig_type=std_logic lab=trim1_inv}
C {devices/lab_pin.sym} 1420 960 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1020 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1190 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1140 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 960 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1020 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1190 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1140 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1800 1080 0 0 {name=l75 sig_type=std_logic lab=trim0_inv}
C {devices/lab_pin.sym} 1920 960 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 1020 2 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 1190 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 1140 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 270 720 0 0 {name=l80 sig_type=std_logic lab=drive_series}
C {devices/lab_wire.sym} -80 760 0 0 {name=l81 sig_type=std_logic lab=drive_shunt}
C {devices/lab_wire.sym} -500 800 0 0 {name=l82 sig_type=std_logic lab=drive_trim0}
C {devices/lab_wire.sym} -800 840 0 0 {name=l83 sig_type=std_logic lab=drive_trim1}
C {devices/lab_wire.sym} -1220 880 0 0 {name=l84 sig_type=std_logic lab=drive_trim2}

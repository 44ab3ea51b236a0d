v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
ng=20
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 0 -560 220 -560 {}
N 280 -560 2000 -560 {}
N 250 -560 250 -590 {}
C {devices/lab_pin.sym} 250 -590 1 0 {name=l1 sig_type=std_logic lab=VSS}
N 250 -520 250 -480 {}
C {devices/lab_pin.sym} 250 -480 3 0 {name=l2 sig_type=std_logic lab=gate_series}
N -200 -300 0 -300 {}
N 0 -560 0 -300 {}
N 2000 -560 2000 -300 {}
N 2000 -300 2200 -300 {}
N 0 -300 370 -300 {}
C {sg13g2_pr/rppd.sym} 400 -300 3 0 {name=Rs1
w=4.455u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 430 -300 670 -300 {}
C {devices/lab_wire.sym} 490 -300 0 0 {name=l3 sig_type=std_logic lab=series_1}
C {sg13g2_pr/rppd.sym} 700 -300 3 0 {name=Rs2
w=4.455u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 730 -300 970 -300 {}
C {devices/lab_wire.sym} 790 -300 0 0 {name=l4 sig_type=std_logic lab=series_2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 -280 3 0 {name=Mx
l=0.13u
w=14.01u
ng=6
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 -300 1000 -350 {}
C {devices/lab_pin.sym} 1000 -350 1 0 {name=l5 sig_type=std_logic lab=VSS}
N 1000 -260 1000 -220 {}
C {devices/lab_pin.sym} 1000 -220 3 0 {name=l6 sig_type=std_logic lab=gate_comp}
N 1030 -300 1270 -300 {}
C {devices/lab_wire.sym} 1090 -300 0 0 {name=l7 sig_type=std_logic lab=series_x}
C {sg13g2_pr/rppd.sym} 1300 -300 3 0 {name=Rs3
w=4.455u
l=0.651u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1330 -300 1570 -300 {}
C {devices/lab_wire.sym} 1390 -300 0 0 {name=l8 sig_type=std_logic lab=series_3}
C {sg13g2_pr/rsil.sym} 1600 -300 3 0 {name=Rs4
w=4u
l=0.5u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
N 1630 -300 2000 -300 {}
C {devices/capa.sym} 1000 -670 3 0 {name=Cw_RFA_RFB
m=1
value=42f}
N 0 -560 0 -670 {}
N 0 -670 970 -670 {}
N 1030 -670 2000 -670 {}
N 2000 -670 2000 -560 {}
C {devices/capa.sym} 550 -200 0 0 {name=Cw_series_1
m=1
value=0.6f}
N 550 -300 550 -230 {}
C {devices/lab_pin.sym} 550 -170 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 850 -200 0 0 {name=Cw_series_2
m=1
value=1.9f}
N 850 -300 850 -230 {}
C {devices/lab_pin.sym} 850 -170 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1150 -200 0 0 {name=Cw_series_x
m=1
value=1.5f}
N 1150 -300 1150 -230 {}
C {devices/lab_pin.sym} 1150 -170 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1450 -200 0 0 {name=Cw_series_3
m=1
value=1.6f}
N 1450 -300 1450 -230 {}
C {devices/lab_pin.sym} 1450 -170 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 0 -300 0 0 {}
C {devices/capa.sym} 80 -150 0 0 {name=Cw_RFA
m=1
value=23.5f}
N 0 -220 80 -220 {}
N 80 -220 80 -180 {}
C {devices/lab_pin.sym} 80 -120 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -20 60 0 0 {name=Mpa
l=0.13u
w=64u
ng=16
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 0 0 0 30 {}
N 0 60 40 60 {}
C {devices/lab_pin.sym} 40 60 0 0 {name=l14 sig_type=std_logic lab=VSS}
N -40 60 -60 60 {}
N -60 60 -60 590 {}
C {devices/lab_wire.sym} -60 480 3 0 {name=l15 sig_type=std_logic lab=gate_shunt_a}
N 0 90 0 200 {}
N 0 200 -1250 200 {}
C {devices/lab_wire.sym} -40 200 0 0 {name=l16 sig_type=std_logic lab=arm_a}
C {devices/capa.sym} 60 250 0 0 {name=Cw_arm_a
m=1
value=11.2f}
N 0 200 60 200 {}
N 60 200 60 220 {}
C {devices/lab_pin.sym} 60 280 2 0 {name=l17 sig_type=std_logic lab=VSS}
N -140 200 -140 230 {}
C {sg13g2_pr/rppd.sym} -140 260 0 0 {name=Rp1a
w=6.43u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -140 290 -140 330 {}
C {devices/lab_wire.sym} -140 310 0 0 {name=l18 sig_type=std_logic lab=rp1_a}
C {sg13g2_pr/rppd.sym} -140 360 0 0 {name=Rp2a
w=6.43u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -140 390 -140 430 {}
C {devices/lab_wire.sym} -140 410 0 0 {name=l19 sig_type=std_logic lab=rp2_a}
C {sg13g2_pr/rppd.sym} -140 460 0 0 {name=Rp3a
w=6.43u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -140 490 -140 520 {}
C {devices/lab_pin.sym} -140 520 3 0 {name=l20 sig_type=std_logic lab=VSS}
N -260 200 -260 230 {}
C {sg13g2_pr/cap_cmim.sym} -260 260 0 0 {name=Cca model=cap_cmim w=11.7u l=11.7u m=1 spiceprefix=X}
N -260 290 -260 320 {}
C {devices/lab_pin.sym} -260 320 3 0 {name=l21 sig_type=std_logic lab=VSS}
N -460 200 -460 230 {}
C {sg13g2_pr/rppd.sym} -460 260 0 0 {name=Rt0a_1
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -460 290 -460 320 {}
N -460 320 -390 320 {}
C {devices/lab_wire.sym} -425 320 0 0 {name=l22 sig_type=std_logic lab=seg0_a}
N -390 320 -390 350 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -410 380 0 0 {name=Mt0a
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N -390 410 -390 440 {}
C {devices/lab_pin.sym} -390 440 3 0 {name=l23 sig_type=std_logic lab=VSS}
N -390 380 -360 380 {}
C {devices/lab_pin.sym} -360 380 0 0 {name=l24 sig_type=std_logic lab=VSS}
N -430 380 -450 380 {}
N -450 380 -450 590 {}
C {devices/lab_wire.sym} -450 500 3 0 {name=l25 sig_type=std_logic lab=gate_trim0_a}
C {sg13g2_pr/rhigh.sym} -450 620 0 0 {name=Rgt0a
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N -450 650 -450 690 {}
C {devices/lab_pin.sym} -450 690 3 0 {name=l26 sig_type=std_logic lab=drive_trim0_a}
C {devices/capa.sym} -340 250 0 0 {name=Cw_seg0_a
m=1
value=0.8f}
N -390 320 -340 320 {}
N -340 320 -340 280 {}
C {devices/lab_pin.sym} -340 220 3 0 {name=l27 sig_type=std_logic lab=VSS}
N -760 200 -760 230 {}
C {sg13g2_pr/rppd.sym} -760 260 0 0 {name=Rt1a_1
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -760 290 -760 320 {}
N -700 200 -700 230 {}
C {sg13g2_pr/rppd.sym} -700 260 0 0 {name=Rt1a_2
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -700 290 -700 320 {}
N -760 320 -630 320 {}
C {devices/lab_wire.sym} -695 320 0 0 {name=l28 sig_type=std_logic lab=seg1_a}
N -630 320 -630 350 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -650 380 0 0 {name=Mt1a
l=0.13u
w=1u
ng=1
m=2
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N -630 410 -630 440 {}
C {devices/lab_pin.sym} -630 440 3 0 {name=l29 sig_type=std_logic lab=VSS}
N -630 380 -600 380 {}
C {devices/lab_pin.sym} -600 380 0 0 {name=l30 sig_type=std_logic lab=VSS}
N -670 380 -690 380 {}
N -690 380 -690 590 {}
C {devices/lab_wire.sym} -690 500 3 0 {name=l31 sig_type=std_logic lab=gate_trim1_a}
C {sg13g2_pr/rhigh.sym} -690 620 0 0 {name=Rgt1a
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N -690 650 -690 690 {}
C {devices/lab_pin.sym} -690 690 3 0 {name=l32 sig_type=std_logic lab=drive_trim1_a}
C {devices/capa.sym} -580 250 0 0 {name=Cw_seg1_a
m=1
value=2.1f}
N -630 320 -580 320 {}
N -580 320 -580 280 {}
C {devices/lab_pin.sym} -580 220 3 0 {name=l33 sig_type=std_logic lab=VSS}
N -1180 200 -1180 230 {}
C {sg13g2_pr/rppd.sym} -1180 260 0 0 {name=Rt2a_1
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -1180 290 -1180 320 {}
N -1120 200 -1120 230 {}
C {sg13g2_pr/rppd.sym} -1120 260 0 0 {name=Rt2a_2
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -1120 290 -1120 320 {}
N -1060 200 -1060 230 {}
C {sg13g2_pr/rppd.sym} -1060 260 0 0 {name=Rt2a_3
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -1060 290 -1060 320 {}
N -1000 200 -1000 230 {}
C {sg13g2_pr/rppd.sym} -1000 260 0 0 {name=Rt2a_4
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N -1000 290 -1000 320 {}
N -1180 320 -930 320 {}
C {devices/lab_wire.sym} -1055 320 0 0 {name=l34 sig_type=std_logic lab=seg2_a}
N -930 320 -930 350 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -950 380 0 0 {name=Mt2a
l=0.13u
w=1u
ng=1
m=4
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N -930 410 -930 440 {}
C {devices/lab_pin.sym} -930 440 3 0 {name=l35 sig_type=std_logic lab=VSS}
N -930 380 -900 380 {}
C {devices/lab_pin.sym} -900 380 0 0 {name=l36 sig_type=std_logic lab=VSS}
N -970 380 -990 380 {}
N -990 380 -990 590 {}
C {devices/lab_wire.sym} -990 500 3 0 {name=l37 sig_type=std_logic lab=gate_trim2_a}
C {sg13g2_pr/rhigh.sym} -990 620 0 0 {name=Rgt2a
w=0.5u
l=1.585u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N -990 650 -990 690 {}
C {devices/lab_pin.sym} -990 690 3 0 {name=l38 sig_type=std_logic lab=drive_trim2_a}
C {devices/capa.sym} -880 250 0 0 {name=Cw_seg2_a
m=1
value=4f}
N -930 320 -880 320 {}
N -880 320 -880 280 {}
C {devices/lab_pin.sym} -880 220 3 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -60 620 0 0 {name=Rgpa
w=0.5u
l=4.965u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N -60 650 -60 690 {}
C {devices/lab_pin.sym} -60 690 3 0 {name=l40 sig_type=std_logic lab=drive_shunt_a}
N 2000 -300 2000 0 {}
C {devices/capa.sym} 1920 -150 0 0 {name=Cw_RFB
m=1
value=21.5f}
N 2000 -220 1920 -220 {}
N 1920 -220 1920 -180 {}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2020 60 0 1 {name=Mpb
l=0.13u
w=64u
ng=16
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2000 0 2000 30 {}
N 2000 60 1960 60 {}
C {devices/lab_pin.sym} 1960 60 2 0 {name=l42 sig_type=std_logic lab=VSS}
N 2040 60 2060 60 {}
N 2060 60 2060 590 {}
C {devices/lab_wire.sym} 2060 480 1 0 {name=l43 sig_type=std_logic lab=gate_shunt_b}
N 2000 90 2000 200 {}
N 2000 200 3250 200 {}
C {devices/lab_wire.sym} 2040 200 0 0 {name=l44 sig_type=std_logic lab=arm_b}
C {devices/capa.sym} 1940 250 0 0 {name=Cw_arm_b
m=1
value=15.9f}
N 2000 200 1940 200 {}
N 1940 200 1940 220 {}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l45 sig_type=std_logic lab=VSS}
N 2140 200 2140 230 {}
C {sg13g2_pr/rppd.sym} 2140 260 0 0 {name=Rp1b
w=6.43u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2140 290 2140 330 {}
C {devices/lab_wire.sym} 2140 310 0 0 {name=l46 sig_type=std_logic lab=rp1_b}
C {sg13g2_pr/rppd.sym} 2140 360 0 0 {name=Rp2b
w=6.43u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2140 390 2140 430 {}
C {devices/lab_wire.sym} 2140 410 0 0 {name=l47 sig_type=std_logic lab=rp2_b}
C {sg13g2_pr/rppd.sym} 2140 460 0 0 {name=Rp3b
w=6.43u
l=0.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2140 490 2140 520 {}
C {devices/lab_pin.sym} 2140 520 3 0 {name=l48 sig_type=std_logic lab=VSS}
N 2260 200 2260 230 {}
C {sg13g2_pr/cap_cmim.sym} 2260 260 0 0 {name=Ccb model=cap_cmim w=11.7u l=11.7u m=1 spiceprefix=X}
N 2260 290 2260 320 {}
C {devices/lab_pin.sym} 2260 320 3 0 {name=l49 sig_type=std_logic lab=VSS}
N 2460 200 2460 230 {}
C {sg13g2_pr/rppd.sym} 2460 260 0 0 {name=Rt0b_1
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2460 290 2460 320 {}
N 2390 320 2460 320 {}
C {devices/lab_wire.sym} 2425 320 0 0 {name=l50 sig_type=std_logic lab=seg0_b}
N 2390 320 2390 350 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2410 380 0 1 {name=Mt0b
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2390 410 2390 440 {}
C {devices/lab_pin.sym} 2390 440 3 0 {name=l51 sig_type=std_logic lab=VSS}
N 2390 380 2360 380 {}
C {devices/lab_pin.sym} 2360 380 2 0 {name=l52 sig_type=std_logic lab=VSS}
N 2430 380 2450 380 {}
N 2450 380 2450 590 {}
C {devices/lab_wire.sym} 2450 500 1 0 {name=l53 sig_type=std_logic lab=gate_trim0_b}
C {sg13g2_pr/rhigh.sym} 2450 620 0 0 {name=Rgt0b
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N 2450 650 2450 690 {}
C {devices/lab_pin.sym} 2450 690 3 0 {name=l54 sig_type=std_logic lab=drive_trim0_b}
C {devices/capa.sym} 2340 250 0 0 {name=Cw_seg0_b
m=1
value=0.8f}
N 2390 320 2340 320 {}
N 2340 320 2340 280 {}
C {devices/lab_pin.sym} 2340 220 3 0 {name=l55 sig_type=std_logic lab=VSS}
N 2760 200 2760 230 {}
C {sg13g2_pr/rppd.sym} 2760 260 0 0 {name=Rt1b_1
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2760 290 2760 320 {}
N 2700 200 2700 230 {}
C {sg13g2_pr/rppd.sym} 2700 260 0 0 {name=Rt1b_2
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2700 290 2700 320 {}
N 2630 320 2760 320 {}
C {devices/lab_wire.sym} 2695 320 0 0 {name=l56 sig_type=std_logic lab=seg1_b}
N 2630 320 2630 350 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2650 380 0 1 {name=Mt1b
l=0.13u
w=1u
ng=1
m=2
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2630 410 2630 440 {}
C {devices/lab_pin.sym} 2630 440 3 0 {name=l57 sig_type=std_logic lab=VSS}
N 2630 380 2600 380 {}
C {devices/lab_pin.sym} 2600 380 2 0 {name=l58 sig_type=std_logic lab=VSS}
N 2670 380 2690 380 {}
N 2690 380 2690 590 {}
C {devices/lab_wire.sym} 2690 500 1 0 {name=l59 sig_type=std_logic lab=gate_trim1_b}
C {sg13g2_pr/rhigh.sym} 2690 620 0 0 {name=Rgt1b
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N 2690 650 2690 690 {}
C {devices/lab_pin.sym} 2690 690 3 0 {name=l60 sig_type=std_logic lab=drive_trim1_b}
C {devices/capa.sym} 2580 250 0 0 {name=Cw_seg1_b
m=1
value=2.1f}
N 2630 320 2580 320 {}
N 2580 320 2580 280 {}
C {devices/lab_pin.sym} 2580 220 3 0 {name=l61 sig_type=std_logic lab=VSS}
N 3180 200 3180 230 {}
C {sg13g2_pr/rppd.sym} 3180 260 0 0 {name=Rt2b_1
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3180 290 3180 320 {}
N 3120 200 3120 230 {}
C {sg13g2_pr/rppd.sym} 3120 260 0 0 {name=Rt2b_2
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3120 290 3120 320 {}
N 3060 200 3060 230 {}
C {sg13g2_pr/rppd.sym} 3060 260 0 0 {name=Rt2b_3
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3060 290 3060 320 {}
N 3000 200 3000 230 {}
C {sg13g2_pr/rppd.sym} 3000 260 0 0 {name=Rt2b_4
w=0.5u
l=3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 3000 290 3000 320 {}
N 2930 320 3180 320 {}
C {devices/lab_wire.sym} 3055 320 0 0 {name=l62 sig_type=std_logic lab=seg2_b}
N 2930 320 2930 350 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2950 380 0 1 {name=Mt2b
l=0.13u
w=1u
ng=1
m=4
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2930 410 2930 440 {}
C {devices/lab_pin.sym} 2930 440 3 0 {name=l63 sig_type=std_logic lab=VSS}
N 2930 380 2900 380 {}
C {devices/lab_pin.sym} 2900 380 2 0 {name=l64 sig_type=std_logic lab=VSS}
N 2970 380 2990 380 {}
N 2990 380 2990 590 {}
C {devices/lab_wire.sym} 2990 500 1 0 {name=l65 sig_type=std_logic lab=gate_trim2_b}
C {sg13g2_pr/rhigh.sym} 2990 620 0 0 {name=Rgt2b
w=0.5u
l=1.585u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N 2990 650 2990 690 {}
C {devices/lab_pin.sym} 2990 690 3 0 {name=l66 sig_type=std_logic lab=drive_trim2_b}
C {devices/capa.sym} 2880 250 0 0 {name=Cw_seg2_b
m=1
value=4f}
N 2930 320 2880 320 {}
N 2880 320 2880 280 {}
C {devices/lab_pin.sym} 2880 220 3 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2060 620 0 0 {name=Rgpb
w=0.5u
l=4.965u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
N 2060 650 2060 690 {}
C {devices/lab_pin.sym} 2060 690 3 0 {name=l68 sig_type=std_logic lab=drive_shunt_b}
C {sg13g2_pr/rhigh.sym} 250 620 0 0 {name=Rgs
w=0.5u
l=2.935u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 250 590 1 0 {name=l69 sig_type=std_logic lab=gate_series}
N 250 650 250 690 {}
C {devices/lab_pin.sym} 250 690 3 0 {name=l70 sig_type=std_logic lab=drive_series_b}
C {sg13g2_pr/rhigh.sym} 1000 620 0 0 {name=Rgx
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 590 1 0 {name=l71 sig_type=std_logic lab=gate_comp}
N 1000 650 1000 690 {}
C {devices/lab_pin.sym} 1000 690 3 0 {name=l72 sig_type=std_logic lab=drive_shunt_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1140 0 0 {name=Mn_drive_series_a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1020 0 0 {name=Mp_drive_series_a
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 1050 220 1110 {}
C {devices/lab_wire.sym} 220 1080 0 0 {name=l73 sig_type=std_logic lab=drive_series_a}
N 180 1020 180 1140 {}
N 140 1080 180 1080 {}
N 220 990 220 970 {}
C {devices/lab_pin.sym} 220 970 1 0 {name=l74 sig_type=std_logic lab=VDD}
N 220 1020 250 1020 {}
C {devices/lab_pin.sym} 250 1020 0 0 {name=l75 sig_type=std_logic lab=VDD}
N 220 1170 220 1190 {}
C {devices/lab_pin.sym} 220 1190 3 0 {name=l76 sig_type=std_logic lab=VSS}
N 220 1140 250 1140 {}
C {devices/lab_pin.sym} 250 1140 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=Mn_drive_shunt_a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1020 0 0 {name=Mp_drive_shunt_a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 1050 420 1110 {}
C {devices/lab_wire.sym} 420 1080 0 0 {name=l78 sig_type=std_logic lab=drive_shunt_a}
N 380 1020 380 1140 {}
N 340 1080 380 1080 {}
C {devices/lab_pin.sym} 340 1080 2 0 {name=l79 sig_type=std_logic lab=drive_series_a}
N 420 990 420 970 {}
C {devices/lab_pin.sym} 420 970 1 0 {name=l80 sig_type=std_logic lab=VDD}
N 420 1020 450 1020 {}
C {devices/lab_pin.sym} 450 1020 0 0 {name=l81 sig_type=std_logic lab=VDD}
N 420 1170 420 1190 {}
C {devices/lab_pin.sym} 420 1190 3 0 {name=l82 sig_type=std_logic lab=VSS}
N 420 1140 450 1140 {}
C {devices/lab_pin.sym} 450 1140 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1140 0 0 {name=Mn_trim2_inv_a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1020 0 0 {name=Mp_trim2_inv_a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 1050 720 1110 {}
C {devices/lab_wire.sym} 720 1080 0 0 {name=l84 sig_type=std_logic lab=trim2_inv_a}
N 680 1020 680 1140 {}
N 640 1080 680 1080 {}
N 720 990 720 970 {}
C {devices/lab_pin.sym} 720 970 1 0 {name=l85 sig_type=std_logic lab=VDD}
N 720 1020 750 1020 {}
C {devices/lab_pin.sym} 750 1020 0 0 {name=l86 sig_type=std_logic lab=VDD}
N 720 1170 720 1190 {}
C {devices/lab_pin.sym} 720 1190 3 0 {name=l87 sig_type=std_logic lab=VSS}
N 720 1140 750 1140 {}
C {devices/lab_pin.sym} 750 1140 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1140 0 0 {name=Mn_drive_trim2_a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1020 0 0 {name=Mp_drive_trim2_a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 1050 920 1110 {}
C {devices/lab_wire.sym} 920 1080 0 0 {name=l89 sig_type=std_logic lab=drive_trim2_a}
N 880 1020 880 1140 {}
N 840 1080 880 1080 {}
C {devices/lab_pin.sym} 840 1080 2 0 {name=l90 sig_type=std_logic lab=trim2_inv_a}
N 920 990 920 970 {}
C {devices/lab_pin.sym} 920 970 1 0 {name=l91 sig_type=std_logic lab=VDD}
N 920 1020 950 1020 {}
C {devices/lab_pin.sym} 950 1020 0 0 {name=l92 sig_type=std_logic lab=VDD}
N 920 1170 920 1190 {}
C {devices/lab_pin.sym} 920 1190 3 0 {name=l93 sig_type=std_logic lab=VSS}
N 920 1140 950 1140 {}
C {devices/lab_pin.sym} 950 1140 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=Mn_trim1_inv_a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1020 0 0 {name=Mp_trim1_inv_a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 1050 1220 1110 {}
C {devices/lab_wire.sym} 1220 1080 0 0 {name=l95 sig_type=std_logic lab=trim1_inv_a}
N 1180 1020 1180 1140 {}
N 1140 1080 1180 1080 {}
N 1220 990 1220 970 {}
C {devices/lab_pin.sym} 1220 970 1 0 {name=l96 sig_type=std_logic lab=VDD}
N 1220 1020 1250 1020 {}
C {devices/lab_pin.sym} 1250 1020 0 0 {name=l97 sig_type=std_logic lab=VDD}
N 1220 1170 1220 1190 {}
C {devices/lab_pin.sym} 1220 1190 3 0 {name=l98 sig_type=std_logic lab=VSS}
N 1220 1140 1250 1140 {}
C {devices/lab_pin.sym} 1250 1140 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1140 0 0 {name=Mn_drive_trim1_a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1020 0 0 {name=Mp_drive_trim1_a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 1050 1420 1110 {}
C {devices/lab_wire.sym} 1420 1080 0 0 {name=l100 sig_type=std_logic lab=drive_trim1_a}
N 1380 1020 1380 1140 {}
N 1340 1080 1380 1080 {}
C {devices/lab_pin.sym} 1340 1080 2 0 {name=l101 sig_type=std_logic lab=trim1_inv_a}
N 1420 990 1420 970 {}
C {devices/lab_pin.sym} 1420 970 1 0 {name=l102 sig_type=std_logic lab=VDD}
N 1420 1020 1450 1020 {}
C {devices/lab_pin.sym} 1450 1020 0 0 {name=l103 sig_type=std_logic lab=VDD}
N 1420 1170 1420 1190 {}
C {devices/lab_pin.sym} 1420 1190 3 0 {name=l104 sig_type=std_logic lab=VSS}
N 1420 1140 1450 1140 {}
C {devices/lab_pin.sym} 1450 1140 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1140 0 0 {name=Mn_trim0_inv_a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1020 0 0 {name=Mp_trim0_inv_a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1720 1050 1720 1110 {}
C {devices/lab_wire.sym} 1720 1080 0 0 {name=l106 sig_type=std_logic lab=trim0_inv_a}
N 1680 1020 1680 1140 {}
N 1640 1080 1680 1080 {}
N 1720 990 1720 970 {}
C {devices/lab_pin.sym} 1720 970 1 0 {name=l107 sig_type=std_logic lab=VDD}
N 1720 1020 1750 1020 {}
C {devices/lab_pin.sym} 1750 1020 0 0 {name=l108 sig_type=std_logic lab=VDD}
N 1720 1170 1720 1190 {}
C {devices/lab_pin.sym} 1720 1190 3 0 {name=l109 sig_type=std_logic lab=VSS}
N 1720 1140 1750 1140 {}
C {devices/lab_pin.sym} 1750 1140 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1140 0 0 {name=Mn_drive_trim0_a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1020 0 0 {name=Mp_drive_trim0_a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1920 1050 1920 1110 {}
C {devices/lab_wire.sym} 1920 1080 0 0 {name=l111 sig_type=std_logic lab=drive_trim0_a}
N 1880 1020 1880 1140 {}
N 1840 1080 1880 1080 {}
C {devices/lab_pin.sym} 1840 1080 2 0 {name=l112 sig_type=std_logic lab=trim0_inv_a}
N 1920 990 1920 970 {}
C {devices/lab_pin.sym} 1920 970 1 0 {name=l113 sig_type=std_logic lab=VDD}
N 1920 1020 1950 1020 {}
C {devices/lab_pin.sym} 1950 1020 0 0 {name=l114 sig_type=std_logic lab=VDD}
N 1920 1170 1920 1190 {}
C {devices/lab_pin.sym} 1920 1190 3 0 {name=l115 sig_type=std_logic lab=VSS}
N 1920 1140 1950 1140 {}
C {devices/lab_pin.sym} 1950 1140 0 0 {name=l116 sig_type=std_logic lab=VSS}
N 120 1080 140 1080 {}
N 620 1080 640 1080 {}
N 1120 1080 1140 1080 {}
N 1620 1080 1640 1080 {}
N 60 980 100 980 {}
C {devices/lab_pin.sym} 100 980 0 0 {name=l117 sig_type=std_logic lab=VDD}
N 60 1180 100 1180 {}
C {devices/lab_pin.sym} 100 1180 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1540 0 0 {name=Mn_drive_series_b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1420 0 0 {name=Mp_drive_series_b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 1450 220 1510 {}
C {devices/lab_wire.sym} 220 1480 0 0 {name=l119 sig_type=std_logic lab=drive_series_b}
N 180 1420 180 1540 {}
N 140 1480 180 1480 {}
C {devices/lab_pin.sym} 140 1480 2 0 {name=l120 sig_type=std_logic lab=A}
N 220 1390 220 1370 {}
C {devices/lab_pin.sym} 220 1370 1 0 {name=l121 sig_type=std_logic lab=VDD}
N 220 1420 250 1420 {}
C {devices/lab_pin.sym} 250 1420 0 0 {name=l122 sig_type=std_logic lab=VDD}
N 220 1570 220 1590 {}
C {devices/lab_pin.sym} 220 1590 3 0 {name=l123 sig_type=std_logic lab=VSS}
N 220 1540 250 1540 {}
C {devices/lab_pin.sym} 250 1540 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=Mn_drive_shunt_b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1420 0 0 {name=Mp_drive_shunt_b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 1450 420 1510 {}
C {devices/lab_wire.sym} 420 1480 0 0 {name=l125 sig_type=std_logic lab=drive_shunt_b}
N 380 1420 380 1540 {}
N 340 1480 380 1480 {}
C {devices/lab_pin.sym} 340 1480 2 0 {name=l126 sig_type=std_logic lab=drive_series_b}
N 420 1390 420 1370 {}
C {devices/lab_pin.sym} 420 1370 1 0 {name=l127 sig_type=std_logic lab=VDD}
N 420 1420 450 1420 {}
C {devices/lab_pin.sym} 450 1420 0 0 {name=l128 sig_type=std_logic lab=VDD}
N 420 1570 420 1590 {}
C {devices/lab_pin.sym} 420 1590 3 0 {name=l129 sig_type=std_logic lab=VSS}
N 420 1540 450 1540 {}
C {devices/lab_pin.sym} 450 1540 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1540 0 0 {name=Mn_trim2_inv_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1420 0 0 {name=Mp_trim2_inv_b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 720 1450 720 1510 {}
C {devices/lab_wire.sym} 720 1480 0 0 {name=l131 sig_type=std_logic lab=trim2_inv_b}
N 680 1420 680 1540 {}
N 640 1480 680 1480 {}
C {devices/lab_pin.sym} 640 1480 2 0 {name=l132 sig_type=std_logic lab=T2}
N 720 1390 720 1370 {}
C {devices/lab_pin.sym} 720 1370 1 0 {name=l133 sig_type=std_logic lab=VDD}
N 720 1420 750 1420 {}
C {devices/lab_pin.sym} 750 1420 0 0 {name=l134 sig_type=std_logic lab=VDD}
N 720 1570 720 1590 {}
C {devices/lab_pin.sym} 720 1590 3 0 {name=l135 sig_type=std_logic lab=VSS}
N 720 1540 750 1540 {}
C {devices/lab_pin.sym} 750 1540 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=Mn_drive_trim2_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1420 0 0 {name=Mp_drive_trim2_b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 1450 920 1510 {}
C {devices/lab_wire.sym} 920 1480 0 0 {name=l137 sig_type=std_logic lab=drive_trim2_b}
N 880 1420 880 1540 {}
N 840 1480 880 1480 {}
C {devices/lab_pin.sym} 840 1480 2 0 {name=l138 sig_type=std_logic lab=trim2_inv_b}
N 920 1390 920 1370 {}
C {devices/lab_pin.sym} 920 1370 1 0 {name=l139 sig_type=std_logic lab=VDD}
N 920 1420 950 1420 {}
C {devices/lab_pin.sym} 950 1420 0 0 {name=l140 sig_type=std_logic lab=VDD}
N 920 1570 920 1590 {}
C {devices/lab_pin.sym} 920 1590 3 0 {name=l141 sig_type=std_logic lab=VSS}
N 920 1540 950 1540 {}
C {devices/lab_pin.sym} 950 1540 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1540 0 0 {name=Mn_trim1_inv_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1420 0 0 {name=Mp_trim1_inv_b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 1450 1220 1510 {}
C {devices/lab_wire.sym} 1220 1480 0 0 {name=l143 sig_type=std_logic lab=trim1_inv_b}
N 1180 1420 1180 1540 {}
N 1140 1480 1180 1480 {}
C {devices/lab_pin.sym} 1140 1480 2 0 {name=l144 sig_type=std_logic lab=T1}
N 1220 1390 1220 1370 {}
C {devices/lab_pin.sym} 1220 1370 1 0 {name=l145 sig_type=std_logic lab=VDD}
N 1220 1420 1250 1420 {}
C {devices/lab_pin.sym} 1250 1420 0 0 {name=l146 sig_type=std_logic lab=VDD}
N 1220 1570 1220 1590 {}
C {devices/lab_pin.sym} 1220 1590 3 0 {name=l147 sig_type=std_logic lab=VSS}
N 1220 1540 1250 1540 {}
C {devices/lab_pin.sym} 1250 1540 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1540 0 0 {name=Mn_drive_trim1_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1420 0 0 {name=Mp_drive_trim1_b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 1450 1420 1510 {}
C {devices/lab_wire.sym} 1420 1480 0 0 {name=l149 sig_type=std_logic lab=drive_trim1_b}
N 1380 1420 1380 1540 {}
N 1340 1480 1380 1480 {}
C {devices/lab_pin.sym} 1340 1480 2 0 {name=l150 sig_type=std_logic lab=trim1_inv_b}
N 1420 1390 1420 1370 {}
C {devices/lab_pin.sym} 1420 1370 1 0 {name=l151 sig_type=std_logic lab=VDD}
N 1420 1420 1450 1420 {}
C {devices/lab_pin.sym} 1450 1420 0 0 {name=l152 sig_type=std_logic lab=VDD}
N 1420 1570 1420 1590 {}
C {devices/lab_pin.sym} 1420 1590 3 0 {name=l153 sig_type=std_logic lab=VSS}
N 1420 1540 1450 1540 {}
C {devices/lab_pin.sym} 1450 1540 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1540 0 0 {name=Mn_trim0_inv_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1420 0 0 {name=Mp_trim0_inv_b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1720 1450 1720 1510 {}
C {devices/lab_wire.sym} 1720 1480 0 0 {name=l155 sig_type=std_logic lab=trim0_inv_b}
N 1680 1420 1680 1540 {}
N 1640 1480 1680 1480 {}
C {devices/lab_pin.sym} 1640 1480 2 0 {name=l156 sig_type=std_logic lab=T0}
N 1720 1390 1720 1370 {}
C {devices/lab_pin.sym} 1720 1370 1 0 {name=l157 sig_type=std_logic lab=VDD}
N 1720 1420 1750 1420 {}
C {devices/lab_pin.sym} 1750 1420 0 0 {name=l158 sig_type=std_logic lab=VDD}
N 1720 1570 1720 1590 {}
C {devices/lab_pin.sym} 1720 1590 3 0 {name=l159 sig_type=std_logic lab=VSS}
N 1720 1540 1750 1540 {}
C {devices/lab_pin.sym} 1750 1540 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1540 0 0 {name=Mn_drive_trim0_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1420 0 0 {name=Mp_drive_trim0_b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1920 1450 1920 1510 {}
C {devices/lab_wire.sym} 1920 1480 0 0 {name=l161 sig_type=std_logic lab=drive_trim0_b}
N 1880 1420 1880 1540 {}
N 1840 1480 1880 1480 {}
C {devices/lab_pin.sym} 1840 1480 2 0 {name=l162 sig_type=std_logic lab=trim0_inv_b}
N 1920 1390 1920 1370 {}
C {devices/lab_pin.sym} 1920 1370 1 0 {name=l163 sig_type=std_logic lab=VDD}
N 1920 1420 1950 1420 {}
C {devices/lab_pin.sym} 1950 1420 0 0 {name=l164 sig_type=std_logic lab=VDD}
N 1920 1570 1920 1590 {}
C {devices/lab_pin.sym} 1920 1590 3 0 {name=l165 sig_type=std_logic lab=VSS}
N 1920 1540 1950 1540 {}
C {devices/lab_pin.sym} 1950 1540 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {Rs1 rppd 44.8 ohm: one of
three short pieces, whose
fixed contact resistance
offsets the switch share of
the arms at the resistor
corners} 300 -500 0 0 0.2 0.2 {}
T {Rs2 rppd 44.8 ohm: as Rs1} 600 -460 0 0 0.2 0.2 {}
T {Mx 14u in 6 fingers: Ron 43
ohm, on in attenuation only.
Its rise at low supply adds
series resistance, which
offsets the lighter shunt
arms and the higher Ms loss
of the reference state} 900 -500 0 0 0.2 0.2 {}
T {Rs3 rppd 53.6 ohm: the
third short piece} 1200 -460 0 0 0.2 0.2 {}
T {Rs4 rsil 3.1 ohm: its
+3100 ppm/K trims the
temperature slope} 1500 -460 0 0 0.2 0.2 {}
T {Ms 80u in 20 fingers: Ron 7.5 ohm, strapped on
Metal3 and tapped at both ends} 150 -630 0 0 0.2 0.2 {}
T {Ms finger straps and bars, 42 fF} 1060 -710 0 0 0.16 0.16 {}
T {TopMetal2 line, RFA stack
and Mpa drain plate, 23.5 fF} 40 -90 0 0 0.16 0.16 {}
T {TopMetal2 line, RFB stack
and Mpb drain plate, 21.5 fF} 1800 -90 0 0 0.16 0.16 {}
T {Mpa 64u in 16 fingers at the port:
Ron 9.4 ohm; off, it hides the
arm from RFA in the reference state} 40 20 0 0 0.2 0.2 {}
T {Rp1a to Rp3a rppd, 93 ohm:
three short pieces like Rs,
so that contact resistance
moves the arm with Rs} -300 440 0 0 0.2 0.2 {}
T {Cca 207 fF: offsets the phase
advance of the Ms off-capacitance
and its strapped fingers} -330 100 0 0 0.2 0.2 {}
T {Rt units rppd 1680 ohm:
about 0.1 dB a step} -1250 140 0 0 0.2 0.2 {}
T {Mt unit switches 1u: one
a unit, Ron 703 ohm} -1250 460 0 0 0.2 0.2 {}
T {Rgt2a 5k, Rgt1a 10k, Rgt0a 20k:
scaled with their switches} -1250 700 0 0 0.2 0.2 {}
T {Rgpa 15k: Rg*Cg 1.6 ns
on the 105 fF gate} -120 700 0 0 0.2 0.2 {}
T {Rgs 9k: Rg*Cg 1.2 ns on
the 130 fF gate} 260 700 0 0 0.2 0.2 {}
T {Rgx 20k: Rg*Cg 0.5 ns on
the 24 fF gate} 1010 700 0 0 0.2 0.2 {}
T {Arm b mirrors arm a about the RF path} 2100 440 0 0 0.2 0.2 {}
T {Drivers of arm a and Mx: Mn 2u and Mp 4u take A,
the trim inverters are minimum size,
pMOS twice the nMOS} 100 900 0 0 0.2 0.2 {}
T {Drivers of arm b and Ms (through Rgs): the same
inverters again, so that no drive line
crosses the RF path in the layout} 100 1330 0 0 0.2 0.2 {}

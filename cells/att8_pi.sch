v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 dB switched Pi with trim} -200 -900 0 0 0.6 0.6 {}
T {Cw_*: wire loads of the drawn cell, lumped from its extraction and left out of its LVS view} -200 -820 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 2 0 {name=p900 lab=RFA}
C {devices/iopin.sym} 2000 -300 0 0 {name=p901 lab=RFB}
C {devices/ipin.sym} -1500 1300 0 0 {name=p902 lab=A}
C {devices/ipin.sym} -1500 1360 0 0 {name=p903 lab=T2}
C {devices/ipin.sym} -1500 1420 0 0 {name=p904 lab=T1}
C {devices/ipin.sym} -1500 1480 0 0 {name=p905 lab=T0}
C {devices/iopin.sym} -1500 1540 2 0 {name=p906 lab=VDD}
C {devices/iopin.sym} -1500 1600 2 0 {name=p907 lab=VSS}
N -200 -300 0 -300 {lab=RFA}
N 0 -300 470 -300 {lab=RFA}
N 0 -300 0 -560 {lab=RFA}
N 0 -560 870 -560 {lab=RFA}
N 930 -300 1800 -300 {lab=RFB}
N 1800 -300 2000 -300 {lab=RFB}
N 1800 -300 1800 -560 {lab=RFB}
N 930 -560 1800 -560 {lab=RFB}
N 530 -300 700 -300 {lab=series_1}
N 700 -300 870 -300 {lab=series_1}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l1 sig_type=std_logic lab=series_1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 -540 3 0 {name=Ms
l=0.13u
w=110u
ng=12
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -520 0 0 {name=l2 sig_type=std_logic lab=gate_series}
C {devices/lab_pin.sym} 900 -560 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 500 -300 3 0 {name=Rs1
w=9u
l=1.34u
model=rppd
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
C {devices/lab_pin.sym} 900 -260 0 0 {name=l4 sig_type=std_logic lab=gate_comp}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {Ms 110u: Ron 5.4 ohm, Coff 21 fF, junctions 60 fF} 650 -640 0 0 0.2 0.2 {}
T {Ms finger metal, Metal1 strips 12 gaps of 9 um and Metal2 combs on each half, 21.8 fF} 650 -610 0 0 0.16 0.16 {}
T {Rs1 rppd 46.5 ohm, wide so that its ends
carry 26 contacts each; no rsil, since the
cell alone already rises 0.011 dB from 27 to 85 C} 330 -440 0 0 0.2 0.2 {}
T {Mx 38.5u: Ron 15.7 ohm, on in attenuation
only; its rise at low supply adds series
resistance against the lighter shunt arms} 780 -220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -680 0 0 {name=Cw_RFA_RFB
m=1
value=21.8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -710 0 0 {name=l6 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 1100 -650 0 0 {name=l7 sig_type=std_logic lab=RFB}
C {devices/capa.sym} 100 -150 0 0 {name=Cw_RFA
m=1
value=15.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l8 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1700 -150 0 0 {name=Cw_RFB
m=1
value=17.9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 -180 0 0 {name=l10 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 1700 -120 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 -200 0 0 {name=Cw_series_1
m=1
value=3.3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l12 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 -400 0 0 {name=Cw_series_1_RFB
m=1
value=7.0f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l14 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l15 sig_type=std_logic lab=RFB}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -60 20 0 0 {name=Mpa
l=0.13u
w=36u
ng=8
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -10 0 0 {name=l16 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} -80 20 2 0 {name=l17 sig_type=std_logic lab=gate_shunt_a}
C {devices/lab_pin.sym} -40 50 0 0 {name=l18 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -40 20 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -40 160 0 0 {name=Rpa
w=5.5u
l=2.45u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -40 130 0 0 {name=l20 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -40 190 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 80 160 2 0 {name=Cca model=cap_cmim w=3.3u l=3.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 190 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 130 0 0 {name=l23 sig_type=std_logic lab=arm_a}
C {devices/capa.sym} 200 160 0 0 {name=Cw_arm_a
m=1
value=8.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 130 0 0 {name=l24 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} 200 190 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -200 20 0 0 {name=Cw_mp_a
m=1
value=8.2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -200 -10 0 0 {name=l26 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} -200 50 0 0 {name=l27 sig_type=std_logic lab=arm_a}
C {sg13g2_pr/rppd.sym} -480 80 0 0 {name=Rt0a_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -480 50 0 0 {name=l28 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -480 110 0 0 {name=l29 sig_type=std_logic lab=seg0_a}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -500 200 0 0 {name=Mt0a
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -480 170 0 0 {name=l30 sig_type=std_logic lab=seg0_a}
C {devices/lab_pin.sym} -520 200 2 0 {name=l31 sig_type=std_logic lab=gate_trim0_a}
C {devices/lab_pin.sym} -480 230 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 200 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -380 200 0 0 {name=Cw_seg0_a
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -380 170 0 0 {name=l34 sig_type=std_logic lab=seg0_a}
C {devices/lab_pin.sym} -380 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -540 620 0 0 {name=Rgt0a
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -540 590 0 0 {name=l36 sig_type=std_logic lab=gate_trim0_a}
C {devices/lab_pin.sym} -540 650 0 0 {name=l37 sig_type=std_logic lab=drive_trim0_a}
C {sg13g2_pr/rppd.sym} -780 80 0 0 {name=Rt1a_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -780 50 0 0 {name=l38 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -780 110 0 0 {name=l39 sig_type=std_logic lab=seg1_a}
C {sg13g2_pr/rppd.sym} -720 80 0 0 {name=Rt1a_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -720 50 0 0 {name=l40 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -720 110 0 0 {name=l41 sig_type=std_logic lab=seg1_a}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -800 200 0 0 {name=Mt1a
l=0.13u
w=1u
ng=1
m=2
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 170 0 0 {name=l42 sig_type=std_logic lab=seg1_a}
C {devices/lab_pin.sym} -820 200 2 0 {name=l43 sig_type=std_logic lab=gate_trim1_a}
C {devices/lab_pin.sym} -780 230 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 200 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -620 200 0 0 {name=Cw_seg1_a
m=1
value=1.5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -620 170 0 0 {name=l46 sig_type=std_logic lab=seg1_a}
C {devices/lab_pin.sym} -620 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -840 620 0 0 {name=Rgt1a
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -840 590 0 0 {name=l48 sig_type=std_logic lab=gate_trim1_a}
C {devices/lab_pin.sym} -840 650 0 0 {name=l49 sig_type=std_logic lab=drive_trim1_a}
C {sg13g2_pr/rppd.sym} -1200 80 0 0 {name=Rt2a_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -1200 50 0 0 {name=l50 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -1200 110 0 0 {name=l51 sig_type=std_logic lab=seg2_a}
C {sg13g2_pr/rppd.sym} -1140 80 0 0 {name=Rt2a_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -1140 50 0 0 {name=l52 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -1140 110 0 0 {name=l53 sig_type=std_logic lab=seg2_a}
C {sg13g2_pr/rppd.sym} -1080 80 0 0 {name=Rt2a_3
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -1080 50 0 0 {name=l54 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -1080 110 0 0 {name=l55 sig_type=std_logic lab=seg2_a}
C {sg13g2_pr/rppd.sym} -1020 80 0 0 {name=Rt2a_4
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -1020 50 0 0 {name=l56 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} -1020 110 0 0 {name=l57 sig_type=std_logic lab=seg2_a}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -1220 200 0 0 {name=Mt2a
l=0.13u
w=1u
ng=1
m=4
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1200 170 0 0 {name=l58 sig_type=std_logic lab=seg2_a}
C {devices/lab_pin.sym} -1240 200 2 0 {name=l59 sig_type=std_logic lab=gate_trim2_a}
C {devices/lab_pin.sym} -1200 230 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1200 200 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/capa.sym} -920 200 0 0 {name=Cw_seg2_a
m=1
value=3.0f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -920 170 0 0 {name=l62 sig_type=std_logic lab=seg2_a}
C {devices/lab_pin.sym} -920 230 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} -1260 620 0 0 {name=Rgt2a
w=0.5u
l=1.585u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -1260 590 0 0 {name=l64 sig_type=std_logic lab=gate_trim2_a}
C {devices/lab_pin.sym} -1260 650 0 0 {name=l65 sig_type=std_logic lab=drive_trim2_a}
C {sg13g2_pr/rhigh.sym} -100 620 0 0 {name=Rgpa
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -100 590 0 0 {name=l66 sig_type=std_logic lab=gate_shunt_a}
C {devices/lab_pin.sym} -100 650 0 0 {name=l67 sig_type=std_logic lab=drive_shunt_a}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1860 20 0 0 {name=Mpb
l=0.13u
w=36u
ng=8
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -10 0 0 {name=l68 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 1840 20 2 0 {name=l69 sig_type=std_logic lab=gate_shunt_b}
C {devices/lab_pin.sym} 1880 50 0 0 {name=l70 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 1880 20 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1840 160 0 0 {name=Rpb
w=5.5u
l=2.45u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1840 130 0 0 {name=l72 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 1840 190 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1720 160 2 0 {name=Ccb model=cap_cmim w=3.3u l=3.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 190 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l75 sig_type=std_logic lab=arm_b}
C {devices/capa.sym} 1600 160 0 0 {name=Cw_arm_b
m=1
value=9.0f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l76 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2000 20 0 0 {name=Cw_mp_b
m=1
value=6.9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -10 0 0 {name=l78 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 2000 50 0 0 {name=l79 sig_type=std_logic lab=arm_b}
C {sg13g2_pr/rppd.sym} 2280 80 0 0 {name=Rt0b_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2280 50 0 0 {name=l80 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 2280 110 0 0 {name=l81 sig_type=std_logic lab=seg0_b}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2260 200 0 0 {name=Mt0b
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 170 0 0 {name=l82 sig_type=std_logic lab=seg0_b}
C {devices/lab_pin.sym} 2240 200 2 0 {name=l83 sig_type=std_logic lab=gate_trim0_b}
C {devices/lab_pin.sym} 2280 230 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2180 200 0 0 {name=Cw_seg0_b
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2180 170 0 0 {name=l86 sig_type=std_logic lab=seg0_b}
C {devices/lab_pin.sym} 2180 230 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2220 620 0 0 {name=Rgt0b
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2220 590 0 0 {name=l88 sig_type=std_logic lab=gate_trim0_b}
C {devices/lab_pin.sym} 2220 650 0 0 {name=l89 sig_type=std_logic lab=drive_trim0_b}
C {sg13g2_pr/rppd.sym} 2580 80 0 0 {name=Rt1b_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2580 50 0 0 {name=l90 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 2580 110 0 0 {name=l91 sig_type=std_logic lab=seg1_b}
C {sg13g2_pr/rppd.sym} 2520 80 0 0 {name=Rt1b_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2520 50 0 0 {name=l92 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 2520 110 0 0 {name=l93 sig_type=std_logic lab=seg1_b}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2560 200 0 0 {name=Mt1b
l=0.13u
w=1u
ng=1
m=2
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 170 0 0 {name=l94 sig_type=std_logic lab=seg1_b}
C {devices/lab_pin.sym} 2540 200 2 0 {name=l95 sig_type=std_logic lab=gate_trim1_b}
C {devices/lab_pin.sym} 2580 230 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2420 200 0 0 {name=Cw_seg1_b
m=1
value=1.5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l98 sig_type=std_logic lab=seg1_b}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2520 620 0 0 {name=Rgt1b
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2520 590 0 0 {name=l100 sig_type=std_logic lab=gate_trim1_b}
C {devices/lab_pin.sym} 2520 650 0 0 {name=l101 sig_type=std_logic lab=drive_trim1_b}
C {sg13g2_pr/rppd.sym} 3000 80 0 0 {name=Rt2b_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3000 50 0 0 {name=l102 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 3000 110 0 0 {name=l103 sig_type=std_logic lab=seg2_b}
C {sg13g2_pr/rppd.sym} 2940 80 0 0 {name=Rt2b_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2940 50 0 0 {name=l104 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 2940 110 0 0 {name=l105 sig_type=std_logic lab=seg2_b}
C {sg13g2_pr/rppd.sym} 2880 80 0 0 {name=Rt2b_3
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2880 50 0 0 {name=l106 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 2880 110 0 0 {name=l107 sig_type=std_logic lab=seg2_b}
C {sg13g2_pr/rppd.sym} 2820 80 0 0 {name=Rt2b_4
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2820 50 0 0 {name=l108 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 2820 110 0 0 {name=l109 sig_type=std_logic lab=seg2_b}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2980 200 0 0 {name=Mt2b
l=0.13u
w=1u
ng=1
m=4
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l110 sig_type=std_logic lab=seg2_b}
C {devices/lab_pin.sym} 2960 200 2 0 {name=l111 sig_type=std_logic lab=gate_trim2_b}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 200 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2720 200 0 0 {name=Cw_seg2_b
m=1
value=3.0f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l114 sig_type=std_logic lab=seg2_b}
C {devices/lab_pin.sym} 2720 230 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2940 620 0 0 {name=Rgt2b
w=0.5u
l=1.585u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2940 590 0 0 {name=l116 sig_type=std_logic lab=gate_trim2_b}
C {devices/lab_pin.sym} 2940 650 0 0 {name=l117 sig_type=std_logic lab=drive_trim2_b}
C {sg13g2_pr/rhigh.sym} 1900 620 0 0 {name=Rgpb
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1900 590 0 0 {name=l118 sig_type=std_logic lab=gate_shunt_b}
C {devices/lab_pin.sym} 1900 650 0 0 {name=l119 sig_type=std_logic lab=drive_shunt_b}
T {Mpa 36u (8 x 4.5u): Ron 16.7 ohm, 13% of the arm.
Its drain is on the port, so that the rest of the
arm sits behind its off capacitance in the
reference state; its smaller drain faces the port} -380 -150 0 0 0.2 0.2 {}
T {Rpa 128.8 ohm: arm 132 ohm with the switch and code 100.
Cca 17 fF: sets the phase step against the lead
of the Ms finger metal} -200 260 0 0 0.2 0.2 {}
T {Rt units 3800 ohm: about 0.05 dB a step;
Mt 1u a unit, its source on VSS} -1300 300 0 0 0.2 0.2 {}
T {Rgt 20k, 10k, 5k: scaled with the switch,
gate tracking 0.79 on, 0.64 off} -1300 700 0 0 0.2 0.2 {}
T {Rgpa 20k: Rg*Cg 1.2 ns on the gate} -200 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 250 620 0 0 {name=Rgs
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 250 590 0 0 {name=l120 sig_type=std_logic lab=gate_series}
C {devices/lab_pin.sym} 250 650 0 0 {name=l121 sig_type=std_logic lab=drive_series}
C {sg13g2_pr/rhigh.sym} 900 620 0 0 {name=Rgx
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 590 0 0 {name=l122 sig_type=std_logic lab=gate_comp}
C {devices/lab_pin.sym} 900 650 0 0 {name=l123 sig_type=std_logic lab=drive_shunt_a}
T {Rgs 10k: Rg*Cg 1.8 ns on the 179 fF gate} 150 700 0 0 0.2 0.2 {}
T {Rgx 20k: Rg*Cg 1.3 ns on the 64 fF gate} 800 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 1140 0 0 {name=Mn1a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1280 1110 0 0 {name=l124 sig_type=std_logic lab=series_inv_a}
C {devices/lab_pin.sym} -1320 1140 2 0 {name=l125 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -1280 1170 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1280 1140 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 1020 0 0 {name=Mp1a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1280 990 0 0 {name=l128 sig_type=std_logic lab=series_inv_a}
C {devices/lab_pin.sym} -1320 1020 2 0 {name=l129 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -1280 1050 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1280 1020 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 1140 0 0 {name=Mn2a
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 1110 0 0 {name=l132 sig_type=std_logic lab=drive_shunt_a}
C {devices/lab_pin.sym} -1120 1140 2 0 {name=l133 sig_type=std_logic lab=series_inv_a}
C {devices/lab_pin.sym} -1080 1170 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1080 1140 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 1020 0 0 {name=Mp2a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 990 0 0 {name=l136 sig_type=std_logic lab=drive_shunt_a}
C {devices/lab_pin.sym} -1120 1020 2 0 {name=l137 sig_type=std_logic lab=series_inv_a}
C {devices/lab_pin.sym} -1080 1050 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1080 1020 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1140 0 0 {name=Mnt2a_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 1110 0 0 {name=l140 sig_type=std_logic lab=trim2_inv_a}
C {devices/lab_pin.sym} -820 1140 2 0 {name=l141 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} -780 1170 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 1140 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1020 0 0 {name=Mpt2a_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 990 0 0 {name=l144 sig_type=std_logic lab=trim2_inv_a}
C {devices/lab_pin.sym} -820 1020 2 0 {name=l145 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} -780 1050 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -780 1020 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1140 0 0 {name=Mnt2a_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 1110 0 0 {name=l148 sig_type=std_logic lab=drive_trim2_a}
C {devices/lab_pin.sym} -620 1140 2 0 {name=l149 sig_type=std_logic lab=trim2_inv_a}
C {devices/lab_pin.sym} -580 1170 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 1140 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1020 0 0 {name=Mpt2a_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 990 0 0 {name=l152 sig_type=std_logic lab=drive_trim2_a}
C {devices/lab_pin.sym} -620 1020 2 0 {name=l153 sig_type=std_logic lab=trim2_inv_a}
C {devices/lab_pin.sym} -580 1050 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 1020 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1140 0 0 {name=Mnt1a_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 1110 0 0 {name=l156 sig_type=std_logic lab=trim1_inv_a}
C {devices/lab_pin.sym} -320 1140 2 0 {name=l157 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -280 1170 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 1140 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1020 0 0 {name=Mpt1a_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 990 0 0 {name=l160 sig_type=std_logic lab=trim1_inv_a}
C {devices/lab_pin.sym} -320 1020 2 0 {name=l161 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -280 1050 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 1020 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1140 0 0 {name=Mnt1a_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 1110 0 0 {name=l164 sig_type=std_logic lab=drive_trim1_a}
C {devices/lab_pin.sym} -120 1140 2 0 {name=l165 sig_type=std_logic lab=trim1_inv_a}
C {devices/lab_pin.sym} -80 1170 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 1140 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1020 0 0 {name=Mpt1a_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 990 0 0 {name=l168 sig_type=std_logic lab=drive_trim1_a}
C {devices/lab_pin.sym} -120 1020 2 0 {name=l169 sig_type=std_logic lab=trim1_inv_a}
C {devices/lab_pin.sym} -80 1050 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 1020 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1140 0 0 {name=Mnt0a_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1110 0 0 {name=l172 sig_type=std_logic lab=trim0_inv_a}
C {devices/lab_pin.sym} 180 1140 2 0 {name=l173 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1020 0 0 {name=Mpt0a_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 990 0 0 {name=l176 sig_type=std_logic lab=trim0_inv_a}
C {devices/lab_pin.sym} 180 1020 2 0 {name=l177 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1020 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=Mnt0a_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l180 sig_type=std_logic lab=drive_trim0_a}
C {devices/lab_pin.sym} 380 1140 2 0 {name=l181 sig_type=std_logic lab=trim0_inv_a}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1140 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1020 0 0 {name=Mpt0a_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 990 0 0 {name=l184 sig_type=std_logic lab=drive_trim0_a}
C {devices/lab_pin.sym} 380 1020 2 0 {name=l185 sig_type=std_logic lab=trim0_inv_a}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l186 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1140 0 0 {name=Mn1b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1110 0 0 {name=l188 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} 680 1140 2 0 {name=l189 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1140 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1020 0 0 {name=Mp1b
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 990 0 0 {name=l192 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} 680 1020 2 0 {name=l193 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 1050 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1140 0 0 {name=Mn2b
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1110 0 0 {name=l196 sig_type=std_logic lab=drive_shunt_b}
C {devices/lab_pin.sym} 880 1140 2 0 {name=l197 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1140 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1020 0 0 {name=Mp2b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 990 0 0 {name=l200 sig_type=std_logic lab=drive_shunt_b}
C {devices/lab_pin.sym} 880 1020 2 0 {name=l201 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1020 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=Mnt2b_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1110 0 0 {name=l204 sig_type=std_logic lab=trim2_inv_b}
C {devices/lab_pin.sym} 1180 1140 2 0 {name=l205 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1140 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1020 0 0 {name=Mpt2b_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l208 sig_type=std_logic lab=trim2_inv_b}
C {devices/lab_pin.sym} 1180 1020 2 0 {name=l209 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1140 0 0 {name=Mnt2b_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1110 0 0 {name=l212 sig_type=std_logic lab=drive_trim2_b}
C {devices/lab_pin.sym} 1380 1140 2 0 {name=l213 sig_type=std_logic lab=trim2_inv_b}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 1140 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1020 0 0 {name=Mpt2b_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 990 0 0 {name=l216 sig_type=std_logic lab=drive_trim2_b}
C {devices/lab_pin.sym} 1380 1020 2 0 {name=l217 sig_type=std_logic lab=trim2_inv_b}
C {devices/lab_pin.sym} 1420 1050 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 1020 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1140 0 0 {name=Mnt1b_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1110 0 0 {name=l220 sig_type=std_logic lab=trim1_inv_b}
C {devices/lab_pin.sym} 1680 1140 2 0 {name=l221 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1140 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1020 0 0 {name=Mpt1b_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 990 0 0 {name=l224 sig_type=std_logic lab=trim1_inv_b}
C {devices/lab_pin.sym} 1680 1020 2 0 {name=l225 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1720 1050 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 1020 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1140 0 0 {name=Mnt1b_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 1110 0 0 {name=l228 sig_type=std_logic lab=drive_trim1_b}
C {devices/lab_pin.sym} 1880 1140 2 0 {name=l229 sig_type=std_logic lab=trim1_inv_b}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 1140 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1020 0 0 {name=Mpt1b_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 990 0 0 {name=l232 sig_type=std_logic lab=drive_trim1_b}
C {devices/lab_pin.sym} 1880 1020 2 0 {name=l233 sig_type=std_logic lab=trim1_inv_b}
C {devices/lab_pin.sym} 1920 1050 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 1020 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1140 0 0 {name=Mnt0b_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 1110 0 0 {name=l236 sig_type=std_logic lab=trim0_inv_b}
C {devices/lab_pin.sym} 2180 1140 2 0 {name=l237 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 1140 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1020 0 0 {name=Mpt0b_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 990 0 0 {name=l240 sig_type=std_logic lab=trim0_inv_b}
C {devices/lab_pin.sym} 2180 1020 2 0 {name=l241 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 2220 1050 0 0 {name=l242 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 1020 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1140 0 0 {name=Mnt0b_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 1110 0 0 {name=l244 sig_type=std_logic lab=drive_trim0_b}
C {devices/lab_pin.sym} 2380 1140 2 0 {name=l245 sig_type=std_logic lab=trim0_inv_b}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1140 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1020 0 0 {name=Mpt0b_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l248 sig_type=std_logic lab=drive_trim0_b}
C {devices/lab_pin.sym} 2380 1020 2 0 {name=l249 sig_type=std_logic lab=trim0_inv_b}
C {devices/lab_pin.sym} 2420 1050 0 0 {name=l250 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 1020 0 0 {name=l251 sig_type=std_logic lab=VDD}
T {Arm a drivers, at the cell edge above arm a} -1300 900 0 0 0.3 0.3 {}
T {Arm b and Ms drivers, at the cell edge below arm b} 700 900 0 0 0.3 0.3 {}
T {Mn1b 2u, Mp1b 4u: drive Ms through Rgs;
Mn2 1u, Mp2 2u: drive the shunt gates (and Mx on arm a);
trim inverters 0.5u and 1u, static} 700 1240 0 0 0.2 0.2 {}

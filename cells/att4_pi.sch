v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 dB switched Pi} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p900 lab=RFA}
C {devices/iopin.sym} 100 -80 0 0 {name=p901 lab=RFB}
C {devices/ipin.sym} 200 -80 0 0 {name=p902 lab=A}
C {devices/iopin.sym} 300 -80 0 0 {name=p903 lab=VDD}
C {devices/iopin.sym} 400 -80 0 0 {name=p904 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 100 0 0 {name=Ms
l=0.13u
w=125u
ng=14
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 2 0 {name=p1 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} -20 100 0 0 {name=p2 sig_type=std_logic lab=gate_series}
C {devices/lab_pin.sym} 20 130 2 0 {name=p3 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 20 100 2 0 {name=p4 sig_type=std_logic lab=VSS}
T {Ms 125u: Ron 4.8 ohm, Coff 24 fF, junctions
68 fF} -40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 450 100 0 0 {name=Rgs
w=0.5u
l=2.935u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 450 70 2 0 {name=p5 sig_type=std_logic lab=gate_series}
C {devices/lab_pin.sym} 450 130 2 0 {name=p6 sig_type=std_logic lab=drive_series}
T {Rgs 9k: Rg*Cg 1.8 ns on the 203 fF gate,
gate tracking 0.91 off} 410 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=Rs1
w=11.8u
l=0.605u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 70 2 0 {name=p7 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 900 130 2 0 {name=p8 sig_type=std_logic lab=series_1}
T {Rs1 rppd 19.3 ohm: rest of the series arm} 860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1350 100 0 0 {name=Rs2
w=20.065u
l=1.21u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1350 70 2 0 {name=p9 sig_type=std_logic lab=series_x}
C {devices/lab_pin.sym} 1350 130 2 0 {name=p10 sig_type=std_logic lab=RFB}
T {Rs2 rsil 0.87 ohm: its +3100 ppm/K sets the
temperature slope to zero} 1310 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1800 100 0 0 {name=Mx
l=0.13u
w=76u
ng=10
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 70 2 0 {name=p11 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=p12 sig_type=std_logic lab=gate_comp}
C {devices/lab_pin.sym} 1820 130 2 0 {name=p13 sig_type=std_logic lab=series_x}
C {devices/lab_pin.sym} 1820 100 2 0 {name=p14 sig_type=std_logic lab=VSS}
T {Mx 76u: Ron 7.9 ohm, on in attenuation only.
Its rise at low supply adds series
resistance, which offsets the lighter shunt
arms and the higher Ms loss of the reference
state. Junctions 42 fF} 1760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2250 100 0 0 {name=Rgx
w=0.5u
l=4.965u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2250 70 2 0 {name=p15 sig_type=std_logic lab=gate_comp}
C {devices/lab_pin.sym} 2250 130 2 0 {name=p16 sig_type=std_logic lab=drive_shunt}
T {Rgx 15k: Rg*Cg 1.9 ns on the 125 fF gate,
gate tracking 0.90 off} 2210 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=Rpa
w=2.035u
l=1.165u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 470 2 0 {name=p17 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 0 530 2 0 {name=p18 sig_type=std_logic lab=arm_a}
T {Rpa 182.8 ohm: arm 212.6 ohm with the switch} -40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 500 0 0 {name=Cca model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 470 2 0 {name=p19 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 450 530 2 0 {name=p20 sig_type=std_logic lab=arm_a}
T {Cca 16 fF: offsets the phase advance from
the Ms off-capacitance} 410 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 500 0 0 {name=Mpa
l=0.13u
w=20u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 2 0 {name=p21 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} 880 500 0 0 {name=p22 sig_type=std_logic lab=gate_shunt_a}
C {devices/lab_pin.sym} 920 530 2 0 {name=p23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 500 2 0 {name=p24 sig_type=std_logic lab=VSS}
T {Mpa 20u: Ron 29.8 ohm (14% of the arm), Coff
10 fF} 860 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 500 0 0 {name=Rgpa
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1350 470 2 0 {name=p25 sig_type=std_logic lab=gate_shunt_a}
C {devices/lab_pin.sym} 1350 530 2 0 {name=p26 sig_type=std_logic lab=drive_shunt}
T {Rgpa 20k: Rg*Cg 0.7 ns on the 36 fF gate,
gate tracking 0.91 off} 1310 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=Rpb
w=2.035u
l=1.165u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 870 2 0 {name=p27 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 0 930 2 0 {name=p28 sig_type=std_logic lab=arm_b}
T {Rpb 182.8 ohm: arm 212.6 ohm with the switch} -40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 900 0 0 {name=Ccb model=cap_cmim w=3.2u l=3.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 870 2 0 {name=p29 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 450 930 2 0 {name=p30 sig_type=std_logic lab=arm_b}
T {Ccb 16 fF: offsets the phase advance from
the Ms off-capacitance} 410 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 900 0 0 {name=Mpb
l=0.13u
w=20u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 870 2 0 {name=p31 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 880 900 0 0 {name=p32 sig_type=std_logic lab=gate_shunt_b}
C {devices/lab_pin.sym} 920 930 2 0 {name=p33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 900 2 0 {name=p34 sig_type=std_logic lab=VSS}
T {Mpb 20u: Ron 29.8 ohm (14% of the arm), Coff
10 fF} 860 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 900 0 0 {name=Rgpb
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1350 870 2 0 {name=p35 sig_type=std_logic lab=gate_shunt_b}
C {devices/lab_pin.sym} 1350 930 2 0 {name=p36 sig_type=std_logic lab=drive_shunt}
T {Rgpb 20k: Rg*Cg 0.7 ns on the 36 fF gate,
gate tracking 0.91 off} 1310 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mn1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 2 0 {name=p37 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} -20 1300 0 0 {name=p38 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 1330 2 0 {name=p39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1300 2 0 {name=p40 sig_type=std_logic lab=VSS}
T {Mn1 2u: drives Ms through Rgs} -40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1300 0 0 {name=Mp1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 1330 2 0 {name=p41 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} 430 1300 0 0 {name=p42 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 470 1270 2 0 {name=p43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 1300 2 0 {name=p44 sig_type=std_logic lab=VDD}
T {Mp1 4u: twice Mn1 for equal edges} 410 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=Mn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1270 2 0 {name=p45 sig_type=std_logic lab=drive_shunt}
C {devices/lab_pin.sym} 880 1300 0 0 {name=p46 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} 920 1330 2 0 {name=p47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1300 2 0 {name=p48 sig_type=std_logic lab=VSS}
T {Mn2 1u: drives both shunt gates} 860 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1300 0 0 {name=Mp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 1330 2 0 {name=p49 sig_type=std_logic lab=drive_shunt}
C {devices/lab_pin.sym} 1330 1300 0 0 {name=p50 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} 1370 1270 2 0 {name=p51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 1300 2 0 {name=p52 sig_type=std_logic lab=VDD}
T {Mp2 2u: twice Mn2} 1310 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1700 0 0 {name=Cw_RFA m=1 value=2.6f}
C {devices/lab_pin.sym} 0 1670 0 1 {name=lw1 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 0 1730 0 1 {name=lw2 sig_type=std_logic lab=VSS}
T {Cw_RFA: TopMetal2 8 um x 15 um and Metal5 2 um x 15 um over Metal1, 2.6 fF} 90 1680 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 1700 0 0 {name=Cw_RFB m=1 value=2.6f}
C {devices/lab_pin.sym} 600 1670 0 1 {name=lw3 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 600 1730 0 1 {name=lw4 sig_type=std_logic lab=VSS}
T {Cw_RFB: TopMetal2 8 um x 15 um and Metal5 2 um x 15 um over Metal1, 2.6 fF} 690 1680 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 1700 0 0 {name=Cw_series_1 m=1 value=1.5f}
C {devices/lab_pin.sym} 1200 1670 0 1 {name=lw5 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 1200 1730 0 1 {name=lw6 sig_type=std_logic lab=VSS}
T {Cw_series_1: Metal5 3 um x 14 um over Metal1, 1.5 fF} 1290 1680 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 1700 0 0 {name=Cw_series_x m=1 value=2.2f}
C {devices/lab_pin.sym} 1800 1670 0 1 {name=lw7 sig_type=std_logic lab=series_x}
C {devices/lab_pin.sym} 1800 1730 0 1 {name=lw8 sig_type=std_logic lab=VSS}
T {Cw_series_x: Metal5 3 um x 20 um over Metal1, 2.2 fF} 1890 1680 0 0 0.25 0.25 {}
C {devices/capa.sym} 2400 1700 0 0 {name=Cw_arm_a m=1 value=1.1f}
C {devices/lab_pin.sym} 2400 1670 0 1 {name=lw9 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} 2400 1730 0 1 {name=lw10 sig_type=std_logic lab=VSS}
T {Cw_arm_a: Metal5 2 um x 12 um over Metal1, 1.1 fF} 2490 1680 0 0 0.25 0.25 {}
C {devices/capa.sym} 3000 1700 0 0 {name=Cw_arm_b m=1 value=1.1f}
C {devices/lab_pin.sym} 3000 1670 0 1 {name=lw11 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 3000 1730 0 1 {name=lw12 sig_type=std_logic lab=VSS}
T {Cw_arm_b: Metal5 2 um x 12 um over Metal1, 1.1 fF} 3090 1680 0 0 0.25 0.25 {}
T {Estimated wire loads, until the cell is drawn} 0 1560 0 0 0.3 0.3 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 dB switched Pi with trim} 0 -160 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -80 0 0 {name=p900 lab=RFA}
C {devices/iopin.sym} 100 -80 0 0 {name=p901 lab=RFB}
C {devices/ipin.sym} 200 -80 0 0 {name=p902 lab=A}
C {devices/ipin.sym} 300 -80 0 0 {name=p903 lab=T2}
C {devices/ipin.sym} 400 -80 0 0 {name=p904 lab=T1}
C {devices/ipin.sym} 500 -80 0 0 {name=p905 lab=T0}
C {devices/iopin.sym} 600 -80 0 0 {name=p906 lab=VDD}
C {devices/iopin.sym} 700 -80 0 0 {name=p907 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 100 0 0 {name=Ms
l=0.13u
w=110u
ng=12
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 2 0 {name=p1 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} -20 100 0 0 {name=p2 sig_type=std_logic lab=gate_series}
C {devices/lab_pin.sym} 20 130 2 0 {name=p3 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 20 100 2 0 {name=p4 sig_type=std_logic lab=VSS}
T {Ms 110u: Ron 5.4 ohm, Coff 21 fF, junctions
60 fF} -40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 450 100 0 0 {name=Rgs
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 450 70 2 0 {name=p5 sig_type=std_logic lab=gate_series}
C {devices/lab_pin.sym} 450 130 2 0 {name=p6 sig_type=std_logic lab=drive_series}
T {Rgs 10k: Rg*Cg 1.8 ns on the 179 fF gate,
gate tracking 0.91 off} 410 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=Rs1
w=4.815u
l=0.54u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 70 2 0 {name=p7 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 900 130 2 0 {name=p8 sig_type=std_logic lab=series_1}
T {Rs1 rppd 43.7 ohm: rest of the series arm} 860 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1350 100 0 0 {name=Rs2
w=6u
l=1.2u
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1350 70 2 0 {name=p9 sig_type=std_logic lab=series_x}
C {devices/lab_pin.sym} 1350 130 2 0 {name=p10 sig_type=std_logic lab=RFB}
T {Rs2 rsil 2.9 ohm: its +3100 ppm/K sets the
temperature slope to zero} 1310 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1800 100 0 0 {name=Mx
l=0.13u
w=38.5u
ng=5
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 70 2 0 {name=p11 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=p12 sig_type=std_logic lab=gate_comp}
C {devices/lab_pin.sym} 1820 130 2 0 {name=p13 sig_type=std_logic lab=series_x}
C {devices/lab_pin.sym} 1820 100 2 0 {name=p14 sig_type=std_logic lab=VSS}
T {Mx 38.5u: Ron 15.7 ohm, on in attenuation
only. Its rise at low supply adds series
resistance, which offsets the lighter shunt
arms and the higher Ms loss of the reference
state. Junctions 23 fF} 1760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2250 100 0 0 {name=Rgx
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2250 70 2 0 {name=p15 sig_type=std_logic lab=gate_comp}
C {devices/lab_pin.sym} 2250 130 2 0 {name=p16 sig_type=std_logic lab=drive_shunt}
T {Rgx 20k: Rg*Cg 1.3 ns on the 64 fF gate,
gate tracking 0.90 off} 2210 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=Rpa
w=4.005u
l=1.475u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 470 2 0 {name=p17 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 0 530 2 0 {name=p18 sig_type=std_logic lab=arm_a}
T {Rpa 113.0 ohm: arm 119.4 ohm with the switch
and code 100} -40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 500 0 0 {name=Cca model=cap_cmim w=6.95u l=6.95u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 470 2 0 {name=p19 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 450 530 2 0 {name=p20 sig_type=std_logic lab=arm_a}
T {Cca 78 fF: offsets the phase advance from
the Ms off-capacitance and finger metal} 410 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 500 0 0 {name=Mpa
l=0.13u
w=36u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 470 2 0 {name=p21 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} 880 500 0 0 {name=p22 sig_type=std_logic lab=gate_shunt_a}
C {devices/lab_pin.sym} 920 530 2 0 {name=p23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 500 2 0 {name=p24 sig_type=std_logic lab=VSS}
T {Mpa 36u: Ron 16.7 ohm (14% of the arm), Coff
17 fF} 860 560 0 0 0.2 0.2 {}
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
T {Rgpa 20k: Rg*Cg 1.2 ns on the 61 fF gate,
gate tracking 0.90 off} 1310 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=Rt0a_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 870 2 0 {name=p27 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 0 930 2 0 {name=p28 sig_type=std_logic lab=seg0_a}
T {Rt0a_1 unit 3800 ohm: about 0.04 dB a step} -40 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 450 900 0 0 {name=Mt0a
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 870 2 0 {name=p29 sig_type=std_logic lab=seg0_a}
C {devices/lab_pin.sym} 430 900 0 0 {name=p30 sig_type=std_logic lab=gate_trim0_a}
C {devices/lab_pin.sym} 470 930 2 0 {name=p31 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} 470 900 2 0 {name=p32 sig_type=std_logic lab=VSS}
T {Mt0a 1 x 1u: Ron 703 ohm, 16% of its segment} 410 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 900 0 0 {name=Rgt0a
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 870 2 0 {name=p33 sig_type=std_logic lab=gate_trim0_a}
C {devices/lab_pin.sym} 900 930 2 0 {name=p34 sig_type=std_logic lab=drive_trim0}
T {Rgt0a 20k: scaled with the switch, gate
tracking 0.79 on, 0.64 off} 860 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 900 0 0 {name=Rt1a_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1350 870 2 0 {name=p35 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 1350 930 2 0 {name=p36 sig_type=std_logic lab=seg1_a}
T {Rt1a_1 unit 3800 ohm: about 0.04 dB a step} 1310 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=Rt1a_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 870 2 0 {name=p37 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 1800 930 2 0 {name=p38 sig_type=std_logic lab=seg1_a}
T {Rt1a_2 unit 3800 ohm: about 0.04 dB a step} 1760 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2250 900 0 0 {name=Mt1a
l=0.13u
w=1u
ng=1
m=2
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 870 2 0 {name=p39 sig_type=std_logic lab=seg1_a}
C {devices/lab_pin.sym} 2230 900 0 0 {name=p40 sig_type=std_logic lab=gate_trim1_a}
C {devices/lab_pin.sym} 2270 930 2 0 {name=p41 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} 2270 900 2 0 {name=p42 sig_type=std_logic lab=VSS}
T {Mt1a 2 x 1u: Ron 352 ohm, 16% of its segment} 2210 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 900 0 0 {name=Rgt1a
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2700 870 2 0 {name=p43 sig_type=std_logic lab=gate_trim1_a}
C {devices/lab_pin.sym} 2700 930 2 0 {name=p44 sig_type=std_logic lab=drive_trim1}
T {Rgt1a 10k: scaled with the switch, gate
tracking 0.79 on, 0.64 off} 2660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3150 900 0 0 {name=Rt2a_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3150 870 2 0 {name=p45 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 3150 930 2 0 {name=p46 sig_type=std_logic lab=seg2_a}
T {Rt2a_1 unit 3800 ohm: about 0.04 dB a step} 3110 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 900 0 0 {name=Rt2a_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3600 870 2 0 {name=p47 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 3600 930 2 0 {name=p48 sig_type=std_logic lab=seg2_a}
T {Rt2a_2 unit 3800 ohm: about 0.04 dB a step} 3560 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4050 900 0 0 {name=Rt2a_3
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 4050 870 2 0 {name=p49 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 4050 930 2 0 {name=p50 sig_type=std_logic lab=seg2_a}
T {Rt2a_3 unit 3800 ohm: about 0.04 dB a step} 4010 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 900 0 0 {name=Rt2a_4
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 4500 870 2 0 {name=p51 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 4500 930 2 0 {name=p52 sig_type=std_logic lab=seg2_a}
T {Rt2a_4 unit 3800 ohm: about 0.04 dB a step} 4460 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4950 900 0 0 {name=Mt2a
l=0.13u
w=1u
ng=1
m=4
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4970 870 2 0 {name=p53 sig_type=std_logic lab=seg2_a}
C {devices/lab_pin.sym} 4930 900 0 0 {name=p54 sig_type=std_logic lab=gate_trim2_a}
C {devices/lab_pin.sym} 4970 930 2 0 {name=p55 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} 4970 900 2 0 {name=p56 sig_type=std_logic lab=VSS}
T {Mt2a 4 x 1u: Ron 176 ohm, 16% of its segment} 4910 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5400 900 0 0 {name=Rgt2a
w=0.5u
l=1.585u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 5400 870 2 0 {name=p57 sig_type=std_logic lab=gate_trim2_a}
C {devices/lab_pin.sym} 5400 930 2 0 {name=p58 sig_type=std_logic lab=drive_trim2}
T {Rgt2a 5k: scaled with the switch, gate
tracking 0.79 on, 0.64 off} 5360 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=Rpb
w=4.005u
l=1.475u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1270 2 0 {name=p59 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 0 1330 2 0 {name=p60 sig_type=std_logic lab=arm_b}
T {Rpb 113.0 ohm: arm 119.4 ohm with the switch
and code 100} -40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 1300 0 0 {name=Ccb model=cap_cmim w=6.95u l=6.95u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 1270 2 0 {name=p61 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 450 1330 2 0 {name=p62 sig_type=std_logic lab=arm_b}
T {Ccb 78 fF: offsets the phase advance from
the Ms off-capacitance and finger metal} 410 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 1300 0 0 {name=Mpb
l=0.13u
w=36u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1270 2 0 {name=p63 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 880 1300 0 0 {name=p64 sig_type=std_logic lab=gate_shunt_b}
C {devices/lab_pin.sym} 920 1330 2 0 {name=p65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1300 2 0 {name=p66 sig_type=std_logic lab=VSS}
T {Mpb 36u: Ron 16.7 ohm (14% of the arm), Coff
17 fF} 860 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 1300 0 0 {name=Rgpb
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1350 1270 2 0 {name=p67 sig_type=std_logic lab=gate_shunt_b}
C {devices/lab_pin.sym} 1350 1330 2 0 {name=p68 sig_type=std_logic lab=drive_shunt}
T {Rgpb 20k: Rg*Cg 1.2 ns on the 61 fF gate,
gate tracking 0.90 off} 1310 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=Rt0b_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 1670 2 0 {name=p69 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 0 1730 2 0 {name=p70 sig_type=std_logic lab=seg0_b}
T {Rt0b_1 unit 3800 ohm: about 0.04 dB a step} -40 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 450 1700 0 0 {name=Mt0b
l=0.13u
w=1u
ng=1
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 1670 2 0 {name=p71 sig_type=std_logic lab=seg0_b}
C {devices/lab_pin.sym} 430 1700 0 0 {name=p72 sig_type=std_logic lab=gate_trim0_b}
C {devices/lab_pin.sym} 470 1730 2 0 {name=p73 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 470 1700 2 0 {name=p74 sig_type=std_logic lab=VSS}
T {Mt0b 1 x 1u: Ron 703 ohm, 16% of its segment} 410 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 1700 0 0 {name=Rgt0b
w=0.5u
l=6.655u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 1670 2 0 {name=p75 sig_type=std_logic lab=gate_trim0_b}
C {devices/lab_pin.sym} 900 1730 2 0 {name=p76 sig_type=std_logic lab=drive_trim0}
T {Rgt0b 20k: scaled with the switch, gate
tracking 0.79 on, 0.64 off} 860 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 1700 0 0 {name=Rt1b_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1350 1670 2 0 {name=p77 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 1350 1730 2 0 {name=p78 sig_type=std_logic lab=seg1_b}
T {Rt1b_1 unit 3800 ohm: about 0.04 dB a step} 1310 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1700 0 0 {name=Rt1b_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1800 1670 2 0 {name=p79 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 1800 1730 2 0 {name=p80 sig_type=std_logic lab=seg1_b}
T {Rt1b_2 unit 3800 ohm: about 0.04 dB a step} 1760 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2250 1700 0 0 {name=Mt1b
l=0.13u
w=1u
ng=1
m=2
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 1670 2 0 {name=p81 sig_type=std_logic lab=seg1_b}
C {devices/lab_pin.sym} 2230 1700 0 0 {name=p82 sig_type=std_logic lab=gate_trim1_b}
C {devices/lab_pin.sym} 2270 1730 2 0 {name=p83 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 2270 1700 2 0 {name=p84 sig_type=std_logic lab=VSS}
T {Mt1b 2 x 1u: Ron 352 ohm, 16% of its segment} 2210 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 1700 0 0 {name=Rgt1b
w=0.5u
l=3.275u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2700 1670 2 0 {name=p85 sig_type=std_logic lab=gate_trim1_b}
C {devices/lab_pin.sym} 2700 1730 2 0 {name=p86 sig_type=std_logic lab=drive_trim1}
T {Rgt1b 10k: scaled with the switch, gate
tracking 0.79 on, 0.64 off} 2660 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3150 1700 0 0 {name=Rt2b_1
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3150 1670 2 0 {name=p87 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 3150 1730 2 0 {name=p88 sig_type=std_logic lab=seg2_b}
T {Rt2b_1 unit 3800 ohm: about 0.04 dB a step} 3110 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 1700 0 0 {name=Rt2b_2
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3600 1670 2 0 {name=p89 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 3600 1730 2 0 {name=p90 sig_type=std_logic lab=seg2_b}
T {Rt2b_2 unit 3800 ohm: about 0.04 dB a step} 3560 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4050 1700 0 0 {name=Rt2b_3
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 4050 1670 2 0 {name=p91 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 4050 1730 2 0 {name=p92 sig_type=std_logic lab=seg2_b}
T {Rt2b_3 unit 3800 ohm: about 0.04 dB a step} 4010 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4500 1700 0 0 {name=Rt2b_4
w=0.5u
l=7.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 4500 1670 2 0 {name=p93 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 4500 1730 2 0 {name=p94 sig_type=std_logic lab=seg2_b}
T {Rt2b_4 unit 3800 ohm: about 0.04 dB a step} 4460 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 4950 1700 0 0 {name=Mt2b
l=0.13u
w=1u
ng=1
m=4
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4970 1670 2 0 {name=p95 sig_type=std_logic lab=seg2_b}
C {devices/lab_pin.sym} 4930 1700 0 0 {name=p96 sig_type=std_logic lab=gate_trim2_b}
C {devices/lab_pin.sym} 4970 1730 2 0 {name=p97 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 4970 1700 2 0 {name=p98 sig_type=std_logic lab=VSS}
T {Mt2b 4 x 1u: Ron 176 ohm, 16% of its segment} 4910 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5400 1700 0 0 {name=Rgt2b
w=0.5u
l=1.585u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 5400 1670 2 0 {name=p99 sig_type=std_logic lab=gate_trim2_b}
C {devices/lab_pin.sym} 5400 1730 2 0 {name=p100 sig_type=std_logic lab=drive_trim2}
T {Rgt2b 5k: scaled with the switch, gate
tracking 0.79 on, 0.64 off} 5360 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=Mn1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2070 2 0 {name=p101 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} -20 2100 0 0 {name=p102 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 2130 2 0 {name=p103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2100 2 0 {name=p104 sig_type=std_logic lab=VSS}
T {Mn1 2u: drives Ms through Rgs} -40 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2100 0 0 {name=Mp1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 2130 2 0 {name=p105 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} 430 2100 0 0 {name=p106 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 470 2070 2 0 {name=p107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 2100 2 0 {name=p108 sig_type=std_logic lab=VDD}
T {Mp1 4u: twice Mn1 for equal edges} 410 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=Mn2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2070 2 0 {name=p109 sig_type=std_logic lab=drive_shunt}
C {devices/lab_pin.sym} 880 2100 0 0 {name=p110 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} 920 2130 2 0 {name=p111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2100 2 0 {name=p112 sig_type=std_logic lab=VSS}
T {Mn2 1u: drives both shunt gates} 860 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2100 0 0 {name=Mp2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 2130 2 0 {name=p113 sig_type=std_logic lab=drive_shunt}
C {devices/lab_pin.sym} 1330 2100 0 0 {name=p114 sig_type=std_logic lab=drive_series}
C {devices/lab_pin.sym} 1370 2070 2 0 {name=p115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 2100 2 0 {name=p116 sig_type=std_logic lab=VDD}
T {Mp2 2u: twice Mn2} 1310 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=Mnt2_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2470 2 0 {name=p117 sig_type=std_logic lab=trim2_inv}
C {devices/lab_pin.sym} -20 2500 0 0 {name=p118 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 20 2530 2 0 {name=p119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 2500 2 0 {name=p120 sig_type=std_logic lab=VSS}
T {Mnt2_1 0.5u: static trim bit, minimum
practical size} -40 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2500 0 0 {name=Mpt2_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 2530 2 0 {name=p121 sig_type=std_logic lab=trim2_inv}
C {devices/lab_pin.sym} 430 2500 0 0 {name=p122 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 470 2470 2 0 {name=p123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 2500 2 0 {name=p124 sig_type=std_logic lab=VDD}
T {Mpt2_1 1u: twice the nMOS} 410 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=Mnt2_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 2470 2 0 {name=p125 sig_type=std_logic lab=drive_trim2}
C {devices/lab_pin.sym} 880 2500 0 0 {name=p126 sig_type=std_logic lab=trim2_inv}
C {devices/lab_pin.sym} 920 2530 2 0 {name=p127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2500 2 0 {name=p128 sig_type=std_logic lab=VSS}
T {Mnt2_2 0.5u: drives two trim gates} 860 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2500 0 0 {name=Mpt2_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 2530 2 0 {name=p129 sig_type=std_logic lab=drive_trim2}
C {devices/lab_pin.sym} 1330 2500 0 0 {name=p130 sig_type=std_logic lab=trim2_inv}
C {devices/lab_pin.sym} 1370 2470 2 0 {name=p131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 2500 2 0 {name=p132 sig_type=std_logic lab=VDD}
T {Mpt2_2 1u: twice the nMOS} 1310 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2500 0 0 {name=Mnt1_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 2470 2 0 {name=p133 sig_type=std_logic lab=trim1_inv}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=p134 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 1820 2530 2 0 {name=p135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 2500 2 0 {name=p136 sig_type=std_logic lab=VSS}
T {Mnt1_1 0.5u: static trim bit, minimum
practical size} 1760 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2500 0 0 {name=Mpt1_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2270 2530 2 0 {name=p137 sig_type=std_logic lab=trim1_inv}
C {devices/lab_pin.sym} 2230 2500 0 0 {name=p138 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 2270 2470 2 0 {name=p139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2270 2500 2 0 {name=p140 sig_type=std_logic lab=VDD}
T {Mpt1_1 1u: twice the nMOS} 2210 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2500 0 0 {name=Mnt1_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 2470 2 0 {name=p141 sig_type=std_logic lab=drive_trim1}
C {devices/lab_pin.sym} 2680 2500 0 0 {name=p142 sig_type=std_logic lab=trim1_inv}
C {devices/lab_pin.sym} 2720 2530 2 0 {name=p143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 2500 2 0 {name=p144 sig_type=std_logic lab=VSS}
T {Mnt1_2 0.5u: drives two trim gates} 2660 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 2500 0 0 {name=Mpt1_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3170 2530 2 0 {name=p145 sig_type=std_logic lab=drive_trim1}
C {devices/lab_pin.sym} 3130 2500 0 0 {name=p146 sig_type=std_logic lab=trim1_inv}
C {devices/lab_pin.sym} 3170 2470 2 0 {name=p147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3170 2500 2 0 {name=p148 sig_type=std_logic lab=VDD}
T {Mpt1_2 1u: twice the nMOS} 3110 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2500 0 0 {name=Mnt0_1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 2470 2 0 {name=p149 sig_type=std_logic lab=trim0_inv}
C {devices/lab_pin.sym} 3580 2500 0 0 {name=p150 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 3620 2530 2 0 {name=p151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 2500 2 0 {name=p152 sig_type=std_logic lab=VSS}
T {Mnt0_1 0.5u: static trim bit, minimum
practical size} 3560 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 2500 0 0 {name=Mpt0_1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4070 2530 2 0 {name=p153 sig_type=std_logic lab=trim0_inv}
C {devices/lab_pin.sym} 4030 2500 0 0 {name=p154 sig_type=std_logic lab=T0}
C {devices/lab_pin.sym} 4070 2470 2 0 {name=p155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4070 2500 2 0 {name=p156 sig_type=std_logic lab=VDD}
T {Mpt0_1 1u: twice the nMOS} 4010 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 2500 0 0 {name=Mnt0_2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 2470 2 0 {name=p157 sig_type=std_logic lab=drive_trim0}
C {devices/lab_pin.sym} 4480 2500 0 0 {name=p158 sig_type=std_logic lab=trim0_inv}
C {devices/lab_pin.sym} 4520 2530 2 0 {name=p159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4520 2500 2 0 {name=p160 sig_type=std_logic lab=VSS}
T {Mnt0_2 0.5u: drives two trim gates} 4460 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 2500 0 0 {name=Mpt0_2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4970 2530 2 0 {name=p161 sig_type=std_logic lab=drive_trim0}
C {devices/lab_pin.sym} 4930 2500 0 0 {name=p162 sig_type=std_logic lab=trim0_inv}
C {devices/lab_pin.sym} 4970 2470 2 0 {name=p163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4970 2500 2 0 {name=p164 sig_type=std_logic lab=VDD}
T {Mpt0_2 1u: twice the nMOS} 4910 2560 0 0 0.2 0.2 {}
T {Wire loads of the drawn cell (lumped from its extraction), left out of its LVS view} 0 2840 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 3000 0 0 {name=Cw_RFA
m=1
value=13.9f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2970 2 0 {name=p200 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 0 3030 2 0 {name=p201 sig_type=std_logic lab=VSS}
T {TopMetal2 stub 16 um x 5 um over the Metal1 plane,
RF stack, Metal5 arm bus 36 um, 13.9 fF} -40 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 3000 0 0 {name=Cw_RFB
m=1
value=13.5f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 450 2970 2 0 {name=p202 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 450 3030 2 0 {name=p203 sig_type=std_logic lab=VSS}
T {TopMetal2 stub 16 um x 5 um over the Metal1 plane,
RF stack, Metal5 arm bus 36 um, 13.5 fF} 410 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3000 0 0 {name=Cw_RFA_RFB
m=1
value=18.3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2970 2 0 {name=p204 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 900 3030 2 0 {name=p205 sig_type=std_logic lab=RFB}
T {Ms finger metal, Metal1 strips
12 gaps of 9 um, 18.3 fF} 860 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 3000 0 0 {name=Cw_arm_a
m=1
value=12.7f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1350 2970 2 0 {name=p206 sig_type=std_logic lab=arm_a}
C {devices/lab_pin.sym} 1350 3030 2 0 {name=p207 sig_type=std_logic lab=VSS}
T {Mp finger metal, Metal3 arm bus 35 um, 12.7 fF} 1310 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 3000 0 0 {name=Cw_arm_b
m=1
value=12.7f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2970 2 0 {name=p208 sig_type=std_logic lab=arm_b}
C {devices/lab_pin.sym} 1800 3030 2 0 {name=p209 sig_type=std_logic lab=VSS}
T {Mp finger metal, Metal3 arm bus 35 um, 12.7 fF} 1760 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 2250 3000 0 0 {name=Cw_series_1
m=1
value=1.7f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2250 2970 2 0 {name=p210 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 2250 3030 2 0 {name=p211 sig_type=std_logic lab=VSS}
T {Metal3 4 um from Rs1 to Mx, 1.7 fF} 2210 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 3000 0 0 {name=Cw_series_x
m=1
value=1.6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 2970 2 0 {name=p212 sig_type=std_logic lab=series_x}
C {devices/lab_pin.sym} 2700 3030 2 0 {name=p213 sig_type=std_logic lab=VSS}
T {Metal3 4 um from Mx to Rs2, 1.6 fF} 2660 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 3150 3000 0 0 {name=Cw_series_1_x
m=1
value=6.3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3150 2970 2 0 {name=p214 sig_type=std_logic lab=series_1}
C {devices/lab_pin.sym} 3150 3030 2 0 {name=p215 sig_type=std_logic lab=series_x}
T {Mx finger metal, Metal1 strips
5 gaps of 7.7 um, 6.3 fF} 3110 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 3000 0 0 {name=Cw_seg0_a
m=1
value=1.3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 3600 2970 2 0 {name=p216 sig_type=std_logic lab=seg0_a}
C {devices/lab_pin.sym} 3600 3030 2 0 {name=p217 sig_type=std_logic lab=VSS}
T {Metal3 3 um, one unit switch, 1.3 fF} 3560 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 4050 3000 0 0 {name=Cw_seg1_a
m=1
value=3.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4050 2970 2 0 {name=p218 sig_type=std_logic lab=seg1_a}
C {devices/lab_pin.sym} 4050 3030 2 0 {name=p219 sig_type=std_logic lab=VSS}
T {Metal4 join 11 um over two units, 3.4 fF} 4010 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 4500 3000 0 0 {name=Cw_seg2_a
m=1
value=6.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4500 2970 2 0 {name=p220 sig_type=std_logic lab=seg2_a}
C {devices/lab_pin.sym} 4500 3030 2 0 {name=p221 sig_type=std_logic lab=VSS}
T {Metal4 join 16 um over four units, 6.4 fF} 4460 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 4950 3000 0 0 {name=Cw_seg0_b
m=1
value=1.3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 4950 2970 2 0 {name=p222 sig_type=std_logic lab=seg0_b}
C {devices/lab_pin.sym} 4950 3030 2 0 {name=p223 sig_type=std_logic lab=VSS}
T {Metal3 3 um, one unit switch, 1.3 fF} 4910 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 5400 3000 0 0 {name=Cw_seg1_b
m=1
value=3.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5400 2970 2 0 {name=p224 sig_type=std_logic lab=seg1_b}
C {devices/lab_pin.sym} 5400 3030 2 0 {name=p225 sig_type=std_logic lab=VSS}
T {Metal4 join 11 um over two units, 3.4 fF} 5360 3060 0 0 0.2 0.2 {}
C {devices/capa.sym} 5850 3000 0 0 {name=Cw_seg2_b
m=1
value=6.4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 5850 2970 2 0 {name=p226 sig_type=std_logic lab=seg2_b}
C {devices/lab_pin.sym} 5850 3030 2 0 {name=p227 sig_type=std_logic lab=VSS}
T {Metal4 join 16 um over four units, 6.4 fF} 5810 3060 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=RFA}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=RFB}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=A}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=VSS}
T {1 dB bridged-T} -220 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Ms l=0.13u w=110u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l6 sig_type=std_logic lab=RFA}
C {lab_pin.sym} -20 -300 0 0 {name=l7 sig_type=std_logic lab=gate_series}
C {lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=RFB}
C {lab_pin.sym} 20 -300 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {Ms: Ron 5.6 ohm, 29 fF junction a side, 20 fF off; reference loss with the bridge in parallel} 90 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=Rgs w=0.5u l=3.27u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 1 {name=l10 sig_type=std_logic lab=gate_series}
C {lab_pin.sym} 600 -270 0 1 {name=l11 sig_type=std_logic lab=drive_series}
T {Rgs: Rg*Cg 1.8 ns with the 177 fF gate} 690 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 -100 0 0 {name=Rb1 w=8u l=1.23u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l12 sig_type=std_logic lab=RFA}
C {lab_pin.sym} 0 -70 0 1 {name=l13 sig_type=std_logic lab=bridge}
T {Rb1 rsil 2.20 ohm: its drift cancels the switch drift} 90 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=Rb2 w=35u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l14 sig_type=std_logic lab=bridge}
C {lab_pin.sym} 600 -70 0 1 {name=l15 sig_type=std_logic lab=RFB}
T {Rb2 rppd 5.72 ohm: rest of the bridge} 690 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Ra1 w=5u l=0.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l16 sig_type=std_logic lab=RFA}
C {lab_pin.sym} 0 130 0 1 {name=l17 sig_type=std_logic lab=mid}
T {Ra1, Ra2: 50 ohm arms} 90 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=Ra2 w=5u l=0.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 130 0 1 {name=l19 sig_type=std_logic lab=RFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mp l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l20 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 300 0 0 {name=l21 sig_type=std_logic lab=gate_shunt}
C {lab_pin.sym} 20 330 0 1 {name=l22 sig_type=std_logic lab=shunt}
C {lab_pin.sym} 20 300 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {Mp: Ron 42 ohm, 13% of the shunt arm, 3 fF off; drain on mid, so its junction is there in both states} 90 280 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rsh w=1u l=0.79u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l24 sig_type=std_logic lab=shunt}
C {lab_pin.sym} 600 330 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {Rsh 274 ohm: shunt arm 316 ohm with Mp} 690 280 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=Rgp w=0.5u l=10.04u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l26 sig_type=std_logic lab=gate_shunt}
C {lab_pin.sym} 1200 330 0 1 {name=l27 sig_type=std_logic lab=drive_shunt}
T {Rgp: Rg*Cg 0.8 ns with the 25 fF gate} 1290 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=Mn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=drive_series}
C {lab_pin.sym} -20 550 0 0 {name=l29 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 580 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 550 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {series-gate driver, 1 k against Rgs} 90 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=Mp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l32 sig_type=std_logic lab=drive_series}
C {lab_pin.sym} -20 450 0 0 {name=l33 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 420 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 450 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l36 sig_type=std_logic lab=drive_shunt}
C {lab_pin.sym} 580 550 0 0 {name=l37 sig_type=std_logic lab=drive_series}
C {lab_pin.sym} 620 580 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 550 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {shunt-gate driver} 690 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=Mp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 480 0 1 {name=l40 sig_type=std_logic lab=drive_shunt}
C {lab_pin.sym} 580 450 0 0 {name=l41 sig_type=std_logic lab=drive_series}
C {lab_pin.sym} 620 420 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 450 0 1 {name=l43 sig_type=std_logic lab=VDD}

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
T {2 dB bridged-T} -220 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -300 0 0 {name=Ms l=0.13u w=75u ng=15 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l6 sig_type=std_logic lab=RFA}
C {lab_pin.sym} -20 -300 0 0 {name=l7 sig_type=std_logic lab=gate_series}
C {lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=RFB}
C {lab_pin.sym} 20 -300 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {Ms 75 um: Ron 8.3 ohm, 20 fF of junction a side, 14 fF off. Kept small for return loss at 9.1 GHz. Sets the reference resistance with the bridge across it} 90 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 600 -300 0 0 {name=Rgs w=0.5u l=3.275u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 1 {name=l10 sig_type=std_logic lab=gate_series}
C {lab_pin.sym} 600 -270 0 1 {name=l11 sig_type=std_logic lab=drive_series}
T {Rgs: Rg*Cg 1.2 ns with the 121 fF gate} 690 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 -100 0 0 {name=Rb1 w=26.075u l=0.535u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l12 sig_type=std_logic lab=RFA}
C {lab_pin.sym} 0 -70 0 1 {name=l13 sig_type=std_logic lab=bridge}
T {Rb1 rsil 0.49 ohm: its positive drift sets the temperature slope to zero} 90 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=Rb2 w=41.445u l=0.515u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l14 sig_type=std_logic lab=bridge}
C {lab_pin.sym} 600 -70 0 1 {name=l15 sig_type=std_logic lab=bridge_x}
T {Rb2 rppd 4.92 ohm: fixed part of the bridge} 690 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=Re w=5.87u l=0.53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -130 0 1 {name=l50 sig_type=std_logic lab=bridge_x}
C {lab_pin.sym} 1800 -70 0 1 {name=l51 sig_type=std_logic lab=RFB}
T {Re rppd 35.38 ohm: keeps the bridge across Ms in the reference state, with Mx across it in attenuation} 1890 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1200 -300 0 0 {name=Mx l=0.13u w=28.5u ng=6 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l52 sig_type=std_logic lab=bridge_x}
C {lab_pin.sym} 1180 -300 0 0 {name=l53 sig_type=std_logic lab=gate_comp}
C {lab_pin.sym} 1220 -270 0 1 {name=l54 sig_type=std_logic lab=RFB}
C {lab_pin.sym} 1220 -300 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {Mx 28.5u: Ron 21 ohm, on in attenuation only. Its rise at low supply adds bridge resistance, which offsets the higher Ms loss of the reference state and the weaker Mp} 1290 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1800 -300 0 0 {name=Rgx w=0.5u l=4.965u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l56 sig_type=std_logic lab=gate_comp}
C {lab_pin.sym} 1800 -270 0 1 {name=l57 sig_type=std_logic lab=drive_shunt}
T {Rgx: Rg*Cg 0.7 ns with the 47 fF gate} 1890 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Ra1 w=4.88u l=0.67u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l16 sig_type=std_logic lab=RFA}
C {lab_pin.sym} 0 130 0 1 {name=l17 sig_type=std_logic lab=mid}
T {Ra1: 50 ohm arm} 90 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=Ra2 w=4.88u l=0.67u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 130 0 1 {name=l19 sig_type=std_logic lab=RFB}
T {Ra2: 50 ohm arm} 690 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 300 0 0 {name=Mp l=0.13u w=32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l20 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 300 0 0 {name=l21 sig_type=std_logic lab=gate_shunt}
C {lab_pin.sym} 20 330 0 1 {name=l22 sig_type=std_logic lab=shunt}
C {lab_pin.sym} 20 300 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {Mp 32 um: Ron 20 ohm, 12% of the shunt arm to keep its drift small. Drain on mid, so its junction loads mid in both states} 90 280 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=Rsh w=2.07u l=0.865u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l24 sig_type=std_logic lab=shunt}
C {lab_pin.sym} 600 330 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {Rsh 142 ohm: shunt arm 162 ohm with Mp, matched to the bridge} 690 280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=Cx model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l26 sig_type=std_logic lab=shunt}
C {lab_pin.sym} 1200 130 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {Cx 14 fF: phase trim, loads mid through Mp in the attenuation state only} 1290 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=Rgp w=0.5u l=9.87u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l28 sig_type=std_logic lab=gate_shunt}
C {lab_pin.sym} 1200 330 0 1 {name=l29 sig_type=std_logic lab=drive_shunt}
T {Rgp: Rg*Cg 1.6 ns with the 53 fF gate} 1290 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l30 sig_type=std_logic lab=drive_series}
C {lab_pin.sym} -20 600 0 0 {name=l31 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 630 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {Mn1: series-gate driver, about 1 kohm against Rgs} 90 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=Mp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l34 sig_type=std_logic lab=drive_series}
C {lab_pin.sym} -20 480 0 0 {name=l35 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 450 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 480 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {Mp1: twice Mn1 for even edges} 90 460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l38 sig_type=std_logic lab=drive_shunt}
C {lab_pin.sym} 580 600 0 0 {name=l39 sig_type=std_logic lab=drive_series}
C {lab_pin.sym} 620 630 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {Mn2: shunt-gate driver, light load} 690 580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=Mp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 510 0 1 {name=l42 sig_type=std_logic lab=drive_shunt}
C {lab_pin.sym} 580 480 0 0 {name=l43 sig_type=std_logic lab=drive_series}
C {lab_pin.sym} 620 450 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 480 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {Mp2: twice Mn2} 690 460 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 800 0 0 {name=Cw_RFA m=1 value=3.6f}
C {devices/lab_pin.sym} 0 770 0 1 {name=lw1 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 0 830 0 1 {name=lw2 sig_type=std_logic lab=VSS}
T {Cw_RFA: TopMetal2 8 um x 15 um and Metal5 2 um x 26 um along Rb1 over Metal1, 3.6 fF} 90 780 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 800 0 0 {name=Cw_RFB m=1 value=2.1f}
C {devices/lab_pin.sym} 600 770 0 1 {name=lw3 sig_type=std_logic lab=RFB}
C {devices/lab_pin.sym} 600 830 0 1 {name=lw4 sig_type=std_logic lab=VSS}
T {Cw_RFB: TopMetal2 8 um x 15 um and Metal5 2 um x 10 um over Metal1, 2.1 fF} 690 780 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 800 0 0 {name=Cw_mid m=1 value=1.4f}
C {devices/lab_pin.sym} 1200 770 0 1 {name=lw5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1200 830 0 1 {name=lw6 sig_type=std_logic lab=VSS}
T {Cw_mid: Metal5 2 um x 15 um over Metal1, 1.4 fF} 1290 780 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 800 0 0 {name=Cw_shunt m=1 value=0.8f}
C {devices/lab_pin.sym} 1800 770 0 1 {name=lw7 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 1800 830 0 1 {name=lw8 sig_type=std_logic lab=VSS}
T {Cw_shunt: Metal5 2 um x 8 um over Metal1, 0.8 fF} 1890 780 0 0 0.25 0.25 {}
C {devices/capa.sym} 2400 800 0 0 {name=Cw_bridge m=1 value=5.2f}
C {devices/lab_pin.sym} 2400 770 0 1 {name=lw9 sig_type=std_logic lab=bridge}
C {devices/lab_pin.sym} 2400 830 0 1 {name=lw10 sig_type=std_logic lab=VSS}
T {Cw_bridge: Metal1 strap 1 um x 41 um between Rb1 and Rb2, over the substrate, 5.2 fF} 2490 780 0 0 0.25 0.25 {}
C {devices/capa.sym} 3000 800 0 0 {name=Cw_bridge_x m=1 value=1.9f}
C {devices/lab_pin.sym} 3000 770 0 1 {name=lw11 sig_type=std_logic lab=bridge_x}
C {devices/lab_pin.sym} 3000 830 0 1 {name=lw12 sig_type=std_logic lab=VSS}
T {Cw_bridge_x: Metal5 2 um x 20 um over Metal1, 1.9 fF} 3090 780 0 0 0.25 0.25 {}
T {Estimated wire loads, until the cell is drawn} -220 700 0 0 0.3 0.3 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ms 75 um: Ron 8.3 ohm, 20 fF of junction a side,
14 fF off. Kept small for return loss at 9.1
GHz. Sets the reference resistance with the
bridge across it} 760 -540 0 0 0.2 0.2 {}
T {Rb1 rsil 0.49 ohm: its
positive drift sets the
temperature slope to zero} 110 -310 0 0 0.2 0.2 {}
T {Rb2 rppd 4.88 ohm: fixed
part of the bridge} 360 -310 0 0 0.2 0.2 {}
T {Cw_bridge: Metal1 strap 1
um x 41 um between Rb1 and
Rb2, over the substrate,
5.2 fF} 250 -110 0 0 0.16 0.16 {}
T {Cw_bridge_x: Metal5 2 um x
20 um over Metal1, 1.9 fF} 520 -110 0 0 0.16 0.16 {}
T {Re rppd 35.11 ohm: keeps the bridge
across Ms in the reference state, with
Mx across it in attenuation} 740 -330 0 0 0.2 0.2 {}
T {Mx 28.5u: Ron 21 ohm, on in
attenuation only. Its rise at low
supply adds bridge resistance,
which offsets the higher Ms loss
of the reference state and the
weaker Mp} 950 -150 0 0 0.2 0.2 {}
T {Ra1: 50 ohm arm} 200 30 0 0 0.2 0.2 {}
T {Ra2: 50 ohm arm} 960 30 0 0 0.2 0.2 {}
T {Mp 32 um: Ron 20 ohm, 12% of the
shunt arm to keep its drift small.
Drain on mid, so its junction loads
mid in both states} 160 90 0 0 0.2 0.2 {}
T {Rsh 143 ohm: shunt arm
163 ohm with Mp, matched
to the bridge} 290 210 0 0 0.2 0.2 {}
T {Cx 21 fF: phase trim, loads mid through
Mp in the attenuation state only} 480 280 0 0 0.2 0.2 {}
T {Cw_shunt: Metal5 2
um x 8 um over
Metal1, 0.8 fF} 700 230 0 0 0.16 0.16 {}
T {Cw_mid 9.9 fF: Ra1 and Ra2 taps, 3.8
fF, and Mp drain comb
with its riser, 0.19
fF/um, 6.1 fF} 740 95 0 0 0.16 0.16 {}
T {Cw_RFA 12.7 fF: TopMetal2 strip, RF stack and Ms
comb as in the drawn 16 dB cell,
6.3 fF, the Ra1 tap, 3.3 fF, and a
Metal5 bus 26 um along Rb1 at
0.12 fF/um, 3.1 fF} -300 140 0 0 0.16 0.16 {}
T {Cw_RFB 12.9 fF: TopMetal2 strip, RF stack and Ms
comb as in the drawn 16 dB cell,
6.3 fF, the Ra2 tap and the Re
and Mx taps, 3.3 fF each} 1270 140 0 0 0.16 0.16 {}
T {Rgp: Rg*Cg 1.6 ns
with the 53 fF gate} 240 340 0 0 0.2 0.2 {}
T {Rgx: Rg*Cg 0.7 ns with
the 47 fF gate} 870 340 0 0 0.2 0.2 {}
T {Rgs: Rg*Cg 1.2 ns with
the 121 fF gate} 1170 340 0 0 0.2 0.2 {}
T {Mp1: twice Mn1 for
even edges} 100 820 0 0 0.2 0.2 {}
T {Mn1: series-gate
driver, about 1 kohm
against Rgs} 100 860 0 0 0.2 0.2 {}
T {Mp2: twice Mn2} 320 820 0 0 0.2 0.2 {}
T {Mn2: shunt-gate
driver, light load} 320 860 0 0 0.2 0.2 {}
T {2 dB bridged-T} -150 -660 0 0 0.5 0.5 {}
T {Cw_*: Estimated wire loads from the drawn Pi cells' extraction, until the cell is drawn} -150 -600 0 0 0.25 0.25 {}
T {Cw_RFA_RFB 12.4 fF: Ms finger metal, 15 Metal1
strips of 5 um under Metal3
combs, 0.165 fF/um of switch
as in the drawn Pi cells} 1020 -880 0 0 0.16 0.16 {}
T {Cw_bridge_x_RFB 4.7 fF: Mx finger metal,
0.165 fF/um} 1320 -880 0 0 0.16 0.16 {}
C {devices/iopin.sym} -150 0 2 0 {name=p1 lab=RFA}
C {devices/iopin.sym} 1400 0 0 0 {name=p2 lab=RFB}
C {devices/ipin.sym} 60 680 0 0 {name=p3 lab=A}
C {devices/iopin.sym} 40 580 2 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 780 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1150 -400 3 0 {name=Ms l=0.13u w=75u ng=15 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1150 420 0 0 {name=Rgs w=0.5u l=3.275u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 200 -220 3 0 {name=Rb1 w=26.27u l=0.535u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 420 -220 3 0 {name=Rb2 w=41.76u l=0.515u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 850 -220 3 0 {name=Re w=5.915u l=0.53u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 850 -120 3 0 {name=Mx l=0.13u w=28.5u ng=6 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 850 420 0 0 {name=Rgx w=0.5u l=4.965u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 250 0 3 0 {name=Ra1 w=4.88u l=0.67u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 0 3 0 {name=Ra2 w=4.88u l=0.67u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 480 80 0 0 {name=Mp l=0.13u w=32u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 500 190 0 0 {name=Rsh w=2.055u l=0.865u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 600 190 0 0 {name=Cx model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 400 420 0 0 {name=Rgp w=0.5u l=9.87u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 740 0 0 {name=Mn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 620 0 0 {name=Mp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 740 0 0 {name=Mn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 620 0 0 {name=Mp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/capa.sym} -60 90 0 0 {name=Cw_RFA m=1 value=12.7f}
C {devices/capa.sym} 1310 90 0 0 {name=Cw_RFB m=1 value=12.9f}
C {devices/capa.sym} 720 50 0 0 {name=Cw_mid m=1 value=9.9f}
C {devices/capa.sym} 680 190 0 0 {name=Cw_shunt m=1 value=0.8f}
C {devices/capa.sym} 310 -170 0 0 {name=Cw_bridge m=1 value=5.2f}
C {devices/capa.sym} 580 -170 0 0 {name=Cw_bridge_x m=1 value=1.9f}
N 0 -420 1120 -420 {lab=RFA}
N 1180 -420 1250 -420 {lab=RFB}
N 1150 -420 1150 -450 {lab=VSS}
N 0 -420 0 40 {lab=RFA}
N 1250 -420 1250 40 {lab=RFB}
N 0 -220 170 -220 {lab=RFA}
N 230 -220 390 -220 {lab=bridge}
N 310 -220 310 -200 {lab=bridge}
N 450 -220 820 -220 {lab=bridge_x}
N 580 -220 580 -200 {lab=bridge_x}
N 880 -220 1250 -220 {lab=RFB}
N 770 -220 770 -140 {lab=bridge_x}
N 770 -140 820 -140 {lab=bridge_x}
N 880 -140 930 -140 {lab=RFB}
N 930 -140 930 -220 {lab=RFB}
N 850 -140 850 -170 {lab=VSS}
N 0 0 220 0 {lab=RFA}
N 280 0 970 0 {lab=mid}
N 1030 0 1250 0 {lab=RFB}
N 500 0 500 50 {lab=mid}
N 500 80 530 80 {lab=VSS}
N 500 110 500 160 {lab=shunt}
N 500 220 500 250 {lab=VSS}
N 500 140 600 140 {lab=shunt}
N 600 140 600 160 {lab=shunt}
N 600 220 600 250 {lab=VSS}
N 600 250 500 250 {lab=VSS}
N 600 140 680 140 {lab=shunt}
N 680 140 680 160 {lab=shunt}
N 680 220 680 250 {lab=VSS}
N 680 250 600 250 {lab=VSS}
N 720 0 720 20 {lab=mid}
N 0 40 -60 40 {lab=RFA}
N -60 40 -60 60 {lab=RFA}
N 1250 40 1310 40 {lab=RFB}
N 1310 40 1310 60 {lab=RFB}
N -150 0 0 0 {lab=RFA}
N 1250 0 1400 0 {lab=RFB}
N 460 80 400 80 {lab=gate_shunt}
N 400 80 400 390 {lab=gate_shunt}
N 850 -100 850 390 {lab=gate_comp}
N 1150 -380 1150 390 {lab=gate_series}
N 130 620 130 740 {lab=A}
N 170 650 170 710 {lab=drive_series}
N 170 590 170 580 {lab=VDD}
N 170 620 190 620 {lab=VDD}
N 190 620 190 580 {lab=VDD}
N 170 770 170 780 {lab=VSS}
N 170 740 190 740 {lab=VSS}
N 190 740 190 780 {lab=VSS}
N 330 620 330 740 {lab=drive_series}
N 370 650 370 710 {lab=drive_shunt}
N 370 590 370 580 {lab=VDD}
N 370 620 390 620 {lab=VDD}
N 390 620 390 580 {lab=VDD}
N 370 770 370 780 {lab=VSS}
N 370 740 390 740 {lab=VSS}
N 390 740 390 780 {lab=VSS}
N 60 680 130 680 {lab=A}
N 170 680 330 680 {lab=drive_series}
N 250 680 250 520 {lab=drive_series}
N 250 520 1150 520 {lab=drive_series}
N 1150 520 1150 450 {lab=drive_series}
N 370 680 450 680 {lab=drive_shunt}
N 450 680 450 490 {lab=drive_shunt}
N 400 450 400 490 {lab=drive_shunt}
N 400 490 850 490 {lab=drive_shunt}
N 850 490 850 450 {lab=drive_shunt}
N 40 580 390 580 {lab=VDD}
N 40 780 390 780 {lab=VSS}
C {devices/lab_pin.sym} 1150 -450 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 310 -220 0 0 {name=l2 sig_type=std_logic lab=bridge}
C {devices/lab_pin.sym} 310 -140 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 580 -220 0 0 {name=l4 sig_type=std_logic lab=bridge_x}
C {devices/lab_pin.sym} 580 -140 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 850 -170 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 530 80 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 500 140 0 0 {name=l9 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 500 250 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 80 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 120 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1310 120 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 400 200 0 0 {name=l14 sig_type=std_logic lab=gate_shunt}
C {devices/lab_wire.sym} 850 200 0 0 {name=l15 sig_type=std_logic lab=gate_comp}
C {devices/lab_wire.sym} 1150 200 0 0 {name=l16 sig_type=std_logic lab=gate_series}
C {devices/lab_wire.sym} 600 520 0 0 {name=l17 sig_type=std_logic lab=drive_series}
C {devices/lab_wire.sym} 600 490 0 0 {name=l18 sig_type=std_logic lab=drive_shunt}
C {devices/capa.sym} 1000 -750 0 0 {name=Cw_RFA_RFB m=1 value=12.4f}
C {devices/lab_pin.sym} 1000 -780 0 0 {name=l19 sig_type=std_logic lab=RFA}
C {devices/lab_pin.sym} 1000 -720 0 0 {name=l20 sig_type=std_logic lab=RFB}
C {devices/capa.sym} 1300 -750 0 0 {name=Cw_bridge_x_RFB m=1 value=4.7f}
C {devices/lab_pin.sym} 1300 -780 0 0 {name=l21 sig_type=std_logic lab=bridge_x}
C {devices/lab_pin.sym} 1300 -720 0 0 {name=l22 sig_type=std_logic lab=RFB}

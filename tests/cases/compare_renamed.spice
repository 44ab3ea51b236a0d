** the same cell redrawn: devices in another order, the shunt node named
.subckt cell RFA RFB A VDD VSS
Cw_mid mid VSS 1.4f m=1
XMp2 drive_shunt drive_series VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMn2 drive_shunt drive_series VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp1 drive_series A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMn1 drive_series A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRgp gate_shunt drive_shunt VSS rhigh w=0.5u l=9.87u m=1 b=0
XRsh shunt VSS VSS rppd w=2.07u l=0.865u m=1 b=0
XMp mid gate_shunt shunt VSS sg13_lv_nmos w=32u l=0.13u ng=8 m=1 rfmode=1
XRa2 mid RFB VSS rppd w=4.88u l=0.67u m=1 b=0
XRa1 RFA mid VSS rppd w=4.88u l=0.67u m=1 b=0
XRgs gate_series drive_series VSS rhigh w=0.5u l=3.275u m=1 b=0
XMs RFA gate_series RFB VSS sg13_lv_nmos w=75u l=0.13u ng=15 m=1 rfmode=1
.ends

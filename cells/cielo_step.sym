v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -200 -100 200 -100 {}
L 4 -200 100 200 100 {}
L 4 -200 -100 -200 100 {}
L 4 200 -100 200 100 {}
L 4 -220 0 -200 0 {}
L 4 220 0 200 0 {}
L 4 -140 -120 -140 -100 {}
L 4 -100 -120 -100 -100 {}
L 4 -60 -120 -60 -100 {}
L 4 -20 -120 -20 -100 {}
L 4 220 60 200 60 {}
L 4 -140 120 -140 100 {}
L 4 -100 120 -100 100 {}
L 4 -60 120 -60 100 {}
L 4 -20 120 -20 100 {}
L 4 20 120 20 100 {}
L 4 60 120 60 100 {}
L 4 120 -120 120 -100 {}
L 4 160 -120 160 -100 {}
B 5 -222.5 -2.5 -217.5 2.5 {name=RFIN dir=inout}
B 5 217.5 -2.5 222.5 2.5 {name=RFOUT dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=DIN dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=CLK dir=in}
B 5 -62.5 -122.5 -57.5 -117.5 {name=LEN dir=in}
B 5 -22.5 -122.5 -17.5 -117.5 {name=RST dir=in}
B 5 217.5 57.5 222.5 62.5 {name=SDO dir=out}
B 5 -142.5 117.5 -137.5 122.5 {name=TRIM16_2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM16_1 dir=in}
B 5 -62.5 117.5 -57.5 122.5 {name=TRIM16_0 dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=TRIM8_2 dir=in}
B 5 17.5 117.5 22.5 122.5 {name=TRIM8_1 dir=in}
B 5 57.5 117.5 62.5 122.5 {name=TRIM8_0 dir=in}
B 5 117.5 -122.5 122.5 -117.5 {name=VDD dir=inout}
B 5 157.5 -122.5 162.5 -117.5 {name=VSS dir=inout}
T {RFIN} -195 -6 0 0 0.2 0.2 {}
T {RFOUT} 195 -6 0 1 0.2 0.2 {}
T {DIN} -144 -96 1 0 0.2 0.2 {}
T {CLK} -104 -96 1 0 0.2 0.2 {}
T {LEN} -64 -96 1 0 0.2 0.2 {}
T {RST} -24 -96 1 0 0.2 0.2 {}
T {SDO} 195 54 0 1 0.2 0.2 {}
T {TRIM16_2} -144 96 3 0 0.2 0.2 {}
T {TRIM16_1} -104 96 3 0 0.2 0.2 {}
T {TRIM16_0} -64 96 3 0 0.2 0.2 {}
T {TRIM8_2} -24 96 3 0 0.2 0.2 {}
T {TRIM8_1} 16 96 3 0 0.2 0.2 {}
T {TRIM8_0} 56 96 3 0 0.2 0.2 {}
T {VDD} 116 -96 1 0 0.2 0.2 {}
T {VSS} 156 -96 1 0 0.2 0.2 {}
T {CIELO-STEP} 0 -30 0 0 0.4 0.4 {hcenter=true}
T {6-bit step attenuator, 0 to 31.5 dB} 0 0 0 0 0.2 0.2 {hcenter=true}
T {@name} 205 -120 0 0 0.2 0.2 {}

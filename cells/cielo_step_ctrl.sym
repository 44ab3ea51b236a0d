v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist cielo_step_ctrl"
template="name=Xctrl"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 -120 140 120 140 {}
L 4 -120 -120 -120 140 {}
L 4 120 -120 120 140 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 -100 -140 -100 -120 {}
L 4 -60 -140 -60 -120 {}
L 4 -20 -140 -20 -120 {}
L 4 20 -140 20 -120 {}
L 4 60 -140 60 -120 {}
L 4 100 -140 100 -120 {}
L 4 120 -20 140 -20 {}
L 4 -40 140 -40 160 {}
L 4 40 140 40 160 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=DIN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=CLK dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=LEN dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=RST dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=A5 dir=out}
B 5 -62.5 -142.5 -57.5 -137.5 {name=A4 dir=out}
B 5 -22.5 -142.5 -17.5 -137.5 {name=A3 dir=out}
B 5 17.5 -142.5 22.5 -137.5 {name=A2 dir=out}
B 5 57.5 -142.5 62.5 -137.5 {name=A1 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=A0 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=SDO dir=out}
B 5 -42.5 157.5 -37.5 162.5 {name=VDD dir=inout}
B 5 37.5 157.5 42.5 162.5 {name=VSS dir=inout}
T {DIN} -115 -66 0 0 0.2 0.2 {}
T {CLK} -115 -26 0 0 0.2 0.2 {}
T {LEN} -115 14 0 0 0.2 0.2 {}
T {RST} -115 54 0 0 0.2 0.2 {}
T {A5} -108 -116 0 0 0.2 0.2 {}
T {A4} -68 -116 0 0 0.2 0.2 {}
T {A3} -28 -116 0 0 0.2 0.2 {}
T {A2} 12 -116 0 0 0.2 0.2 {}
T {A1} 52 -116 0 0 0.2 0.2 {}
T {A0} 92 -116 0 0 0.2 0.2 {}
T {SDO} 115 -26 0 1 0.2 0.2 {}
T {VDD} -52 120 0 0 0.2 0.2 {}
T {VSS} 28 120 0 0 0.2 0.2 {}
T {serial control} 0 20 0 0 0.3 0.3 {hcenter=true}
T {cielo_step_ctrl} 0 50 0 0 0.2 0.2 {hcenter=true}
T {@name} 125 -140 0 0 0.2 0.2 {}

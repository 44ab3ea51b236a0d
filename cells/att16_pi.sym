v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -120 -50 120 -50 {}
L 4 -120 50 120 50 {}
L 4 -120 -50 -120 50 {}
L 4 120 -50 120 50 {}
L 4 -140 0 -120 0 {}
L 4 120 0 140 0 {}
L 4 -60 -70 -60 -50 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 60 -70 60 -50 {}
L 4 -40 50 -40 70 {}
L 4 40 50 40 70 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=RFA dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=RFB dir=inout}
B 5 -62.5 -72.5 -57.5 -67.5 {name=A dir=in}
B 5 -22.5 -72.5 -17.5 -67.5 {name=T2 dir=in}
B 5 17.5 -72.5 22.5 -67.5 {name=T1 dir=in}
B 5 57.5 -72.5 62.5 -67.5 {name=T0 dir=in}
B 5 -42.5 67.5 -37.5 72.5 {name=VDD dir=inout}
B 5 37.5 67.5 42.5 72.5 {name=VSS dir=inout}
T {RFA} -115 -6 0 0 0.2 0.2 {}
T {RFB} 115 -6 0 1 0.2 0.2 {}
T {A} -66 -46 0 0 0.2 0.2 {}
T {T2} -26 -46 0 0 0.2 0.2 {}
T {T1} 14 -46 0 0 0.2 0.2 {}
T {T0} 54 -46 0 0 0.2 0.2 {}
T {VDD} -52 32 0 0 0.2 0.2 {}
T {VSS} 28 32 0 0 0.2 0.2 {}
T {16 dB Pi} 0 -18 0 0 0.3 0.3 {hcenter=true}
T {@symname} 0 8 0 0 0.2 0.2 {hcenter=true}
T {@name} 125 -70 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 -100 50 100 50 {}
L 4 -100 -50 -100 50 {}
L 4 100 -50 100 50 {}
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
L 4 0 -70 0 -50 {}
L 4 -40 50 -40 70 {}
L 4 40 50 40 70 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=RFA dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=RFB dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=A dir=in}
B 5 -42.5 67.5 -37.5 72.5 {name=VDD dir=inout}
B 5 37.5 67.5 42.5 72.5 {name=VSS dir=inout}
T {RFA} -95 -6 0 0 0.2 0.2 {}
T {RFB} 95 -6 0 1 0.2 0.2 {}
T {A} -6 -46 0 0 0.2 0.2 {}
T {VDD} -52 32 0 0 0.2 0.2 {}
T {VSS} 28 32 0 0 0.2 0.2 {}
T {2 dB bridged-T} 0 -18 0 0 0.3 0.3 {hcenter=true}
T {@symname} 0 8 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -70 0 0 0.2 0.2 {}

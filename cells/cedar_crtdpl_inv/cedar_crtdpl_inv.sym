v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -110 70 -110 {}
L 4 70 -110 70 110 {}
L 4 70 110 -70 110 {}
L 4 -70 110 -70 -110 {}
L 4 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=A dir=in}
T {A} -65 -96 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=A_B dir=in}
T {A_B} -65 -76 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=EQ_B dir=in}
T {EQ_B} -65 -56 0 0 0.2 0.2 {}
L 4 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=EVAL dir=in}
T {EVAL} -65 -36 0 0 0.2 0.2 {}
L 4 70 -90 90 -90 {}
B 5 87.5 -92.5 92.5 -87.5 {name=Y dir=out}
T {Y} 65 -96 0 1 0.2 0.2 {}
L 4 70 -70 90 -70 {}
B 5 87.5 -72.5 92.5 -67.5 {name=Y_B dir=out}
T {Y_B} 65 -76 0 1 0.2 0.2 {}
L 4 0 -130 0 -110 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
T {VDD} 5 -105 0 0 0.2 0.2 {}
L 4 0 130 0 110 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {VSS} 5 92 0 0 0.2 0.2 {}
T {@symname} -65 95 0 0 0.2 0.2 {}
T {@name} 75 -125 0 0 0.2 0.2 {}
T {CRTDPL inv} -30 -8 0 0 0.3 0.3 {}

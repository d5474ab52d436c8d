v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -130 70 -130 {}
L 4 70 -130 70 130 {}
L 4 70 130 -70 130 {}
L 4 -70 130 -70 -130 {}
L 4 -90 -110 -70 -110 {}
B 5 -92.5 -112.5 -87.5 -107.5 {name=D dir=in}
T {D} -65 -116 0 0 0.2 0.2 {}
L 4 -90 -90 -70 -90 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=PRE_B dir=in}
T {PRE_B} -65 -96 0 0 0.2 0.2 {}
L 4 -90 -70 -70 -70 {}
B 5 -92.5 -72.5 -87.5 -67.5 {name=EVAL dir=in}
T {EVAL} -65 -76 0 0 0.2 0.2 {}
L 4 -90 -50 -70 -50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=DIS dir=in}
T {DIS} -65 -56 0 0 0.2 0.2 {}
L 4 70 -110 90 -110 {}
B 5 87.5 -112.5 92.5 -107.5 {name=Q dir=out}
T {Q} 65 -116 0 1 0.2 0.2 {}
L 4 70 -90 90 -90 {}
B 5 87.5 -92.5 92.5 -87.5 {name=Q_B dir=out}
T {Q_B} 65 -96 0 1 0.2 0.2 {}
L 4 0 -150 0 -130 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
T {VDD} 5 -125 0 0 0.2 0.2 {}
L 4 0 150 0 130 {}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {VSS} 5 112 0 0 0.2 0.2 {}
T {@symname} -65 115 0 0 0.2 0.2 {}
T {@name} 75 -145 0 0 0.2 0.2 {}
T {TDPL DFF} -40 -8 0 0 0.3 0.3 {}

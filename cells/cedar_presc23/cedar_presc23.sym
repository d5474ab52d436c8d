v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -60 -30 -50 -20 {}
L 4 -50 -20 -60 -10 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=MC dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {CLK} -45 -26 0 0 0.2 0.2 {}
T {Q} 45 -26 0 1 0.2 0.2 {}
T {VDD} 5 -45 0 0 0.2 0.2 {}
T {VSS} 5 32 0 0 0.2 0.2 {}
T {@symname} -55 10 0 0 0.2 0.2 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {2/3} -20 -8 0 0 0.3 0.3 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -80 -45 -60 -45 {}
B 5 -82.5 -47.5 -77.5 -42.5 {name=CLK dir=in}
T {CLK} -55 -51 0 0 0.2 0.2 {}
L 4 -80 -15 -60 -15 {}
B 5 -82.5 -17.5 -77.5 -12.5 {name=MC dir=in}
T {MC} -55 -21 0 0 0.2 0.2 {}
L 4 -80 15 -60 15 {}
B 5 -82.5 12.5 -77.5 17.5 {name=A dir=in}
T {A} -55 9 0 0 0.2 0.2 {}
L 4 -80 45 -60 45 {}
B 5 -82.5 42.5 -77.5 47.5 {name=B dir=in}
T {B} -55 39 0 0 0.2 0.2 {}
L 4 60 -45 80 -45 {}
B 5 77.5 -47.5 82.5 -42.5 {name=DB dir=out}
T {DB} 55 -51 0 1 0.2 0.2 {}
L 4 60 -15 80 -15 {}
B 5 77.5 -17.5 82.5 -12.5 {name=YB dir=out}
T {YB} 55 -21 0 1 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {VDD} 5 -65 0 0 0.2 0.2 {}
T {VSS} 5 52 0 0 0.2 0.2 {}
T {@symname} -55 40 0 0 0.2 0.2 {}
T {@name} 65 -85 0 0 0.2 0.2 {}

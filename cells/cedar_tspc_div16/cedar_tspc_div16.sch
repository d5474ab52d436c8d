v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cedar_tspc_div2.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 1 {name=l0_CLK lab=CLK}
C {lab_pin.sym} 80 -20 0 0 {name=l0_Q1 lab=Q1}
C {lab_pin.sym} 0 -70 0 0 {name=l0_VDD lab=VDD}
C {lab_pin.sym} 0 70 0 0 {name=l0_VSS lab=VSS}
C {cedar_tspc_div2.sym} 300 0 0 0 {name=x2}
C {lab_pin.sym} 220 -20 0 1 {name=l1_Q1 lab=Q1}
C {lab_pin.sym} 380 -20 0 0 {name=l1_Q2 lab=Q2}
C {lab_pin.sym} 300 -70 0 0 {name=l1_VDD lab=VDD}
C {lab_pin.sym} 300 70 0 0 {name=l1_VSS lab=VSS}
C {cedar_tspc_div2.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 520 -20 0 1 {name=l2_Q2 lab=Q2}
C {lab_pin.sym} 680 -20 0 0 {name=l2_Q3 lab=Q3}
C {lab_pin.sym} 600 -70 0 0 {name=l2_VDD lab=VDD}
C {lab_pin.sym} 600 70 0 0 {name=l2_VSS lab=VSS}
C {cedar_tspc_div2.sym} 900 0 0 0 {name=x4}
C {lab_pin.sym} 820 -20 0 1 {name=l3_Q3 lab=Q3}
C {lab_pin.sym} 980 -20 0 0 {name=l3_Q lab=Q}
C {lab_pin.sym} 900 -70 0 0 {name=l3_VDD lab=VDD}
C {lab_pin.sym} 900 70 0 0 {name=l3_VSS lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=CLK}
C {opin.sym} -300 60 0 0 {name=p1 lab=Q}
C {iopin.sym} -300 120 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p3 lab=VSS}

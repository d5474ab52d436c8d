v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPR
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l_MPR_D lab=Y}
C {lab_pin.sym} -20 0 0 1 {name=l_MPR_G lab=EQ_B}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPR_S lab=Y_B}
C {lab_pin.sym} 20 0 0 0 {name=l_MPR_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPK1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l_MPK1_D lab=Y}
C {lab_pin.sym} 180 0 0 1 {name=l_MPK1_G lab=Y_B}
C {lab_pin.sym} 220 -30 0 0 {name=l_MPK1_S lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l_MPK1_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPK2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l_MPK2_D lab=Y_B}
C {lab_pin.sym} 380 0 0 1 {name=l_MPK2_G lab=Y}
C {lab_pin.sym} 420 -30 0 0 {name=l_MPK2_S lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l_MPK2_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l_MN1_D lab=Y}
C {lab_pin.sym} 580 0 0 1 {name=l_MN1_G lab=A}
C {lab_pin.sym} 620 30 0 0 {name=l_MN1_S lab=nA}
C {lab_pin.sym} 620 0 0 0 {name=l_MN1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l_MN2_D lab=Y_B}
C {lab_pin.sym} 780 0 0 1 {name=l_MN2_G lab=A_B}
C {lab_pin.sym} 820 30 0 0 {name=l_MN2_S lab=nB}
C {lab_pin.sym} 820 0 0 0 {name=l_MN2_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN3A
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MN3A_D lab=nA}
C {lab_pin.sym} 980 0 0 1 {name=l_MN3A_G lab=EVAL}
C {lab_pin.sym} 1020 30 0 0 {name=l_MN3A_S lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l_MN3A_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN3B
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l_MN3B_D lab=nB}
C {lab_pin.sym} -20 200 0 1 {name=l_MN3B_G lab=EVAL}
C {lab_pin.sym} 20 230 0 0 {name=l_MN3B_S lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l_MN3B_B lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p0 lab=A}
C {ipin.sym} -200 60 0 0 {name=p1 lab=A_B}
C {ipin.sym} -200 120 0 0 {name=p2 lab=EQ_B}
C {ipin.sym} -200 180 0 0 {name=p3 lab=EVAL}
C {opin.sym} -200 240 0 0 {name=p4 lab=Y}
C {opin.sym} -200 300 0 0 {name=p5 lab=Y_B}
C {iopin.sym} -200 360 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 420 0 0 {name=p7 lab=VSS}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l_MP1_D lab=n1}
C {lab_pin.sym} -20 0 0 1 {name=l_MP1_G lab=D}
C {lab_pin.sym} 20 -30 0 0 {name=l_MP1_S lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MP1_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l_MP2_D lab=X}
C {lab_pin.sym} 180 0 0 1 {name=l_MP2_G lab=CLK}
C {lab_pin.sym} 220 -30 0 0 {name=l_MP2_S lab=n1}
C {lab_pin.sym} 220 0 0 0 {name=l_MP2_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l_MN1_D lab=X}
C {lab_pin.sym} 380 0 0 1 {name=l_MN1_G lab=D}
C {lab_pin.sym} 420 30 0 0 {name=l_MN1_S lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l_MN1_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l_MP3_D lab=Y}
C {lab_pin.sym} 580 0 0 1 {name=l_MP3_G lab=CLK}
C {lab_pin.sym} 620 -30 0 0 {name=l_MP3_S lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l_MP3_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l_MN2_D lab=Y}
C {lab_pin.sym} 780 0 0 1 {name=l_MN2_G lab=X}
C {lab_pin.sym} 820 30 0 0 {name=l_MN2_S lab=n2}
C {lab_pin.sym} 820 0 0 0 {name=l_MN2_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MN3_D lab=n2}
C {lab_pin.sym} 980 0 0 1 {name=l_MN3_G lab=CLK}
C {lab_pin.sym} 1020 30 0 0 {name=l_MN3_S lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l_MN3_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l_MP4_D lab=QB}
C {lab_pin.sym} -20 200 0 1 {name=l_MP4_G lab=Y}
C {lab_pin.sym} 20 170 0 0 {name=l_MP4_S lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l_MP4_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN4
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l_MN4_D lab=QB}
C {lab_pin.sym} 180 200 0 1 {name=l_MN4_G lab=CLK}
C {lab_pin.sym} 220 230 0 0 {name=l_MN4_S lab=n3}
C {lab_pin.sym} 220 200 0 0 {name=l_MN4_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN5
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l_MN5_D lab=n3}
C {lab_pin.sym} 380 200 0 1 {name=l_MN5_G lab=Y}
C {lab_pin.sym} 420 230 0 0 {name=l_MN5_S lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l_MN5_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPO
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l_MPO_D lab=Q}
C {lab_pin.sym} 580 200 0 1 {name=l_MPO_G lab=QB}
C {lab_pin.sym} 620 170 0 0 {name=l_MPO_S lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l_MPO_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNO
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l_MNO_D lab=Q}
C {lab_pin.sym} 780 200 0 1 {name=l_MNO_G lab=QB}
C {lab_pin.sym} 820 230 0 0 {name=l_MNO_S lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l_MNO_B lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p0 lab=D}
C {ipin.sym} -200 60 0 0 {name=p1 lab=CLK}
C {opin.sym} -200 120 0 0 {name=p2 lab=Q}
C {iopin.sym} -200 180 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p4 lab=VSS}

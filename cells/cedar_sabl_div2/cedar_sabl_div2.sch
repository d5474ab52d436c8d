v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPC1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l_MPC1_D lab=S}
C {lab_pin.sym} -20 0 0 1 {name=l_MPC1_G lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPC1_S lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MPC1_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPC2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l_MPC2_D lab=SB}
C {lab_pin.sym} 180 0 0 1 {name=l_MPC2_G lab=CLK}
C {lab_pin.sym} 220 -30 0 0 {name=l_MPC2_S lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l_MPC2_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l_MP1_D lab=S}
C {lab_pin.sym} 380 0 0 1 {name=l_MP1_G lab=SB}
C {lab_pin.sym} 420 -30 0 0 {name=l_MP1_S lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l_MP1_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l_MP2_D lab=SB}
C {lab_pin.sym} 580 0 0 1 {name=l_MP2_G lab=S}
C {lab_pin.sym} 620 -30 0 0 {name=l_MP2_S lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l_MP2_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l_MN1_D lab=S}
C {lab_pin.sym} 780 0 0 1 {name=l_MN1_G lab=SB}
C {lab_pin.sym} 820 30 0 0 {name=l_MN1_S lab=X}
C {lab_pin.sym} 820 0 0 0 {name=l_MN1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MN2_D lab=SB}
C {lab_pin.sym} 980 0 0 1 {name=l_MN2_G lab=S}
C {lab_pin.sym} 1020 30 0 0 {name=l_MN2_S lab=XB}
C {lab_pin.sym} 1020 0 0 0 {name=l_MN2_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MM
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l_MM_D lab=X}
C {lab_pin.sym} -20 200 0 1 {name=l_MM_G lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l_MM_S lab=XB}
C {lab_pin.sym} 20 200 0 0 {name=l_MM_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MD
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l_MD_D lab=X}
C {lab_pin.sym} 180 200 0 1 {name=l_MD_G lab=LB}
C {lab_pin.sym} 220 230 0 0 {name=l_MD_S lab=Y}
C {lab_pin.sym} 220 200 0 0 {name=l_MD_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MDB
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l_MDB_D lab=XB}
C {lab_pin.sym} 380 200 0 1 {name=l_MDB_G lab=L}
C {lab_pin.sym} 420 230 0 0 {name=l_MDB_S lab=Y}
C {lab_pin.sym} 420 200 0 0 {name=l_MDB_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MCK1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l_MCK1_D lab=Y}
C {lab_pin.sym} 580 200 0 1 {name=l_MCK1_G lab=CLK}
C {lab_pin.sym} 620 230 0 0 {name=l_MCK1_S lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l_MCK1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MCK2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l_MCK2_D lab=Y}
C {lab_pin.sym} 780 200 0 1 {name=l_MCK2_G lab=CLK}
C {lab_pin.sym} 820 230 0 0 {name=l_MCK2_S lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l_MCK2_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MLP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 230 0 0 {name=l_MLP1_D lab=L}
C {lab_pin.sym} 980 200 0 1 {name=l_MLP1_G lab=S}
C {lab_pin.sym} 1020 170 0 0 {name=l_MLP1_S lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l_MLP1_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MLP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l_MLP2_D lab=L}
C {lab_pin.sym} -20 400 0 1 {name=l_MLP2_G lab=LB}
C {lab_pin.sym} 20 370 0 0 {name=l_MLP2_S lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l_MLP2_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MLN1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l_MLN1_D lab=L}
C {lab_pin.sym} 180 400 0 1 {name=l_MLN1_G lab=S}
C {lab_pin.sym} 220 430 0 0 {name=l_MLN1_S lab=l1}
C {lab_pin.sym} 220 400 0 0 {name=l_MLN1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MLN2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l_MLN2_D lab=l1}
C {lab_pin.sym} 380 400 0 1 {name=l_MLN2_G lab=LB}
C {lab_pin.sym} 420 430 0 0 {name=l_MLN2_S lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l_MLN2_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MLP3
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 0 {name=l_MLP3_D lab=LB}
C {lab_pin.sym} 580 400 0 1 {name=l_MLP3_G lab=SB}
C {lab_pin.sym} 620 370 0 0 {name=l_MLP3_S lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l_MLP3_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MLP4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l_MLP4_D lab=LB}
C {lab_pin.sym} 780 400 0 1 {name=l_MLP4_G lab=L}
C {lab_pin.sym} 820 370 0 0 {name=l_MLP4_S lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l_MLP4_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MLN3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 0 {name=l_MLN3_D lab=LB}
C {lab_pin.sym} 980 400 0 1 {name=l_MLN3_G lab=SB}
C {lab_pin.sym} 1020 430 0 0 {name=l_MLN3_S lab=l2}
C {lab_pin.sym} 1020 400 0 0 {name=l_MLN3_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MLN4
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l_MLN4_D lab=l2}
C {lab_pin.sym} -20 600 0 1 {name=l_MLN4_G lab=L}
C {lab_pin.sym} 20 630 0 0 {name=l_MLN4_S lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l_MLN4_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MOP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 0 {name=l_MOP_D lab=Q}
C {lab_pin.sym} 180 600 0 1 {name=l_MOP_G lab=LB}
C {lab_pin.sym} 220 570 0 0 {name=l_MOP_S lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l_MOP_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MON
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l_MON_D lab=Q}
C {lab_pin.sym} 380 600 0 1 {name=l_MON_G lab=LB}
C {lab_pin.sym} 420 630 0 0 {name=l_MON_S lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l_MON_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MOPB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l_MOPB_D lab=QN}
C {lab_pin.sym} 580 600 0 1 {name=l_MOPB_G lab=L}
C {lab_pin.sym} 620 570 0 0 {name=l_MOPB_S lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l_MOPB_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MONB
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 0 {name=l_MONB_D lab=QN}
C {lab_pin.sym} 780 600 0 1 {name=l_MONB_G lab=L}
C {lab_pin.sym} 820 630 0 0 {name=l_MONB_S lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l_MONB_B lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p0 lab=CLK}
C {opin.sym} -200 60 0 0 {name=p1 lab=Q}
C {iopin.sym} -200 120 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 180 0 0 {name=p3 lab=VSS}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCK
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l_MPCK_D lab=CKB}
C {lab_pin.sym} -20 0 0 1 {name=l_MPCK_G lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPCK_S lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MPCK_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNCK
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l_MNCK_D lab=CKB}
C {lab_pin.sym} 180 0 0 1 {name=l_MNCK_G lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l_MNCK_S lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l_MNCK_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPMC
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l_MPMC_D lab=MCB}
C {lab_pin.sym} 380 0 0 1 {name=l_MPMC_G lab=MC}
C {lab_pin.sym} 420 -30 0 0 {name=l_MPMC_S lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l_MPMC_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNMC
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l_MNMC_D lab=MCB}
C {lab_pin.sym} 580 0 0 1 {name=l_MNMC_G lab=MC}
C {lab_pin.sym} 620 30 0 0 {name=l_MNMC_S lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l_MNMC_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPA
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l_MPA_D lab=AB}
C {lab_pin.sym} 780 0 0 1 {name=l_MPA_G lab=A}
C {lab_pin.sym} 820 -30 0 0 {name=l_MPA_S lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_MPA_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNA
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MNA_D lab=AB}
C {lab_pin.sym} 980 0 0 1 {name=l_MNA_G lab=A}
C {lab_pin.sym} 1020 30 0 0 {name=l_MNA_S lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l_MNA_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPP1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l_MPP1_D lab=OUT}
C {lab_pin.sym} -20 200 0 1 {name=l_MPP1_G lab=CKB}
C {lab_pin.sym} 20 170 0 0 {name=l_MPP1_S lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l_MPP1_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPP2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 0 {name=l_MPP2_D lab=OUTB}
C {lab_pin.sym} 180 200 0 1 {name=l_MPP2_G lab=CKB}
C {lab_pin.sym} 220 170 0 0 {name=l_MPP2_S lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l_MPP2_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPX1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 230 0 0 {name=l_MPX1_D lab=OUT}
C {lab_pin.sym} 380 200 0 1 {name=l_MPX1_G lab=OUTB}
C {lab_pin.sym} 420 170 0 0 {name=l_MPX1_S lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l_MPX1_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPX2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l_MPX2_D lab=OUTB}
C {lab_pin.sym} 580 200 0 1 {name=l_MPX2_G lab=OUT}
C {lab_pin.sym} 620 170 0 0 {name=l_MPX2_S lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l_MPX2_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNX1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l_MNX1_D lab=OUT}
C {lab_pin.sym} 780 200 0 1 {name=l_MNX1_G lab=OUTB}
C {lab_pin.sym} 820 230 0 0 {name=l_MNX1_S lab=S1}
C {lab_pin.sym} 820 200 0 0 {name=l_MNX1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNX2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l_MNX2_D lab=OUTB}
C {lab_pin.sym} 980 200 0 1 {name=l_MNX2_G lab=OUT}
C {lab_pin.sym} 1020 230 0 0 {name=l_MNX2_S lab=S2}
C {lab_pin.sym} 1020 200 0 0 {name=l_MNX2_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNM
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l_MNM_D lab=S1}
C {lab_pin.sym} -20 400 0 1 {name=l_MNM_G lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l_MNM_S lab=S2}
C {lab_pin.sym} 20 400 0 0 {name=l_MNM_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNF
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l_MNF_D lab=M}
C {lab_pin.sym} 180 400 0 1 {name=l_MNF_G lab=CKB}
C {lab_pin.sym} 220 430 0 0 {name=l_MNF_S lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l_MNF_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNA1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l_MNA1_D lab=S1}
C {lab_pin.sym} 380 400 0 1 {name=l_MNA1_G lab=A}
C {lab_pin.sym} 420 430 0 0 {name=l_MNA1_S lab=N1}
C {lab_pin.sym} 420 400 0 0 {name=l_MNA1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNB1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l_MNB1_D lab=N1}
C {lab_pin.sym} 580 400 0 1 {name=l_MNB1_G lab=MC}
C {lab_pin.sym} 620 430 0 0 {name=l_MNB1_S lab=M}
C {lab_pin.sym} 620 400 0 0 {name=l_MNB1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNA2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l_MNA2_D lab=S2}
C {lab_pin.sym} 780 400 0 1 {name=l_MNA2_G lab=AB}
C {lab_pin.sym} 820 430 0 0 {name=l_MNA2_S lab=N1}
C {lab_pin.sym} 820 400 0 0 {name=l_MNA2_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNB2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 0 {name=l_MNB2_D lab=S2}
C {lab_pin.sym} 980 400 0 1 {name=l_MNB2_G lab=MCB}
C {lab_pin.sym} 1020 430 0 0 {name=l_MNB2_S lab=M}
C {lab_pin.sym} 1020 400 0 0 {name=l_MNB2_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPY
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l_MPY_D lab=Y}
C {lab_pin.sym} -20 600 0 1 {name=l_MPY_G lab=OUT}
C {lab_pin.sym} 20 570 0 0 {name=l_MPY_S lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l_MPY_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNY
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l_MNY_D lab=Y}
C {lab_pin.sym} 180 600 0 1 {name=l_MNY_G lab=OUT}
C {lab_pin.sym} 220 630 0 0 {name=l_MNY_S lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l_MNY_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPYB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 0 {name=l_MPYB_D lab=YB}
C {lab_pin.sym} 380 600 0 1 {name=l_MPYB_G lab=OUTB}
C {lab_pin.sym} 420 570 0 0 {name=l_MPYB_S lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l_MPYB_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNYB
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l_MNYB_D lab=YB}
C {lab_pin.sym} 580 600 0 1 {name=l_MNYB_G lab=OUTB}
C {lab_pin.sym} 620 630 0 0 {name=l_MNYB_S lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l_MNYB_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPN1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l_MPN1_D lab=NP}
C {lab_pin.sym} 780 600 0 1 {name=l_MPN1_G lab=B}
C {lab_pin.sym} 820 570 0 0 {name=l_MPN1_S lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l_MPN1_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPN2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 0 {name=l_MPN2_D lab=DB}
C {lab_pin.sym} 980 600 0 1 {name=l_MPN2_G lab=Y}
C {lab_pin.sym} 1020 570 0 0 {name=l_MPN2_S lab=NP}
C {lab_pin.sym} 1020 600 0 0 {name=l_MPN2_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNN1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l_MNN1_D lab=DB}
C {lab_pin.sym} -20 800 0 1 {name=l_MNN1_G lab=B}
C {lab_pin.sym} 20 830 0 0 {name=l_MNN1_S lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l_MNN1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNN2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 0 {name=l_MNN2_D lab=DB}
C {lab_pin.sym} 180 800 0 1 {name=l_MNN2_G lab=Y}
C {lab_pin.sym} 220 830 0 0 {name=l_MNN2_S lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l_MNN2_B lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p0 lab=CLK}
C {ipin.sym} -200 60 0 0 {name=p1 lab=MC}
C {ipin.sym} -200 120 0 0 {name=p2 lab=A}
C {ipin.sym} -200 180 0 0 {name=p3 lab=B}
C {opin.sym} -200 240 0 0 {name=p4 lab=DB}
C {opin.sym} -200 300 0 0 {name=p5 lab=YB}
C {iopin.sym} -200 360 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 420 0 0 {name=p7 lab=VSS}

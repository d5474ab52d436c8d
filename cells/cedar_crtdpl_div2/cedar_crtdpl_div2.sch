v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPE
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l_MPE_D lab=EVB}
C {lab_pin.sym} -20 0 0 1 {name=l_MPE_G lab=EVAL}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPE_S lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MPE_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l_MNE_D lab=EVB}
C {lab_pin.sym} 180 0 0 1 {name=l_MNE_G lab=EVAL}
C {lab_pin.sym} 220 30 0 0 {name=l_MNE_S lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l_MNE_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPR
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l_MPR_D lab=X}
C {lab_pin.sym} 380 0 0 1 {name=l_MPR_G lab=DIS_B}
C {lab_pin.sym} 420 -30 0 0 {name=l_MPR_S lab=X_B}
C {lab_pin.sym} 420 0 0 0 {name=l_MPR_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPK1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l_MPK1_D lab=X}
C {lab_pin.sym} 580 0 0 1 {name=l_MPK1_G lab=X_B}
C {lab_pin.sym} 620 -30 0 0 {name=l_MPK1_S lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l_MPK1_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPK2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l_MPK2_D lab=X_B}
C {lab_pin.sym} 780 0 0 1 {name=l_MPK2_G lab=X}
C {lab_pin.sym} 820 -30 0 0 {name=l_MPK2_S lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_MPK2_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MN1_D lab=X}
C {lab_pin.sym} 980 0 0 1 {name=l_MN1_G lab=Q_B}
C {lab_pin.sym} 1020 30 0 0 {name=l_MN1_S lab=n1a}
C {lab_pin.sym} 1020 0 0 0 {name=l_MN1_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l_MN2_D lab=X_B}
C {lab_pin.sym} -20 200 0 1 {name=l_MN2_G lab=Q}
C {lab_pin.sym} 20 230 0 0 {name=l_MN2_S lab=n1b}
C {lab_pin.sym} 20 200 0 0 {name=l_MN2_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN3A
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l_MN3A_D lab=n1a}
C {lab_pin.sym} 180 200 0 1 {name=l_MN3A_G lab=EVAL}
C {lab_pin.sym} 220 230 0 0 {name=l_MN3A_S lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l_MN3A_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN3B
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l_MN3B_D lab=n1b}
C {lab_pin.sym} 380 200 0 1 {name=l_MN3B_G lab=EVAL}
C {lab_pin.sym} 420 230 0 0 {name=l_MN3B_S lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l_MN3B_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPXI
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l_MPXI_D lab=XN}
C {lab_pin.sym} 580 200 0 1 {name=l_MPXI_G lab=X}
C {lab_pin.sym} 620 170 0 0 {name=l_MPXI_S lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l_MPXI_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNXI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l_MNXI_D lab=XN}
C {lab_pin.sym} 780 200 0 1 {name=l_MNXI_G lab=X}
C {lab_pin.sym} 820 230 0 0 {name=l_MNXI_S lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l_MNXI_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPXBI
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 230 0 0 {name=l_MPXBI_D lab=XBN}
C {lab_pin.sym} 980 200 0 1 {name=l_MPXBI_G lab=X_B}
C {lab_pin.sym} 1020 170 0 0 {name=l_MPXBI_S lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l_MPXBI_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNXBI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l_MNXBI_D lab=XBN}
C {lab_pin.sym} -20 400 0 1 {name=l_MNXBI_G lab=X_B}
C {lab_pin.sym} 20 430 0 0 {name=l_MNXBI_S lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l_MNXBI_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPR2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 0 {name=l_MPR2_D lab=Z}
C {lab_pin.sym} 180 400 0 1 {name=l_MPR2_G lab=EVB}
C {lab_pin.sym} 220 370 0 0 {name=l_MPR2_S lab=Z_B}
C {lab_pin.sym} 220 400 0 0 {name=l_MPR2_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPK3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 430 0 0 {name=l_MPK3_D lab=Z}
C {lab_pin.sym} 380 400 0 1 {name=l_MPK3_G lab=Z_B}
C {lab_pin.sym} 420 370 0 0 {name=l_MPK3_S lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l_MPK3_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPK4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 0 {name=l_MPK4_D lab=Z_B}
C {lab_pin.sym} 580 400 0 1 {name=l_MPK4_G lab=Z}
C {lab_pin.sym} 620 370 0 0 {name=l_MPK4_S lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l_MPK4_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN6
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l_MN6_D lab=Z}
C {lab_pin.sym} 780 400 0 1 {name=l_MN6_G lab=XBN}
C {lab_pin.sym} 820 430 0 0 {name=l_MN6_S lab=n2a}
C {lab_pin.sym} 820 400 0 0 {name=l_MN6_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN7
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 0 {name=l_MN7_D lab=Z_B}
C {lab_pin.sym} 980 400 0 1 {name=l_MN7_G lab=XN}
C {lab_pin.sym} 1020 430 0 0 {name=l_MN7_S lab=n2b}
C {lab_pin.sym} 1020 400 0 0 {name=l_MN7_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN8A
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l_MN8A_D lab=n2a}
C {lab_pin.sym} -20 600 0 1 {name=l_MN8A_G lab=EVB}
C {lab_pin.sym} 20 630 0 0 {name=l_MN8A_S lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l_MN8A_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MN8B
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l_MN8B_D lab=n2b}
C {lab_pin.sym} 180 600 0 1 {name=l_MN8B_G lab=EVB}
C {lab_pin.sym} 220 630 0 0 {name=l_MN8B_S lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l_MN8B_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPZI
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 0 {name=l_MPZI_D lab=ZN}
C {lab_pin.sym} 380 600 0 1 {name=l_MPZI_G lab=Z}
C {lab_pin.sym} 420 570 0 0 {name=l_MPZI_S lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l_MPZI_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNZI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l_MNZI_D lab=ZN}
C {lab_pin.sym} 580 600 0 1 {name=l_MNZI_G lab=Z}
C {lab_pin.sym} 620 630 0 0 {name=l_MNZI_S lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l_MNZI_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPZBI
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l_MPZBI_D lab=ZBN}
C {lab_pin.sym} 780 600 0 1 {name=l_MPZBI_G lab=Z_B}
C {lab_pin.sym} 820 570 0 0 {name=l_MPZBI_S lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l_MPZBI_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNZBI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l_MNZBI_D lab=ZBN}
C {lab_pin.sym} 980 600 0 1 {name=l_MNZBI_G lab=Z_B}
C {lab_pin.sym} 1020 630 0 0 {name=l_MNZBI_S lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l_MNZBI_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPSa
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 0 {name=l_MPSa_D lab=S_B}
C {lab_pin.sym} -20 800 0 1 {name=l_MPSa_G lab=Z}
C {lab_pin.sym} 20 770 0 0 {name=l_MPSa_S lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l_MPSa_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MPSb
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 830 0 0 {name=l_MPSb_D lab=S_B}
C {lab_pin.sym} 180 800 0 1 {name=l_MPSb_G lab=ZBN}
C {lab_pin.sym} 220 770 0 0 {name=l_MPSb_S lab=VDD}
C {lab_pin.sym} 220 800 0 0 {name=l_MPSb_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPSc
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 830 0 0 {name=l_MPSc_D lab=S_B}
C {lab_pin.sym} 380 800 0 1 {name=l_MPSc_G lab=EVB}
C {lab_pin.sym} 420 770 0 0 {name=l_MPSc_S lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l_MPSc_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNSa
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l_MNSa_D lab=S_B}
C {lab_pin.sym} 580 800 0 1 {name=l_MNSa_G lab=Z}
C {lab_pin.sym} 620 830 0 0 {name=l_MNSa_S lab=sS1}
C {lab_pin.sym} 620 800 0 0 {name=l_MNSa_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNSb
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 770 0 0 {name=l_MNSb_D lab=sS1}
C {lab_pin.sym} 780 800 0 1 {name=l_MNSb_G lab=ZBN}
C {lab_pin.sym} 820 830 0 0 {name=l_MNSb_S lab=sS2}
C {lab_pin.sym} 820 800 0 0 {name=l_MNSb_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNSc
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 770 0 0 {name=l_MNSc_D lab=sS2}
C {lab_pin.sym} 980 800 0 1 {name=l_MNSc_G lab=EVB}
C {lab_pin.sym} 1020 830 0 0 {name=l_MNSc_S lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l_MNSc_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPRa
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1030 0 0 {name=l_MPRa_D lab=R_B}
C {lab_pin.sym} -20 1000 0 1 {name=l_MPRa_G lab=Z_B}
C {lab_pin.sym} 20 970 0 0 {name=l_MPRa_S lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l_MPRa_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPRb
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1030 0 0 {name=l_MPRb_D lab=R_B}
C {lab_pin.sym} 180 1000 0 1 {name=l_MPRb_G lab=ZN}
C {lab_pin.sym} 220 970 0 0 {name=l_MPRb_S lab=VDD}
C {lab_pin.sym} 220 1000 0 0 {name=l_MPRb_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPRc
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1030 0 0 {name=l_MPRc_D lab=R_B}
C {lab_pin.sym} 380 1000 0 1 {name=l_MPRc_G lab=EVB}
C {lab_pin.sym} 420 970 0 0 {name=l_MPRc_S lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=l_MPRc_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNRa
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=l_MNRa_D lab=R_B}
C {lab_pin.sym} 580 1000 0 1 {name=l_MNRa_G lab=Z_B}
C {lab_pin.sym} 620 1030 0 0 {name=l_MNRa_S lab=sR1}
C {lab_pin.sym} 620 1000 0 0 {name=l_MNRa_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNRb
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 970 0 0 {name=l_MNRb_D lab=sR1}
C {lab_pin.sym} 780 1000 0 1 {name=l_MNRb_G lab=ZN}
C {lab_pin.sym} 820 1030 0 0 {name=l_MNRb_S lab=sR2}
C {lab_pin.sym} 820 1000 0 0 {name=l_MNRb_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MNRc
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 970 0 0 {name=l_MNRc_D lab=sR2}
C {lab_pin.sym} 980 1000 0 1 {name=l_MNRc_G lab=EVB}
C {lab_pin.sym} 1020 1030 0 0 {name=l_MNRc_S lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l_MNRc_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPL1a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 0 0 {name=l_MPL1a_D lab=Q}
C {lab_pin.sym} -20 1200 0 1 {name=l_MPL1a_G lab=S_B}
C {lab_pin.sym} 20 1170 0 0 {name=l_MPL1a_S lab=VDD}
C {lab_pin.sym} 20 1200 0 0 {name=l_MPL1a_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MPL1b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1230 0 0 {name=l_MPL1b_D lab=Q}
C {lab_pin.sym} 180 1200 0 1 {name=l_MPL1b_G lab=Q_B}
C {lab_pin.sym} 220 1170 0 0 {name=l_MPL1b_S lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l_MPL1b_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNL1a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1170 0 0 {name=l_MNL1a_D lab=Q}
C {lab_pin.sym} 380 1200 0 1 {name=l_MNL1a_G lab=S_B}
C {lab_pin.sym} 420 1230 0 0 {name=l_MNL1a_S lab=sL1}
C {lab_pin.sym} 420 1200 0 0 {name=l_MNL1a_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNL1b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 0 {name=l_MNL1b_D lab=sL1}
C {lab_pin.sym} 580 1200 0 1 {name=l_MNL1b_G lab=Q_B}
C {lab_pin.sym} 620 1230 0 0 {name=l_MNL1b_S lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l_MNL1b_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPL2a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1230 0 0 {name=l_MPL2a_D lab=Q_B}
C {lab_pin.sym} 780 1200 0 1 {name=l_MPL2a_G lab=R_B}
C {lab_pin.sym} 820 1170 0 0 {name=l_MPL2a_S lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l_MPL2a_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPL2b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1230 0 0 {name=l_MPL2b_D lab=Q_B}
C {lab_pin.sym} 980 1200 0 1 {name=l_MPL2b_G lab=Q}
C {lab_pin.sym} 1020 1170 0 0 {name=l_MPL2b_S lab=VDD}
C {lab_pin.sym} 1020 1200 0 0 {name=l_MPL2b_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNL2a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l_MNL2a_D lab=Q_B}
C {lab_pin.sym} -20 1400 0 1 {name=l_MNL2a_G lab=R_B}
C {lab_pin.sym} 20 1430 0 0 {name=l_MNL2a_S lab=sL2}
C {lab_pin.sym} 20 1400 0 0 {name=l_MNL2a_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MNL2b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1370 0 0 {name=l_MNL2b_D lab=sL2}
C {lab_pin.sym} 180 1400 0 1 {name=l_MNL2b_G lab=Q}
C {lab_pin.sym} 220 1430 0 0 {name=l_MNL2b_S lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=l_MNL2b_B lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p0 lab=EVAL}
C {ipin.sym} -200 60 0 0 {name=p1 lab=DIS_B}
C {opin.sym} -200 120 0 0 {name=p2 lab=Q}
C {opin.sym} -200 180 0 0 {name=p3 lab=Q_B}
C {iopin.sym} -200 240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 300 0 0 {name=p5 lab=VSS}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI0
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l_MPI0_D lab=c0b}
C {lab_pin.sym} -20 0 0 1 {name=l_MPI0_G lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l_MPI0_S lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l_MPI0_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNI0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l_MNI0_D lab=c0b}
C {lab_pin.sym} 180 0 0 1 {name=l_MNI0_G lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l_MNI0_S lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l_MNI0_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPI1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l_MPI1_D lab=c0}
C {lab_pin.sym} 380 0 0 1 {name=l_MPI1_G lab=c0b}
C {lab_pin.sym} 420 -30 0 0 {name=l_MPI1_S lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l_MPI1_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNI1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l_MNI1_D lab=c0}
C {lab_pin.sym} 580 0 0 1 {name=l_MNI1_G lab=c0b}
C {lab_pin.sym} 620 30 0 0 {name=l_MNI1_S lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l_MNI1_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPD1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l_MPD1_D lab=d1}
C {lab_pin.sym} 780 0 0 1 {name=l_MPD1_G lab=c0}
C {lab_pin.sym} 820 -30 0 0 {name=l_MPD1_S lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l_MPD1_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MND1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MND1_D lab=d1}
C {lab_pin.sym} 980 0 0 1 {name=l_MND1_G lab=c0}
C {lab_pin.sym} 1020 30 0 0 {name=l_MND1_S lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l_MND1_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPD2
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l_MPD2_D lab=d2}
C {lab_pin.sym} -20 200 0 1 {name=l_MPD2_G lab=d1}
C {lab_pin.sym} 20 170 0 0 {name=l_MPD2_S lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l_MPD2_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MND2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l_MND2_D lab=d2}
C {lab_pin.sym} 180 200 0 1 {name=l_MND2_G lab=d1}
C {lab_pin.sym} 220 230 0 0 {name=l_MND2_S lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l_MND2_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPD3
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 230 0 0 {name=l_MPD3_D lab=d3}
C {lab_pin.sym} 380 200 0 1 {name=l_MPD3_G lab=d2}
C {lab_pin.sym} 420 170 0 0 {name=l_MPD3_S lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l_MPD3_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MND3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l_MND3_D lab=d3}
C {lab_pin.sym} 580 200 0 1 {name=l_MND3_G lab=d2}
C {lab_pin.sym} 620 230 0 0 {name=l_MND3_S lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l_MND3_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPD4
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 0 {name=l_MPD4_D lab=d4}
C {lab_pin.sym} 780 200 0 1 {name=l_MPD4_G lab=d3}
C {lab_pin.sym} 820 170 0 0 {name=l_MPD4_S lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l_MPD4_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MND4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l_MND4_D lab=d4}
C {lab_pin.sym} 980 200 0 1 {name=l_MND4_G lab=d3}
C {lab_pin.sym} 1020 230 0 0 {name=l_MND4_S lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l_MND4_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPD5
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l_MPD5_D lab=d5}
C {lab_pin.sym} -20 400 0 1 {name=l_MPD5_G lab=d4}
C {lab_pin.sym} 20 370 0 0 {name=l_MPD5_S lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l_MPD5_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MND5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l_MND5_D lab=d5}
C {lab_pin.sym} 180 400 0 1 {name=l_MND5_G lab=d4}
C {lab_pin.sym} 220 430 0 0 {name=l_MND5_S lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l_MND5_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPD6
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 430 0 0 {name=l_MPD6_D lab=d6}
C {lab_pin.sym} 380 400 0 1 {name=l_MPD6_G lab=d5}
C {lab_pin.sym} 420 370 0 0 {name=l_MPD6_S lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l_MPD6_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MND6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l_MND6_D lab=d6}
C {lab_pin.sym} 580 400 0 1 {name=l_MND6_G lab=d5}
C {lab_pin.sym} 620 430 0 0 {name=l_MND6_S lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l_MND6_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPD7
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l_MPD7_D lab=d7}
C {lab_pin.sym} 780 400 0 1 {name=l_MPD7_G lab=d6}
C {lab_pin.sym} 820 370 0 0 {name=l_MPD7_S lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l_MPD7_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MND7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 0 {name=l_MND7_D lab=d7}
C {lab_pin.sym} 980 400 0 1 {name=l_MND7_G lab=d6}
C {lab_pin.sym} 1020 430 0 0 {name=l_MND7_S lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l_MND7_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD8
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l_MPD8_D lab=d8}
C {lab_pin.sym} -20 600 0 1 {name=l_MPD8_G lab=d7}
C {lab_pin.sym} 20 570 0 0 {name=l_MPD8_S lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l_MPD8_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MND8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l_MND8_D lab=d8}
C {lab_pin.sym} 180 600 0 1 {name=l_MND8_G lab=d7}
C {lab_pin.sym} 220 630 0 0 {name=l_MND8_S lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l_MND8_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPD9
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 0 {name=l_MPD9_D lab=d9}
C {lab_pin.sym} 380 600 0 1 {name=l_MPD9_G lab=d8}
C {lab_pin.sym} 420 570 0 0 {name=l_MPD9_S lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l_MPD9_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MND9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l_MND9_D lab=d9}
C {lab_pin.sym} 580 600 0 1 {name=l_MND9_G lab=d8}
C {lab_pin.sym} 620 630 0 0 {name=l_MND9_S lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l_MND9_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPD10
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l_MPD10_D lab=d10}
C {lab_pin.sym} 780 600 0 1 {name=l_MPD10_G lab=d9}
C {lab_pin.sym} 820 570 0 0 {name=l_MPD10_S lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l_MPD10_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MND10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l_MND10_D lab=d10}
C {lab_pin.sym} 980 600 0 1 {name=l_MND10_G lab=d9}
C {lab_pin.sym} 1020 630 0 0 {name=l_MND10_S lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l_MND10_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPD11
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 830 0 0 {name=l_MPD11_D lab=d11}
C {lab_pin.sym} -20 800 0 1 {name=l_MPD11_G lab=d10}
C {lab_pin.sym} 20 770 0 0 {name=l_MPD11_S lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l_MPD11_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MND11
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 0 {name=l_MND11_D lab=d11}
C {lab_pin.sym} 180 800 0 1 {name=l_MND11_G lab=d10}
C {lab_pin.sym} 220 830 0 0 {name=l_MND11_S lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l_MND11_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPD12
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 830 0 0 {name=l_MPD12_D lab=d12}
C {lab_pin.sym} 380 800 0 1 {name=l_MPD12_G lab=d11}
C {lab_pin.sym} 420 770 0 0 {name=l_MPD12_S lab=VDD}
C {lab_pin.sym} 420 800 0 0 {name=l_MPD12_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MND12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l_MND12_D lab=d12}
C {lab_pin.sym} 580 800 0 1 {name=l_MND12_G lab=d11}
C {lab_pin.sym} 620 830 0 0 {name=l_MND12_S lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l_MND12_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPD13
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 830 0 0 {name=l_MPD13_D lab=d13}
C {lab_pin.sym} 780 800 0 1 {name=l_MPD13_G lab=d12}
C {lab_pin.sym} 820 770 0 0 {name=l_MPD13_S lab=VDD}
C {lab_pin.sym} 820 800 0 0 {name=l_MPD13_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MND13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 770 0 0 {name=l_MND13_D lab=d13}
C {lab_pin.sym} 980 800 0 1 {name=l_MND13_G lab=d12}
C {lab_pin.sym} 1020 830 0 0 {name=l_MND13_S lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l_MND13_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPD14
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1030 0 0 {name=l_MPD14_D lab=d14}
C {lab_pin.sym} -20 1000 0 1 {name=l_MPD14_G lab=d13}
C {lab_pin.sym} 20 970 0 0 {name=l_MPD14_S lab=VDD}
C {lab_pin.sym} 20 1000 0 0 {name=l_MPD14_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MND14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 970 0 0 {name=l_MND14_D lab=d14}
C {lab_pin.sym} 180 1000 0 1 {name=l_MND14_G lab=d13}
C {lab_pin.sym} 220 1030 0 0 {name=l_MND14_S lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l_MND14_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPD15
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1030 0 0 {name=l_MPD15_D lab=d15}
C {lab_pin.sym} 380 1000 0 1 {name=l_MPD15_G lab=d14}
C {lab_pin.sym} 420 970 0 0 {name=l_MPD15_S lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=l_MPD15_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MND15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=l_MND15_D lab=d15}
C {lab_pin.sym} 580 1000 0 1 {name=l_MND15_G lab=d14}
C {lab_pin.sym} 620 1030 0 0 {name=l_MND15_S lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l_MND15_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPG1a
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1030 0 0 {name=l_MPG1a_D lab=pre_i}
C {lab_pin.sym} 780 1000 0 1 {name=l_MPG1a_G lab=d6}
C {lab_pin.sym} 820 970 0 0 {name=l_MPG1a_S lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l_MPG1a_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPG1b
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1030 0 0 {name=l_MPG1b_D lab=pre_i}
C {lab_pin.sym} 980 1000 0 1 {name=l_MPG1b_G lab=d11}
C {lab_pin.sym} 1020 970 0 0 {name=l_MPG1b_S lab=VDD}
C {lab_pin.sym} 1020 1000 0 0 {name=l_MPG1b_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNG1a
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l_MNG1a_D lab=pre_i}
C {lab_pin.sym} -20 1200 0 1 {name=l_MNG1a_G lab=d6}
C {lab_pin.sym} 20 1230 0 0 {name=l_MNG1a_S lab=xG1}
C {lab_pin.sym} 20 1200 0 0 {name=l_MNG1a_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNG1b
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1170 0 0 {name=l_MNG1b_D lab=xG1}
C {lab_pin.sym} 180 1200 0 1 {name=l_MNG1b_G lab=d11}
C {lab_pin.sym} 220 1230 0 0 {name=l_MNG1b_S lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l_MNG1b_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPB1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1230 0 0 {name=l_MPB1_D lab=pre_ib}
C {lab_pin.sym} 380 1200 0 1 {name=l_MPB1_G lab=pre_i}
C {lab_pin.sym} 420 1170 0 0 {name=l_MPB1_S lab=VDD}
C {lab_pin.sym} 420 1200 0 0 {name=l_MPB1_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 0 {name=l_MNB1_D lab=pre_ib}
C {lab_pin.sym} 580 1200 0 1 {name=l_MNB1_G lab=pre_i}
C {lab_pin.sym} 620 1230 0 0 {name=l_MNB1_S lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l_MNB1_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPB2
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1230 0 0 {name=l_MPB2_D lab=PRE_B}
C {lab_pin.sym} 780 1200 0 1 {name=l_MPB2_G lab=pre_ib}
C {lab_pin.sym} 820 1170 0 0 {name=l_MPB2_S lab=VDD}
C {lab_pin.sym} 820 1200 0 0 {name=l_MPB2_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNB2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1170 0 0 {name=l_MNB2_D lab=PRE_B}
C {lab_pin.sym} 980 1200 0 1 {name=l_MNB2_G lab=pre_ib}
C {lab_pin.sym} 1020 1230 0 0 {name=l_MNB2_S lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=l_MNB2_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPG2a
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1430 0 0 {name=l_MPG2a_D lab=xG2}
C {lab_pin.sym} -20 1400 0 1 {name=l_MPG2a_G lab=c0b}
C {lab_pin.sym} 20 1370 0 0 {name=l_MPG2a_S lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l_MPG2a_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPG2b
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1430 0 0 {name=l_MPG2b_D lab=ev_i}
C {lab_pin.sym} 180 1400 0 1 {name=l_MPG2b_G lab=d15}
C {lab_pin.sym} 220 1370 0 0 {name=l_MPG2b_S lab=xG2}
C {lab_pin.sym} 220 1400 0 0 {name=l_MPG2b_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNG2a
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1370 0 0 {name=l_MNG2a_D lab=ev_i}
C {lab_pin.sym} 380 1400 0 1 {name=l_MNG2a_G lab=c0b}
C {lab_pin.sym} 420 1430 0 0 {name=l_MNG2a_S lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l_MNG2a_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MNG2b
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1370 0 0 {name=l_MNG2b_D lab=ev_i}
C {lab_pin.sym} 580 1400 0 1 {name=l_MNG2b_G lab=d15}
C {lab_pin.sym} 620 1430 0 0 {name=l_MNG2b_S lab=VSS}
C {lab_pin.sym} 620 1400 0 0 {name=l_MNG2b_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MPB3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1430 0 0 {name=l_MPB3_D lab=ev_ib}
C {lab_pin.sym} 780 1400 0 1 {name=l_MPB3_G lab=ev_i}
C {lab_pin.sym} 820 1370 0 0 {name=l_MPB3_S lab=VDD}
C {lab_pin.sym} 820 1400 0 0 {name=l_MPB3_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MNB3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1370 0 0 {name=l_MNB3_D lab=ev_ib}
C {lab_pin.sym} 980 1400 0 1 {name=l_MNB3_G lab=ev_i}
C {lab_pin.sym} 1020 1430 0 0 {name=l_MNB3_S lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=l_MNB3_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPB4
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1630 0 0 {name=l_MPB4_D lab=EVAL}
C {lab_pin.sym} -20 1600 0 1 {name=l_MPB4_G lab=ev_ib}
C {lab_pin.sym} 20 1570 0 0 {name=l_MPB4_S lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l_MPB4_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MNB4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1570 0 0 {name=l_MNB4_D lab=EVAL}
C {lab_pin.sym} 180 1600 0 1 {name=l_MNB4_G lab=ev_ib}
C {lab_pin.sym} 220 1630 0 0 {name=l_MNB4_S lab=VSS}
C {lab_pin.sym} 220 1600 0 0 {name=l_MNB4_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPG3a
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1630 0 0 {name=l_MPG3a_D lab=xG3}
C {lab_pin.sym} 380 1600 0 1 {name=l_MPG3a_G lab=c0}
C {lab_pin.sym} 420 1570 0 0 {name=l_MPG3a_S lab=VDD}
C {lab_pin.sym} 420 1600 0 0 {name=l_MPG3a_B lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MPG3b
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1630 0 0 {name=l_MPG3b_D lab=dis_i}
C {lab_pin.sym} 580 1600 0 1 {name=l_MPG3b_G lab=d4}
C {lab_pin.sym} 620 1570 0 0 {name=l_MPG3b_S lab=xG3}
C {lab_pin.sym} 620 1600 0 0 {name=l_MPG3b_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MNG3a
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 1570 0 0 {name=l_MNG3a_D lab=dis_i}
C {lab_pin.sym} 780 1600 0 1 {name=l_MNG3a_G lab=c0}
C {lab_pin.sym} 820 1630 0 0 {name=l_MNG3a_S lab=VSS}
C {lab_pin.sym} 820 1600 0 0 {name=l_MNG3a_B lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MNG3b
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 1570 0 0 {name=l_MNG3b_D lab=dis_i}
C {lab_pin.sym} 980 1600 0 1 {name=l_MNG3b_G lab=d4}
C {lab_pin.sym} 1020 1630 0 0 {name=l_MNG3b_S lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l_MNG3b_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPB5
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1830 0 0 {name=l_MPB5_D lab=DIS_B}
C {lab_pin.sym} -20 1800 0 1 {name=l_MPB5_G lab=dis_i}
C {lab_pin.sym} 20 1770 0 0 {name=l_MPB5_S lab=VDD}
C {lab_pin.sym} 20 1800 0 0 {name=l_MPB5_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MNB5
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1770 0 0 {name=l_MNB5_D lab=DIS_B}
C {lab_pin.sym} 180 1800 0 1 {name=l_MNB5_G lab=dis_i}
C {lab_pin.sym} 220 1830 0 0 {name=l_MNB5_S lab=VSS}
C {lab_pin.sym} 220 1800 0 0 {name=l_MNB5_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPB6
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 1830 0 0 {name=l_MPB6_D lab=DIS}
C {lab_pin.sym} 380 1800 0 1 {name=l_MPB6_G lab=DIS_B}
C {lab_pin.sym} 420 1770 0 0 {name=l_MPB6_S lab=VDD}
C {lab_pin.sym} 420 1800 0 0 {name=l_MPB6_B lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNB6
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1770 0 0 {name=l_MNB6_D lab=DIS}
C {lab_pin.sym} 580 1800 0 1 {name=l_MNB6_G lab=DIS_B}
C {lab_pin.sym} 620 1830 0 0 {name=l_MNB6_S lab=VSS}
C {lab_pin.sym} 620 1800 0 0 {name=l_MNB6_B lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p0 lab=CLK}
C {opin.sym} -200 60 0 0 {name=p1 lab=PRE_B}
C {opin.sym} -200 120 0 0 {name=p2 lab=EVAL}
C {opin.sym} -200 180 0 0 {name=p3 lab=DIS}
C {opin.sym} -200 240 0 0 {name=p4 lab=DIS_B}
C {iopin.sym} -200 300 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 360 0 0 {name=p6 lab=VSS}

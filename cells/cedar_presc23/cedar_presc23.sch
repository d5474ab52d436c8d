v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cedar_presc23_ctl.sym} 0 0 0 0 {name=xctl}
C {lab_pin.sym} -80 -45 0 1 {name=l_xctl_CLK_-80_-45 lab=CLK}
C {lab_pin.sym} -80 -15 0 1 {name=l_xctl_MC_-80_-15 lab=MC}
C {lab_pin.sym} -80 15 0 1 {name=l_xctl_A_-80_15 lab=A}
C {lab_pin.sym} -80 45 0 1 {name=l_xctl_Q_-80_45 lab=Q}
C {lab_pin.sym} 80 -45 0 0 {name=l_xctl_DB_80_-45 lab=DB}
C {lab_pin.sym} 80 -15 0 0 {name=l_xctl_YB_80_-15 lab=YB}
C {lab_pin.sym} 0 -90 0 0 {name=l_xctl_VDD_0_-90 lab=VDD}
C {lab_pin.sym} 0 90 0 0 {name=l_xctl_VSS_0_90 lab=VSS}
C {cedar_tspc_dff.sym} 300 0 0 0 {name=xfb}
C {lab_pin.sym} 220 -20 0 1 {name=l_xfb_CLK_-80_-20 lab=CLK}
C {lab_pin.sym} 220 20 0 1 {name=l_xfb_DB_-80_20 lab=DB}
C {lab_pin.sym} 380 -20 0 0 {name=l_xfb_Q_80_-20 lab=Q}
C {lab_pin.sym} 300 -70 0 0 {name=l_xfb_VDD_0_-70 lab=VDD}
C {lab_pin.sym} 300 70 0 0 {name=l_xfb_VSS_0_70 lab=VSS}
C {cedar_tspc_dff.sym} 600 0 0 0 {name=xfa}
C {lab_pin.sym} 520 -20 0 1 {name=l_xfa_CLK_-80_-20 lab=CLK}
C {lab_pin.sym} 520 20 0 1 {name=l_xfa_Q_-80_20 lab=Q}
C {lab_pin.sym} 680 -20 0 0 {name=l_xfa_A_80_-20 lab=A}
C {lab_pin.sym} 600 -70 0 0 {name=l_xfa_VDD_0_-70 lab=VDD}
C {lab_pin.sym} 600 70 0 0 {name=l_xfa_VSS_0_70 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p0 lab=CLK}
C {ipin.sym} -300 60 0 0 {name=p1 lab=MC}
C {opin.sym} -300 120 0 0 {name=p2 lab=Q}
C {iopin.sym} -300 180 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 240 0 0 {name=p4 lab=VSS}

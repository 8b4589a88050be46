v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=WBL}
C {iopin.sym} 0 30 0 0 {name=p2 lab=WBLB}
C {ipin.sym} 0 60 0 0 {name=p3 lab=WWL}
C {ipin.sym} 0 90 0 0 {name=p4 lab=RWL}
C {iopin.sym} 0 120 0 0 {name=p5 lab=RBL}
C {iopin.sym} 0 150 0 0 {name=p6 lab=SL}
C {iopin.sym} 0 180 0 0 {name=p7 lab=Q}
C {iopin.sym} 0 210 0 0 {name=p8 lab=QB}
C {iopin.sym} 0 240 0 0 {name=p9 lab=VDD}
C {iopin.sym} 0 270 0 0 {name=p10 lab=VSS}
T {storage nodes as ports, so that a column can load them with their wire} 40 300 0 0 0.2 0.2 {}
T {storage} 480 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MPU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l1 lab=Q}
C {lab_pin.sym} 540 0 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 580 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 580 0 0 1 {name=l4 lab=VDD}
T {weak, loses to access} 520 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MPD1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l5 lab=Q}
C {lab_pin.sym} 540 160 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 580 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 160 0 1 {name=l8 lab=VSS}
T {holds the low node} 520 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=MPU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l9 lab=QB}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 840 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 840 0 0 1 {name=l12 lab=VDD}
T {weak, loses to access} 780 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 160 0 0 {name=MPD2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 130 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 800 160 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 840 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 840 160 0 1 {name=l16 lab=VSS}
T {holds the low node} 780 202 0 0 0.2 0.2 {}
T {write access} 220 60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l17 lab=WBL}
C {lab_pin.sym} 280 160 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} 320 190 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 320 160 0 1 {name=l20 lab=VSS}
T {beats pull-up on write} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=MA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l21 lab=WBLB}
C {lab_pin.sym} 1060 160 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} 1100 190 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 1100 160 0 1 {name=l24 lab=VSS}
T {beats pull-up on write} 1040 202 0 0 0.2 0.2 {}
T {read port} 1260 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l25 lab=RBL}
C {lab_pin.sym} 1320 0 0 0 {name=l26 lab=RWL}
C {lab_pin.sym} 1360 30 0 1 {name=l27 lab=RS}
C {lab_pin.sym} 1360 0 0 1 {name=l28 lab=VSS}
T {one of 16 cells, read current} 1300 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 160 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 130 0 1 {name=l29 lab=RS}
C {lab_pin.sym} 1320 160 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 1360 190 0 1 {name=l31 lab=SL}
C {lab_pin.sym} 1360 160 0 1 {name=l32 lab=VSS}
T {read stack, gate on QB} 1300 202 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=SL}
C {ipin.sym} 0 30 0 0 {name=p2 lab=CS}
C {ipin.sym} 0 60 0 0 {name=p3 lab=SDE}
C {iopin.sym} 0 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p5 lab=VSS}
T {select OR} 220 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=NA}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=CS}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {NOR pull-up, series pair} 260 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l5 lab=NSEL}
C {lab_pin.sym} 280 160 0 0 {name=l6 lab=SDE}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=NA}
C {lab_pin.sym} 320 160 0 1 {name=l8 lab=VDD}
T {NOR pull-up, series pair} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l9 lab=NSEL}
C {lab_pin.sym} 280 320 0 0 {name=l10 lab=CS}
C {lab_pin.sym} 320 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 320 0 1 {name=l12 lab=VSS}
T {NOR pull-down, minimum} 260 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=MA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 290 0 1 {name=l13 lab=NSEL}
C {lab_pin.sym} 540 320 0 0 {name=l14 lab=SDE}
C {lab_pin.sym} 580 350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 580 320 0 1 {name=l16 lab=VSS}
T {NOR pull-down, minimum} 520 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 160 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 190 0 1 {name=l17 lab=SEL}
C {lab_pin.sym} 800 160 0 0 {name=l18 lab=NSEL}
C {lab_pin.sym} 840 130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 840 160 0 1 {name=l20 lab=VDD}
T {OR output, drives M2} 780 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 320 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l21 lab=SEL}
C {lab_pin.sym} 800 320 0 0 {name=l22 lab=NSEL}
C {lab_pin.sym} 840 350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 840 320 0 1 {name=l24 lab=VSS}
T {OR output, minimum} 780 362 0 0 0.2 0.2 {}
T {sourceline} 1000 60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l25 lab=SL}
C {lab_pin.sym} 1060 320 0 0 {name=l26 lab=SEL}
C {lab_pin.sym} 1100 350 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1100 320 0 1 {name=l28 lab=VSS}
T {holds selected SL at ground} 1040 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1060 160 0 0 {name=l30 lab=NSEL}
C {lab_pin.sym} 1100 190 0 1 {name=l31 lab=SL}
C {lab_pin.sym} 1100 160 0 1 {name=l32 lab=VSS}
T {parks idle SL at VDD-Vth} 1040 202 0 0 0.2 0.2 {}

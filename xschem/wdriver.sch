v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=D}
C {ipin.sym} 0 30 0 0 {name=p2 lab=EN}
C {opin.sym} 0 60 0 0 {name=p3 lab=WBL}
C {opin.sym} 0 90 0 0 {name=p4 lab=WBLB}
C {iopin.sym} 0 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 150 0 0 {name=p6 lab=VSS}
T {enable} 220 60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=ME1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 280 160 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 160 0 1 {name=l4 lab=VDD}
T {local ENB, light load} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=ME2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 280 320 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 320 0 1 {name=l8 lab=VSS}
T {local ENB, minimum} 260 362 0 0 0.2 0.2 {}
T {data latch} 480 60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=MT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 290 0 1 {name=l9 lab=D}
C {lab_pin.sym} 540 320 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 580 350 0 1 {name=l11 lab=LN}
C {lab_pin.sym} 580 320 0 1 {name=l12 lab=VSS}
T {latch input, open while EN} 520 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 160 0 0 {name=MT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l13 lab=D}
C {lab_pin.sym} 540 160 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 580 130 0 1 {name=l15 lab=LN}
C {lab_pin.sym} 580 160 0 1 {name=l16 lab=VDD}
T {latch input, open while EN} 520 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 160 0 0 {name=MX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 190 0 1 {name=l17 lab=X}
C {lab_pin.sym} 800 160 0 0 {name=l18 lab=LN}
C {lab_pin.sym} 840 130 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 840 160 0 1 {name=l20 lab=VDD}
T {latch inverter, drives X} 780 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 320 0 0 {name=MX2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l21 lab=X}
C {lab_pin.sym} 800 320 0 0 {name=l22 lab=LN}
C {lab_pin.sym} 840 350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 840 320 0 1 {name=l24 lab=VSS}
T {latch inverter, drives X} 780 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l25 lab=F1}
C {lab_pin.sym} 1060 0 0 0 {name=l26 lab=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1100 0 0 1 {name=l28 lab=VDD}
T {weak feedback, minimum size} 1040 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=MF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l29 lab=LN}
C {lab_pin.sym} 1060 160 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 1100 130 0 1 {name=l31 lab=F1}
C {lab_pin.sym} 1100 160 0 1 {name=l32 lab=VDD}
T {clocked off while EN} 1040 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l33 lab=LN}
C {lab_pin.sym} 1060 320 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 1100 350 0 1 {name=l35 lab=F2}
C {lab_pin.sym} 1100 320 0 1 {name=l36 lab=VSS}
T {clocked off while EN} 1040 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 480 0 0 {name=MF4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l37 lab=F2}
C {lab_pin.sym} 1060 480 0 0 {name=l38 lab=X}
C {lab_pin.sym} 1100 510 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1100 480 0 1 {name=l40 lab=VSS}
T {weak feedback, minimum size} 1040 522 0 0 0.2 0.2 {}
T {bitline drivers} 1260 60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 160 0 0 {name=MD1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 190 0 1 {name=l41 lab=WBL}
C {lab_pin.sym} 1320 160 0 0 {name=l42 lab=X}
C {lab_pin.sym} 1360 130 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1360 160 0 1 {name=l44 lab=VDD}
T {full-swing WBL pull-up} 1300 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 320 0 0 {name=MD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 290 0 1 {name=l45 lab=WBL}
C {lab_pin.sym} 1320 320 0 0 {name=l46 lab=X}
C {lab_pin.sym} 1360 350 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1360 320 0 1 {name=l48 lab=VSS}
T {full-swing WBL pull-down} 1300 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 160 0 0 {name=MD3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l49 lab=WBLB}
C {lab_pin.sym} 1580 160 0 0 {name=l50 lab=LN}
C {lab_pin.sym} 1620 130 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1620 160 0 1 {name=l52 lab=VDD}
T {full-swing WBLB pull-up} 1560 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MD4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l53 lab=WBLB}
C {lab_pin.sym} 1580 320 0 0 {name=l54 lab=LN}
C {lab_pin.sym} 1620 350 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1620 320 0 1 {name=l56 lab=VSS}
T {full-swing WBLB pull-down} 1560 362 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=PA}
C {ipin.sym} 0 30 0 0 {name=p2 lab=PB}
C {ipin.sym} 0 60 0 0 {name=p3 lab=EN}
C {opin.sym} 0 90 0 0 {name=p4 lab=RWL}
C {iopin.sym} 0 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=NB}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=PA}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {NAND3 pull-up, parallel} 260 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 580 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=VDD}
T {NAND3 pull-up, parallel} 520 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l9 lab=NB}
C {lab_pin.sym} 800 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 840 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 840 0 0 1 {name=l12 lab=VDD}
T {NAND3 pull-up, parallel} 780 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MN4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 280 160 0 0 {name=l14 lab=PA}
C {lab_pin.sym} 320 190 0 1 {name=l15 lab=K1}
C {lab_pin.sym} 320 160 0 1 {name=l16 lab=VSS}
T {three-high stack, 1.5x width} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MN5 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l17 lab=K1}
C {lab_pin.sym} 280 320 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 320 350 0 1 {name=l19 lab=K2}
C {lab_pin.sym} 320 320 0 1 {name=l20 lab=VSS}
T {three-high stack, 1.5x width} 260 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MN6 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l21 lab=K2}
C {lab_pin.sym} 280 480 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 320 510 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 480 0 1 {name=l24 lab=VSS}
T {three-high stack, 1.5x width} 260 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MD1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l25 lab=RWL}
C {lab_pin.sym} 1060 0 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1100 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1100 0 0 1 {name=l28 lab=VDD}
T {drives 16 cells} 1040 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=MD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l29 lab=RWL}
C {lab_pin.sym} 1060 160 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1100 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1100 160 0 1 {name=l32 lab=VSS}
T {drives 16 cells} 1040 202 0 0 0.2 0.2 {}

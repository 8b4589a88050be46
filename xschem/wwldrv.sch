v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=ROWB}
C {ipin.sym} 0 30 0 0 {name=p2 lab=CSB}
C {opin.sym} 0 60 0 0 {name=p3 lab=WWL}
C {iopin.sym} 0 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=K1}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=ROWB}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {series pair, drives four cells} 260 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l5 lab=WWL}
C {lab_pin.sym} 280 160 0 0 {name=l6 lab=CSB}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=K1}
C {lab_pin.sym} 320 160 0 1 {name=l8 lab=VDD}
T {series pair, drives four cells} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l9 lab=WWL}
C {lab_pin.sym} 280 320 0 0 {name=l10 lab=ROWB}
C {lab_pin.sym} 320 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 320 0 1 {name=l12 lab=VSS}
T {NOR pull-down, either input} 260 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 290 0 1 {name=l13 lab=WWL}
C {lab_pin.sym} 540 320 0 0 {name=l14 lab=CSB}
C {lab_pin.sym} 580 350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 580 320 0 1 {name=l16 lab=VSS}
T {NOR pull-down, either input} 520 362 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=PA}
C {ipin.sym} 0 30 0 0 {name=p2 lab=PB}
C {opin.sym} 0 60 0 0 {name=p3 lab=ROWB}
C {iopin.sym} 0 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=ROWB}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=PA}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {drives four wordline drivers} 260 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=ROWB}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 580 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=VDD}
T {drives four wordline drivers} 520 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l9 lab=ROWB}
C {lab_pin.sym} 280 160 0 0 {name=l10 lab=PA}
C {lab_pin.sym} 320 190 0 1 {name=l11 lab=K1}
C {lab_pin.sym} 320 160 0 1 {name=l12 lab=VSS}
T {series pair, fast ROWB fall} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l13 lab=K1}
C {lab_pin.sym} 280 320 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 320 350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 320 0 1 {name=l16 lab=VSS}
T {series pair, fast ROWB fall} 260 362 0 0 0.2 0.2 {}

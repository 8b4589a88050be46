v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=RBL}
C {ipin.sym} 0 30 0 0 {name=p2 lab=PCB}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=RBL}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=PCB}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {restores the 16-cell RBL} 260 42 0 0 0.2 0.2 {}

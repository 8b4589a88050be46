v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=RBL}
C {ipin.sym} 0 30 0 0 {name=p2 lab=SSL}
C {ipin.sym} 0 60 0 0 {name=p3 lab=SSLB}
C {opin.sym} 0 90 0 0 {name=p4 lab=SO}
C {iopin.sym} 0 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 150 0 0 {name=p6 lab=VSS}
T {skewed inverter} 220 60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l1 lab=SN}
C {lab_pin.sym} 280 160 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 160 0 1 {name=l4 lab=VDD}
T {strong, trip above VDD/2} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MS2 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l5 lab=SN}
C {lab_pin.sym} 280 320 0 0 {name=l6 lab=RBL}
C {lab_pin.sym} 320 350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 320 0 1 {name=l8 lab=VSS}
T {weak, long L skews trip} 260 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 160 0 0 {name=MPK l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l9 lab=RBL}
C {lab_pin.sym} 540 160 0 0 {name=l10 lab=SN}
C {lab_pin.sym} 580 130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 160 0 1 {name=l12 lab=VDD}
T {weak keeper, covers RBL leakage} 520 202 0 0 0.2 0.2 {}
T {latch} 740 60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 320 0 0 {name=MT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l13 lab=SN}
C {lab_pin.sym} 800 320 0 0 {name=l14 lab=SSL}
C {lab_pin.sym} 840 350 0 1 {name=l15 lab=LN}
C {lab_pin.sym} 840 320 0 1 {name=l16 lab=VSS}
T {latch input, open while SSL} 780 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 160 0 0 {name=MT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 190 0 1 {name=l17 lab=SN}
C {lab_pin.sym} 800 160 0 0 {name=l18 lab=SSLB}
C {lab_pin.sym} 840 130 0 1 {name=l19 lab=LN}
C {lab_pin.sym} 840 160 0 1 {name=l20 lab=VDD}
T {latch input, open while SSL} 780 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=MO1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l21 lab=SO}
C {lab_pin.sym} 1060 160 0 0 {name=l22 lab=LN}
C {lab_pin.sym} 1100 130 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1100 160 0 1 {name=l24 lab=VDD}
T {drives SO to output mux} 1040 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l25 lab=SO}
C {lab_pin.sym} 1060 320 0 0 {name=l26 lab=LN}
C {lab_pin.sym} 1100 350 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1100 320 0 1 {name=l28 lab=VSS}
T {SO pull-down, 2:1 ratio} 1040 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 30 0 1 {name=l29 lab=F1}
C {lab_pin.sym} 1320 0 0 0 {name=l30 lab=SO}
C {lab_pin.sym} 1360 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1360 0 0 1 {name=l32 lab=VDD}
T {weak feedback, minimum size} 1300 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 160 0 0 {name=MF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 190 0 1 {name=l33 lab=LN}
C {lab_pin.sym} 1320 160 0 0 {name=l34 lab=SSL}
C {lab_pin.sym} 1360 130 0 1 {name=l35 lab=F1}
C {lab_pin.sym} 1360 160 0 1 {name=l36 lab=VDD}
T {clocked off while SSL} 1300 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 320 0 0 {name=MF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 290 0 1 {name=l37 lab=LN}
C {lab_pin.sym} 1320 320 0 0 {name=l38 lab=SSLB}
C {lab_pin.sym} 1360 350 0 1 {name=l39 lab=F2}
C {lab_pin.sym} 1360 320 0 1 {name=l40 lab=VSS}
T {clocked off while SSL} 1300 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 480 0 0 {name=MF4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 450 0 1 {name=l41 lab=F2}
C {lab_pin.sym} 1320 480 0 0 {name=l42 lab=SO}
C {lab_pin.sym} 1360 510 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1360 480 0 1 {name=l44 lab=VSS}
T {weak feedback, minimum size} 1300 522 0 0 0.2 0.2 {}
T {local wire of the three driven nodes, as extracted from the drawn column's sense stage (SN 1.15 fF, LN 1.61 fF,
SO 1.22 fF), for the schematic columns: without it the latch regenerated through device capacitance
alone and Gear stopped as LN and SO switched at ss, 1.0 V (doc/failures/pattern_lowv_stop.rst).
The drawn column carries its own extraction, so LVS leaves these out (lvs_ignore)} 220 600 0 0 0.25 0.25 {}
C {capa.sym} 300 800 0 0 {name=CW1 m=1 value=1.15f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 300 770 0 0 {name=l45 lab=SN}
C {lab_pin.sym} 300 830 0 0 {name=l46 lab=VSS}
C {capa.sym} 460 800 0 0 {name=CW2 m=1 value=1.61f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 460 770 0 0 {name=l47 lab=LN}
C {lab_pin.sym} 460 830 0 0 {name=l48 lab=VSS}
C {capa.sym} 620 800 0 0 {name=CW3 m=1 value=1.22f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 620 770 0 0 {name=l49 lab=SO}
C {lab_pin.sym} 620 830 0 0 {name=l50 lab=VSS}

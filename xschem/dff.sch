v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=D}
C {ipin.sym} 0 30 0 0 {name=p2 lab=CK}
C {ipin.sym} 0 60 0 0 {name=p3 lab=CKB}
C {opin.sym} 0 90 0 0 {name=p4 lab=Q}
C {iopin.sym} 0 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 150 0 0 {name=p6 lab=VSS}
T {master} 220 60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MT1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l1 lab=D}
C {lab_pin.sym} 280 320 0 0 {name=l2 lab=CKB}
C {lab_pin.sym} 320 350 0 1 {name=l3 lab=M}
C {lab_pin.sym} 320 320 0 1 {name=l4 lab=VSS}
T {master input, open while CK low} 260 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MT2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l5 lab=D}
C {lab_pin.sym} 280 160 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=M}
C {lab_pin.sym} 320 160 0 1 {name=l8 lab=VDD}
T {master input, open while CK low} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 160 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l9 lab=MB}
C {lab_pin.sym} 540 160 0 0 {name=l10 lab=M}
C {lab_pin.sym} 580 130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 160 0 1 {name=l12 lab=VDD}
T {master inverter, drives slave} 520 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 320 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 290 0 1 {name=l13 lab=MB}
C {lab_pin.sym} 540 320 0 0 {name=l14 lab=M}
C {lab_pin.sym} 580 350 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 580 320 0 1 {name=l16 lab=VSS}
T {master inverter, drives slave} 520 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l17 lab=F}
C {lab_pin.sym} 800 0 0 0 {name=l18 lab=MB}
C {lab_pin.sym} 840 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 840 0 0 1 {name=l20 lab=VDD}
T {weak feedback, minimum size} 780 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 160 0 0 {name=MF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 190 0 1 {name=l21 lab=M}
C {lab_pin.sym} 800 160 0 0 {name=l22 lab=CKB}
C {lab_pin.sym} 840 130 0 1 {name=l23 lab=F}
C {lab_pin.sym} 840 160 0 1 {name=l24 lab=VDD}
T {master holds while CK high} 780 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 320 0 0 {name=MF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l25 lab=M}
C {lab_pin.sym} 800 320 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 840 350 0 1 {name=l27 lab=F}
C {lab_pin.sym} 840 320 0 1 {name=l28 lab=VSS}
T {master holds while CK high} 780 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 480 0 0 {name=MF4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 450 0 1 {name=l29 lab=F}
C {lab_pin.sym} 800 480 0 0 {name=l30 lab=MB}
C {lab_pin.sym} 840 510 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 840 480 0 1 {name=l32 lab=VSS}
T {weak feedback, minimum size} 780 522 0 0 0.2 0.2 {}
T {slave} 1000 60 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MT3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 1 {name=l33 lab=MB}
C {lab_pin.sym} 1060 320 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 1100 350 0 1 {name=l35 lab=S}
C {lab_pin.sym} 1100 320 0 1 {name=l36 lab=VSS}
T {slave input, open while CK high} 1040 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=MT4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l37 lab=MB}
C {lab_pin.sym} 1060 160 0 0 {name=l38 lab=CKB}
C {lab_pin.sym} 1100 130 0 1 {name=l39 lab=S}
C {lab_pin.sym} 1100 160 0 1 {name=l40 lab=VDD}
T {slave input, open while CK high} 1040 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 160 0 0 {name=MI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 190 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 1320 160 0 0 {name=l42 lab=S}
C {lab_pin.sym} 1360 130 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1360 160 0 1 {name=l44 lab=VDD}
T {drives Q load} 1300 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 320 0 0 {name=MI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 290 0 1 {name=l45 lab=Q}
C {lab_pin.sym} 1320 320 0 0 {name=l46 lab=S}
C {lab_pin.sym} 1360 350 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1360 320 0 1 {name=l48 lab=VSS}
T {drives Q load} 1300 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l49 lab=G}
C {lab_pin.sym} 1580 0 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 1620 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l52 lab=VDD}
T {weak feedback, minimum size} 1560 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 160 0 0 {name=MG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 1 {name=l53 lab=S}
C {lab_pin.sym} 1580 160 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 1620 130 0 1 {name=l55 lab=G}
C {lab_pin.sym} 1620 160 0 1 {name=l56 lab=VDD}
T {slave holds while CK low} 1560 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=MG3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l57 lab=S}
C {lab_pin.sym} 1580 320 0 0 {name=l58 lab=CKB}
C {lab_pin.sym} 1620 350 0 1 {name=l59 lab=G}
C {lab_pin.sym} 1620 320 0 1 {name=l60 lab=VSS}
T {slave holds while CK low} 1560 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MG4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l61 lab=G}
C {lab_pin.sym} 1580 480 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 1620 510 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 480 0 1 {name=l64 lab=VSS}
T {weak feedback, minimum size} 1560 522 0 0 0.2 0.2 {}
T {Each hold gate is an inverter (F, G) and a transmission gate, so no node of a loop floats while
its latch is open. As clocked inverters their middle nodes floated at 0 C, held only by leakage
and kicked past the rails by the clocks (doc/failures/ff_cold_stop.rst).} 220 -160 0 0 0.25 0.25 {}
T {local wire of the master and slave nodes, about 5 um at 0.2 fF/um: without it the master
followed an input edge through device capacitance alone and Gear stopped there at ff, 1.32 V, 0 C
(doc/failures/ff_cold_stop.rst)} 220 700 0 0 0.25 0.25 {}
C {capa.sym} 300 900 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 870 0 0 {name=l65 lab=M}
C {lab_pin.sym} 300 930 0 0 {name=l66 lab=VSS}
C {capa.sym} 460 900 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 870 0 0 {name=l67 lab=MB}
C {lab_pin.sym} 460 930 0 0 {name=l68 lab=VSS}
C {capa.sym} 620 900 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 870 0 0 {name=l69 lab=S}
C {lab_pin.sym} 620 930 0 0 {name=l70 lab=VSS}

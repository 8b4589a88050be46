v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=I0}
C {ipin.sym} 0 30 0 0 {name=p2 lab=I1}
C {ipin.sym} 0 60 0 0 {name=p3 lab=I2}
C {ipin.sym} 0 90 0 0 {name=p4 lab=I3}
C {ipin.sym} 0 120 0 0 {name=p5 lab=S0}
C {ipin.sym} 0 150 0 0 {name=p6 lab=S1}
C {ipin.sym} 0 180 0 0 {name=p7 lab=S2}
C {ipin.sym} 0 210 0 0 {name=p8 lab=S3}
C {ipin.sym} 0 240 0 0 {name=p9 lab=SB0}
C {ipin.sym} 0 270 0 0 {name=p10 lab=SB1}
C {ipin.sym} 0 300 0 0 {name=p11 lab=SB2}
C {ipin.sym} 0 330 0 0 {name=p12 lab=SB3}
C {ipin.sym} 0 360 0 0 {name=p13 lab=SLAT}
C {ipin.sym} 0 390 0 0 {name=p14 lab=SLATB}
C {opin.sym} 0 420 0 0 {name=p15 lab=DOUT}
C {iopin.sym} 0 450 0 0 {name=p16 lab=VDD}
C {iopin.sym} 0 480 0 0 {name=p17 lab=VSS}
T {column mux} 220 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MT01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l1 lab=I0}
C {lab_pin.sym} 280 160 0 0 {name=l2 lab=S0}
C {lab_pin.sym} 320 190 0 1 {name=l3 lab=M}
C {lab_pin.sym} 320 160 0 1 {name=l4 lab=VSS}
T {4:1 mux pass gate} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MT02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=I0}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=SB0}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=M}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {4:1 mux pass gate} 260 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MT11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l9 lab=I1}
C {lab_pin.sym} 280 480 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 320 510 0 1 {name=l11 lab=M}
C {lab_pin.sym} 320 480 0 1 {name=l12 lab=VSS}
T {4:1 mux pass gate} 260 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MT12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l13 lab=I1}
C {lab_pin.sym} 280 320 0 0 {name=l14 lab=SB1}
C {lab_pin.sym} 320 290 0 1 {name=l15 lab=M}
C {lab_pin.sym} 320 320 0 1 {name=l16 lab=VDD}
T {4:1 mux pass gate} 260 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MT21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l17 lab=I2}
C {lab_pin.sym} 280 800 0 0 {name=l18 lab=S2}
C {lab_pin.sym} 320 830 0 1 {name=l19 lab=M}
C {lab_pin.sym} 320 800 0 1 {name=l20 lab=VSS}
T {4:1 mux pass gate} 260 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=MT22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l21 lab=I2}
C {lab_pin.sym} 280 640 0 0 {name=l22 lab=SB2}
C {lab_pin.sym} 320 610 0 1 {name=l23 lab=M}
C {lab_pin.sym} 320 640 0 1 {name=l24 lab=VDD}
T {4:1 mux pass gate} 260 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1120 0 0 {name=MT31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1090 0 1 {name=l25 lab=I3}
C {lab_pin.sym} 280 1120 0 0 {name=l26 lab=S3}
C {lab_pin.sym} 320 1150 0 1 {name=l27 lab=M}
C {lab_pin.sym} 320 1120 0 1 {name=l28 lab=VSS}
T {4:1 mux pass gate} 260 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=MT32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 1 {name=l29 lab=I3}
C {lab_pin.sym} 280 960 0 0 {name=l30 lab=SB3}
C {lab_pin.sym} 320 930 0 1 {name=l31 lab=M}
C {lab_pin.sym} 320 960 0 1 {name=l32 lab=VDD}
T {4:1 mux pass gate} 260 1002 0 0 0.2 0.2 {}
T {output latch} 480 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 640 0 0 {name=ML1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 610 0 1 {name=l33 lab=M}
C {lab_pin.sym} 540 640 0 0 {name=l34 lab=SLAT}
C {lab_pin.sym} 580 670 0 1 {name=l35 lab=L}
C {lab_pin.sym} 580 640 0 1 {name=l36 lab=VSS}
T {latch input, open while SLAT} 520 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 480 0 0 {name=ML2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 510 0 1 {name=l37 lab=M}
C {lab_pin.sym} 540 480 0 0 {name=l38 lab=SLATB}
C {lab_pin.sym} 580 450 0 1 {name=l39 lab=L}
C {lab_pin.sym} 580 480 0 1 {name=l40 lab=VDD}
T {latch input, open while SLAT} 520 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 480 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 510 0 1 {name=l41 lab=LB}
C {lab_pin.sym} 800 480 0 0 {name=l42 lab=L}
C {lab_pin.sym} 840 450 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 840 480 0 1 {name=l44 lab=VDD}
T {latch inverter, drives LB} 780 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 640 0 0 {name=MI2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 610 0 1 {name=l45 lab=LB}
C {lab_pin.sym} 800 640 0 0 {name=l46 lab=L}
C {lab_pin.sym} 840 670 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 840 640 0 1 {name=l48 lab=VSS}
T {latch inverter, drives LB} 780 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=MF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 350 0 1 {name=l49 lab=F1}
C {lab_pin.sym} 1060 320 0 0 {name=l50 lab=LB}
C {lab_pin.sym} 1100 290 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1100 320 0 1 {name=l52 lab=VDD}
T {weak feedback, minimum size} 1040 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=MF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l53 lab=L}
C {lab_pin.sym} 1060 480 0 0 {name=l54 lab=SLAT}
C {lab_pin.sym} 1100 450 0 1 {name=l55 lab=F1}
C {lab_pin.sym} 1100 480 0 1 {name=l56 lab=VDD}
T {clocked off while SLAT} 1040 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 640 0 0 {name=MF3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 610 0 1 {name=l57 lab=L}
C {lab_pin.sym} 1060 640 0 0 {name=l58 lab=SLATB}
C {lab_pin.sym} 1100 670 0 1 {name=l59 lab=F2}
C {lab_pin.sym} 1100 640 0 1 {name=l60 lab=VSS}
T {clocked off while SLAT} 1040 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MF4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l61 lab=F2}
C {lab_pin.sym} 1060 800 0 0 {name=l62 lab=LB}
C {lab_pin.sym} 1100 830 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1100 800 0 1 {name=l64 lab=VSS}
T {weak feedback, minimum size} 1040 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 480 0 0 {name=MD1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 510 0 1 {name=l65 lab=DOUT}
C {lab_pin.sym} 1320 480 0 0 {name=l66 lab=LB}
C {lab_pin.sym} 1360 450 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1360 480 0 1 {name=l68 lab=VDD}
T {drives the DOUT pin} 1300 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 640 0 0 {name=MD2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 610 0 1 {name=l69 lab=DOUT}
C {lab_pin.sym} 1320 640 0 0 {name=l70 lab=LB}
C {lab_pin.sym} 1360 670 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1360 640 0 1 {name=l72 lab=VSS}
T {drives the DOUT pin} 1300 682 0 0 0.2 0.2 {}
T {local wire of the mux node and the latch loop, about 5 um at 0.2 fF/um: without it the latch
regenerated through device capacitance alone and Gear stopped as M switched at ss, 1.0 V
(doc/failures/pattern_lowv_stop.rst)} 220 1300 0 0 0.25 0.25 {}
C {capa.sym} 300 1500 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1470 0 0 {name=l73 lab=M}
C {lab_pin.sym} 300 1530 0 0 {name=l74 lab=VSS}
C {capa.sym} 460 1500 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 1470 0 0 {name=l75 lab=L}
C {lab_pin.sym} 460 1530 0 0 {name=l76 lab=VSS}
C {capa.sym} 620 1500 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 620 1470 0 0 {name=l77 lab=LB}
C {lab_pin.sym} 620 1530 0 0 {name=l78 lab=VSS}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A0}
C {ipin.sym} 0 30 0 0 {name=p2 lab=A1}
C {opin.sym} 0 60 0 0 {name=p3 lab=Y0}
C {opin.sym} 0 90 0 0 {name=p4 lab=Y1}
C {opin.sym} 0 120 0 0 {name=p5 lab=Y2}
C {opin.sym} 0 150 0 0 {name=p6 lab=Y3}
C {iopin.sym} 0 180 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 210 0 0 {name=p8 lab=VSS}
T {address complements} 220 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=A0B}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {address complement, light load} 260 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l5 lab=A0B}
C {lab_pin.sym} 280 160 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 320 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 160 0 1 {name=l8 lab=VSS}
T {address complement, minimum} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l9 lab=A1B}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 580 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=VDD}
T {address complement, light load} 520 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l13 lab=A1B}
C {lab_pin.sym} 540 160 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 580 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 580 160 0 1 {name=l16 lab=VSS}
T {address complement, minimum} 520 202 0 0 0.2 0.2 {}
T {Y0} 740 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 480 0 0 {name=MN01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 510 0 1 {name=l17 lab=N0}
C {lab_pin.sym} 800 480 0 0 {name=l18 lab=A0B}
C {lab_pin.sym} 840 450 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 840 480 0 1 {name=l20 lab=VDD}
T {NAND2 pull-up, parallel} 780 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=MN02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l21 lab=N0}
C {lab_pin.sym} 1060 480 0 0 {name=l22 lab=A1B}
C {lab_pin.sym} 1100 450 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1100 480 0 1 {name=l24 lab=VDD}
T {NAND2 pull-up, parallel} 1040 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 640 0 0 {name=MN03 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 610 0 1 {name=l25 lab=N0}
C {lab_pin.sym} 800 640 0 0 {name=l26 lab=A0B}
C {lab_pin.sym} 840 670 0 1 {name=l27 lab=K0}
C {lab_pin.sym} 840 640 0 1 {name=l28 lab=VSS}
T {series pair, doubled width} 780 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=MN04 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l29 lab=K0}
C {lab_pin.sym} 800 800 0 0 {name=l30 lab=A1B}
C {lab_pin.sym} 840 830 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 840 800 0 1 {name=l32 lab=VSS}
T {series pair, doubled width} 780 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 480 0 0 {name=MY01 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 510 0 1 {name=l33 lab=Y0}
C {lab_pin.sym} 1320 480 0 0 {name=l34 lab=N0}
C {lab_pin.sym} 1360 450 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1360 480 0 1 {name=l36 lab=VDD}
T {drives four rows plus wire} 1300 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 640 0 0 {name=MY02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 610 0 1 {name=l37 lab=Y0}
C {lab_pin.sym} 1320 640 0 0 {name=l38 lab=N0}
C {lab_pin.sym} 1360 670 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1360 640 0 1 {name=l40 lab=VSS}
T {output pull-down, 2:1 ratio} 1300 682 0 0 0.2 0.2 {}
T {Y1} 740 1020 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1120 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1150 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 800 1120 0 0 {name=l42 lab=A0}
C {lab_pin.sym} 840 1090 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 840 1120 0 1 {name=l44 lab=VDD}
T {NAND2 pull-up, parallel} 780 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1120 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1150 0 1 {name=l45 lab=N1}
C {lab_pin.sym} 1060 1120 0 0 {name=l46 lab=A1B}
C {lab_pin.sym} 1100 1090 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1100 1120 0 1 {name=l48 lab=VDD}
T {NAND2 pull-up, parallel} 1040 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1280 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1250 0 1 {name=l49 lab=N1}
C {lab_pin.sym} 800 1280 0 0 {name=l50 lab=A0}
C {lab_pin.sym} 840 1310 0 1 {name=l51 lab=K1}
C {lab_pin.sym} 840 1280 0 1 {name=l52 lab=VSS}
T {series pair, doubled width} 780 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1440 0 0 {name=MN14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1410 0 1 {name=l53 lab=K1}
C {lab_pin.sym} 800 1440 0 0 {name=l54 lab=A1B}
C {lab_pin.sym} 840 1470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 840 1440 0 1 {name=l56 lab=VSS}
T {series pair, doubled width} 780 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1120 0 0 {name=MY11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1150 0 1 {name=l57 lab=Y1}
C {lab_pin.sym} 1320 1120 0 0 {name=l58 lab=N1}
C {lab_pin.sym} 1360 1090 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1360 1120 0 1 {name=l60 lab=VDD}
T {drives four rows plus wire} 1300 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1280 0 0 {name=MY12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1250 0 1 {name=l61 lab=Y1}
C {lab_pin.sym} 1320 1280 0 0 {name=l62 lab=N1}
C {lab_pin.sym} 1360 1310 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1360 1280 0 1 {name=l64 lab=VSS}
T {output pull-down, 2:1 ratio} 1300 1322 0 0 0.2 0.2 {}
T {Y2} 740 1660 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1760 0 0 {name=MN21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1790 0 1 {name=l65 lab=N2}
C {lab_pin.sym} 800 1760 0 0 {name=l66 lab=A0B}
C {lab_pin.sym} 840 1730 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 840 1760 0 1 {name=l68 lab=VDD}
T {NAND2 pull-up, parallel} 780 1802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1760 0 0 {name=MN22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 1 {name=l69 lab=N2}
C {lab_pin.sym} 1060 1760 0 0 {name=l70 lab=A1}
C {lab_pin.sym} 1100 1730 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1100 1760 0 1 {name=l72 lab=VDD}
T {NAND2 pull-up, parallel} 1040 1802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1920 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1890 0 1 {name=l73 lab=N2}
C {lab_pin.sym} 800 1920 0 0 {name=l74 lab=A0B}
C {lab_pin.sym} 840 1950 0 1 {name=l75 lab=K2}
C {lab_pin.sym} 840 1920 0 1 {name=l76 lab=VSS}
T {series pair, doubled width} 780 1962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2080 0 0 {name=MN24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2050 0 1 {name=l77 lab=K2}
C {lab_pin.sym} 800 2080 0 0 {name=l78 lab=A1}
C {lab_pin.sym} 840 2110 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 840 2080 0 1 {name=l80 lab=VSS}
T {series pair, doubled width} 780 2122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1760 0 0 {name=MY21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1790 0 1 {name=l81 lab=Y2}
C {lab_pin.sym} 1320 1760 0 0 {name=l82 lab=N2}
C {lab_pin.sym} 1360 1730 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1360 1760 0 1 {name=l84 lab=VDD}
T {drives four rows plus wire} 1300 1802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1920 0 0 {name=MY22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1890 0 1 {name=l85 lab=Y2}
C {lab_pin.sym} 1320 1920 0 0 {name=l86 lab=N2}
C {lab_pin.sym} 1360 1950 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1360 1920 0 1 {name=l88 lab=VSS}
T {output pull-down, 2:1 ratio} 1300 1962 0 0 0.2 0.2 {}
T {Y3} 740 2300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 2400 0 0 {name=MN31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 2430 0 1 {name=l89 lab=N3}
C {lab_pin.sym} 800 2400 0 0 {name=l90 lab=A0}
C {lab_pin.sym} 840 2370 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 840 2400 0 1 {name=l92 lab=VDD}
T {NAND2 pull-up, parallel} 780 2442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2400 0 0 {name=MN32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2430 0 1 {name=l93 lab=N3}
C {lab_pin.sym} 1060 2400 0 0 {name=l94 lab=A1}
C {lab_pin.sym} 1100 2370 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1100 2400 0 1 {name=l96 lab=VDD}
T {NAND2 pull-up, parallel} 1040 2442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2560 0 0 {name=MN33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2530 0 1 {name=l97 lab=N3}
C {lab_pin.sym} 800 2560 0 0 {name=l98 lab=A0}
C {lab_pin.sym} 840 2590 0 1 {name=l99 lab=K3}
C {lab_pin.sym} 840 2560 0 1 {name=l100 lab=VSS}
T {series pair, doubled width} 780 2602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2720 0 0 {name=MN34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2690 0 1 {name=l101 lab=K3}
C {lab_pin.sym} 800 2720 0 0 {name=l102 lab=A1}
C {lab_pin.sym} 840 2750 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 840 2720 0 1 {name=l104 lab=VSS}
T {series pair, doubled width} 780 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2400 0 0 {name=MY31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2430 0 1 {name=l105 lab=Y3}
C {lab_pin.sym} 1320 2400 0 0 {name=l106 lab=N3}
C {lab_pin.sym} 1360 2370 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1360 2400 0 1 {name=l108 lab=VDD}
T {drives four rows plus wire} 1300 2442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2560 0 0 {name=MY32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2530 0 1 {name=l109 lab=Y3}
C {lab_pin.sym} 1320 2560 0 0 {name=l110 lab=N3}
C {lab_pin.sym} 1360 2590 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1360 2560 0 1 {name=l112 lab=VSS}
T {output pull-down, 2:1 ratio} 1300 2602 0 0 0.2 0.2 {}

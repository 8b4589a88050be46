v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A0}
C {ipin.sym} 0 30 0 0 {name=p2 lab=A1}
C {ipin.sym} 0 60 0 0 {name=p3 lab=EN}
C {opin.sym} 0 90 0 0 {name=p4 lab=Y0}
C {opin.sym} 0 120 0 0 {name=p5 lab=Y1}
C {opin.sym} 0 150 0 0 {name=p6 lab=Y2}
C {opin.sym} 0 180 0 0 {name=p7 lab=Y3}
C {opin.sym} 0 210 0 0 {name=p8 lab=YB0}
C {opin.sym} 0 240 0 0 {name=p9 lab=YB1}
C {opin.sym} 0 270 0 0 {name=p10 lab=YB2}
C {opin.sym} 0 300 0 0 {name=p11 lab=YB3}
C {iopin.sym} 0 330 0 0 {name=p12 lab=VDD}
C {iopin.sym} 0 360 0 0 {name=p13 lab=VSS}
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
T {column 0} 740 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 480 0 0 {name=MN01 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 510 0 1 {name=l17 lab=YB0}
C {lab_pin.sym} 800 480 0 0 {name=l18 lab=A0B}
C {lab_pin.sym} 840 450 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 840 480 0 1 {name=l20 lab=VDD}
T {NAND3 pull-up, parallel} 780 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=MN02 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l21 lab=YB0}
C {lab_pin.sym} 1060 480 0 0 {name=l22 lab=A1B}
C {lab_pin.sym} 1100 450 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1100 480 0 1 {name=l24 lab=VDD}
T {NAND3 pull-up, parallel} 1040 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 480 0 0 {name=MN03 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 510 0 1 {name=l25 lab=YB0}
C {lab_pin.sym} 1320 480 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 1360 450 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1360 480 0 1 {name=l28 lab=VDD}
T {NAND3 pull-up, parallel} 1300 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 640 0 0 {name=MN04 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 610 0 1 {name=l29 lab=YB0}
C {lab_pin.sym} 800 640 0 0 {name=l30 lab=A0B}
C {lab_pin.sym} 840 670 0 1 {name=l31 lab=K01}
C {lab_pin.sym} 840 640 0 1 {name=l32 lab=VSS}
T {three-high stack, 1.5x width} 780 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=MN05 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l33 lab=K01}
C {lab_pin.sym} 800 800 0 0 {name=l34 lab=A1B}
C {lab_pin.sym} 840 830 0 1 {name=l35 lab=K02}
C {lab_pin.sym} 840 800 0 1 {name=l36 lab=VSS}
T {three-high stack, 1.5x width} 780 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 960 0 0 {name=MN06 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 930 0 1 {name=l37 lab=K02}
C {lab_pin.sym} 800 960 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 840 990 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 840 960 0 1 {name=l40 lab=VSS}
T {three-high stack, 1.5x width} 780 1002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MY01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 1 {name=l41 lab=Y0}
C {lab_pin.sym} 1580 480 0 0 {name=l42 lab=YB0}
C {lab_pin.sym} 1620 450 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 480 0 1 {name=l44 lab=VDD}
T {drives four column loads} 1560 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=MY02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l45 lab=Y0}
C {lab_pin.sym} 1580 640 0 0 {name=l46 lab=YB0}
C {lab_pin.sym} 1620 670 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 640 0 1 {name=l48 lab=VSS}
T {output pull-down, 2:1 ratio} 1560 682 0 0 0.2 0.2 {}
T {column 1} 740 1180 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1280 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1310 0 1 {name=l49 lab=YB1}
C {lab_pin.sym} 800 1280 0 0 {name=l50 lab=A0}
C {lab_pin.sym} 840 1250 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 840 1280 0 1 {name=l52 lab=VDD}
T {NAND3 pull-up, parallel} 780 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1280 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1310 0 1 {name=l53 lab=YB1}
C {lab_pin.sym} 1060 1280 0 0 {name=l54 lab=A1B}
C {lab_pin.sym} 1100 1250 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1100 1280 0 1 {name=l56 lab=VDD}
T {NAND3 pull-up, parallel} 1040 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1280 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1310 0 1 {name=l57 lab=YB1}
C {lab_pin.sym} 1320 1280 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1360 1250 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1360 1280 0 1 {name=l60 lab=VDD}
T {NAND3 pull-up, parallel} 1300 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1440 0 0 {name=MN14 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1410 0 1 {name=l61 lab=YB1}
C {lab_pin.sym} 800 1440 0 0 {name=l62 lab=A0}
C {lab_pin.sym} 840 1470 0 1 {name=l63 lab=K11}
C {lab_pin.sym} 840 1440 0 1 {name=l64 lab=VSS}
T {three-high stack, 1.5x width} 780 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1600 0 0 {name=MN15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1570 0 1 {name=l65 lab=K11}
C {lab_pin.sym} 800 1600 0 0 {name=l66 lab=A1B}
C {lab_pin.sym} 840 1630 0 1 {name=l67 lab=K12}
C {lab_pin.sym} 840 1600 0 1 {name=l68 lab=VSS}
T {three-high stack, 1.5x width} 780 1642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1760 0 0 {name=MN16 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1730 0 1 {name=l69 lab=K12}
C {lab_pin.sym} 800 1760 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 840 1790 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 840 1760 0 1 {name=l72 lab=VSS}
T {three-high stack, 1.5x width} 780 1802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1280 0 0 {name=MY11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1310 0 1 {name=l73 lab=Y1}
C {lab_pin.sym} 1580 1280 0 0 {name=l74 lab=YB1}
C {lab_pin.sym} 1620 1250 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1620 1280 0 1 {name=l76 lab=VDD}
T {drives four column loads} 1560 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=MY12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l77 lab=Y1}
C {lab_pin.sym} 1580 1440 0 0 {name=l78 lab=YB1}
C {lab_pin.sym} 1620 1470 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 1440 0 1 {name=l80 lab=VSS}
T {output pull-down, 2:1 ratio} 1560 1482 0 0 0.2 0.2 {}
T {column 2} 740 1980 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 2080 0 0 {name=MN21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 2110 0 1 {name=l81 lab=YB2}
C {lab_pin.sym} 800 2080 0 0 {name=l82 lab=A0B}
C {lab_pin.sym} 840 2050 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 840 2080 0 1 {name=l84 lab=VDD}
T {NAND3 pull-up, parallel} 780 2122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2080 0 0 {name=MN22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2110 0 1 {name=l85 lab=YB2}
C {lab_pin.sym} 1060 2080 0 0 {name=l86 lab=A1}
C {lab_pin.sym} 1100 2050 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1100 2080 0 1 {name=l88 lab=VDD}
T {NAND3 pull-up, parallel} 1040 2122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2080 0 0 {name=MN23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2110 0 1 {name=l89 lab=YB2}
C {lab_pin.sym} 1320 2080 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1360 2050 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1360 2080 0 1 {name=l92 lab=VDD}
T {NAND3 pull-up, parallel} 1300 2122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2240 0 0 {name=MN24 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2210 0 1 {name=l93 lab=YB2}
C {lab_pin.sym} 800 2240 0 0 {name=l94 lab=A0B}
C {lab_pin.sym} 840 2270 0 1 {name=l95 lab=K21}
C {lab_pin.sym} 840 2240 0 1 {name=l96 lab=VSS}
T {three-high stack, 1.5x width} 780 2282 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2400 0 0 {name=MN25 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2370 0 1 {name=l97 lab=K21}
C {lab_pin.sym} 800 2400 0 0 {name=l98 lab=A1}
C {lab_pin.sym} 840 2430 0 1 {name=l99 lab=K22}
C {lab_pin.sym} 840 2400 0 1 {name=l100 lab=VSS}
T {three-high stack, 1.5x width} 780 2442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2560 0 0 {name=MN26 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2530 0 1 {name=l101 lab=K22}
C {lab_pin.sym} 800 2560 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 840 2590 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 840 2560 0 1 {name=l104 lab=VSS}
T {three-high stack, 1.5x width} 780 2602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=MY21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 1 {name=l105 lab=Y2}
C {lab_pin.sym} 1580 2080 0 0 {name=l106 lab=YB2}
C {lab_pin.sym} 1620 2050 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1620 2080 0 1 {name=l108 lab=VDD}
T {drives four column loads} 1560 2122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2240 0 0 {name=MY22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2210 0 1 {name=l109 lab=Y2}
C {lab_pin.sym} 1580 2240 0 0 {name=l110 lab=YB2}
C {lab_pin.sym} 1620 2270 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1620 2240 0 1 {name=l112 lab=VSS}
T {output pull-down, 2:1 ratio} 1560 2282 0 0 0.2 0.2 {}
T {column 3} 740 2780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 2880 0 0 {name=MN31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 2910 0 1 {name=l113 lab=YB3}
C {lab_pin.sym} 800 2880 0 0 {name=l114 lab=A0}
C {lab_pin.sym} 840 2850 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 840 2880 0 1 {name=l116 lab=VDD}
T {NAND3 pull-up, parallel} 780 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2880 0 0 {name=MN32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2910 0 1 {name=l117 lab=YB3}
C {lab_pin.sym} 1060 2880 0 0 {name=l118 lab=A1}
C {lab_pin.sym} 1100 2850 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1100 2880 0 1 {name=l120 lab=VDD}
T {NAND3 pull-up, parallel} 1040 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2880 0 0 {name=MN33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2910 0 1 {name=l121 lab=YB3}
C {lab_pin.sym} 1320 2880 0 0 {name=l122 lab=EN}
C {lab_pin.sym} 1360 2850 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1360 2880 0 1 {name=l124 lab=VDD}
T {NAND3 pull-up, parallel} 1300 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 3040 0 0 {name=MN34 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 3010 0 1 {name=l125 lab=YB3}
C {lab_pin.sym} 800 3040 0 0 {name=l126 lab=A0}
C {lab_pin.sym} 840 3070 0 1 {name=l127 lab=K31}
C {lab_pin.sym} 840 3040 0 1 {name=l128 lab=VSS}
T {three-high stack, 1.5x width} 780 3082 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 3200 0 0 {name=MN35 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 3170 0 1 {name=l129 lab=K31}
C {lab_pin.sym} 800 3200 0 0 {name=l130 lab=A1}
C {lab_pin.sym} 840 3230 0 1 {name=l131 lab=K32}
C {lab_pin.sym} 840 3200 0 1 {name=l132 lab=VSS}
T {three-high stack, 1.5x width} 780 3242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 3360 0 0 {name=MN36 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 3330 0 1 {name=l133 lab=K32}
C {lab_pin.sym} 800 3360 0 0 {name=l134 lab=EN}
C {lab_pin.sym} 840 3390 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 840 3360 0 1 {name=l136 lab=VSS}
T {three-high stack, 1.5x width} 780 3402 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2880 0 0 {name=MY31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2910 0 1 {name=l137 lab=Y3}
C {lab_pin.sym} 1580 2880 0 0 {name=l138 lab=YB3}
C {lab_pin.sym} 1620 2850 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1620 2880 0 1 {name=l140 lab=VDD}
T {drives four column loads} 1560 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3040 0 0 {name=MY32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3010 0 1 {name=l141 lab=Y3}
C {lab_pin.sym} 1580 3040 0 0 {name=l142 lab=YB3}
C {lab_pin.sym} 1620 3070 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1620 3040 0 1 {name=l144 lab=VSS}
T {output pull-down, 2:1 ratio} 1560 3082 0 0 0.2 0.2 {}

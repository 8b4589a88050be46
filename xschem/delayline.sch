v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {ipin.sym} 0 30 0 0 {name=p2 lab=TRIM0}
C {ipin.sym} 0 60 0 0 {name=p3 lab=TRIM1}
C {ipin.sym} 0 90 0 0 {name=p4 lab=TRIM2}
C {opin.sym} 0 120 0 0 {name=p5 lab=OUT}
C {iopin.sym} 0 150 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 180 0 0 {name=p7 lab=VSS}
T {trim decode} 220 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MT0P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=EN0}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=TRIM0}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {TRIM complement, light load} 260 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MT0N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l5 lab=EN0}
C {lab_pin.sym} 280 160 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} 320 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 160 0 1 {name=l8 lab=VSS}
T {TRIM complement, minimum} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MT1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l9 lab=EN1}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=TRIM1}
C {lab_pin.sym} 580 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=VDD}
T {TRIM complement, light load} 520 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MT1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l13 lab=EN1}
C {lab_pin.sym} 540 160 0 0 {name=l14 lab=TRIM1}
C {lab_pin.sym} 580 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 580 160 0 1 {name=l16 lab=VSS}
T {TRIM complement, minimum} 520 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=MT2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l17 lab=EN2}
C {lab_pin.sym} 800 0 0 0 {name=l18 lab=TRIM2}
C {lab_pin.sym} 840 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 840 0 0 1 {name=l20 lab=VDD}
T {TRIM complement, light load} 780 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 160 0 0 {name=MT2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 130 0 1 {name=l21 lab=EN2}
C {lab_pin.sym} 800 160 0 0 {name=l22 lab=TRIM2}
C {lab_pin.sym} 840 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 840 160 0 1 {name=l24 lab=VSS}
T {TRIM complement, minimum} 780 202 0 0 0.2 0.2 {}
T {stage 1} 220 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=MS1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 280 480 0 0 {name=l26 lab=IN}
C {lab_pin.sym} 320 450 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 320 480 0 1 {name=l28 lab=VDD}
T {pull-up is not starved} 260 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MS1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l29 lab=N1}
C {lab_pin.sym} 280 640 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 320 670 0 1 {name=l31 lab=X1}
C {lab_pin.sym} 320 640 0 1 {name=l32 lab=VSS}
T {input device above legs} 260 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MS1B l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l33 lab=X1}
C {lab_pin.sym} 280 800 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 320 830 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l36 lab=VSS}
T {always on, sets slowest current} 260 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=MS1L0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l37 lab=X1}
C {lab_pin.sym} 540 800 0 0 {name=l38 lab=EN0}
C {lab_pin.sym} 580 830 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 580 800 0 1 {name=l40 lab=VSS}
T {smallest trim step} 520 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=MS1L1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l41 lab=X1}
C {lab_pin.sym} 800 800 0 0 {name=l42 lab=EN1}
C {lab_pin.sym} 840 830 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 840 800 0 1 {name=l44 lab=VSS}
T {trim step, 2x L0} 780 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MS1L2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l45 lab=X1}
C {lab_pin.sym} 1060 800 0 0 {name=l46 lab=EN2}
C {lab_pin.sym} 1100 830 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1100 800 0 1 {name=l48 lab=VSS}
T {trim step, 4x L0} 1040 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 640 0 0 {name=MS1C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 610 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 800 640 0 0 {name=l50 lab=N1}
C {lab_pin.sym} 840 670 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 840 640 0 1 {name=l52 lab=VSS}
T {gate cap, slows the stage} 780 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 480 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 510 0 1 {name=l53 lab=N2}
C {lab_pin.sym} 1320 480 0 0 {name=l54 lab=N1}
C {lab_pin.sym} 1360 450 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1360 480 0 1 {name=l56 lab=VDD}
T {restores edge between stages} 1300 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 640 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 610 0 1 {name=l57 lab=N2}
C {lab_pin.sym} 1320 640 0 0 {name=l58 lab=N1}
C {lab_pin.sym} 1360 670 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1360 640 0 1 {name=l60 lab=VSS}
T {restores edge between stages} 1300 682 0 0 0.2 0.2 {}
T {stage 2} 1520 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=MS2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 510 0 1 {name=l61 lab=N3}
C {lab_pin.sym} 1580 480 0 0 {name=l62 lab=N2}
C {lab_pin.sym} 1620 450 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1620 480 0 1 {name=l64 lab=VDD}
T {pull-up is not starved} 1560 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=MS2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 610 0 1 {name=l65 lab=N3}
C {lab_pin.sym} 1580 640 0 0 {name=l66 lab=N2}
C {lab_pin.sym} 1620 670 0 1 {name=l67 lab=X2}
C {lab_pin.sym} 1620 640 0 1 {name=l68 lab=VSS}
T {input device above legs} 1560 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MS2B l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l69 lab=X2}
C {lab_pin.sym} 1580 800 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1620 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 800 0 1 {name=l72 lab=VSS}
T {always on, sets slowest current} 1560 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 800 0 0 {name=MS2L0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 770 0 1 {name=l73 lab=X2}
C {lab_pin.sym} 1840 800 0 0 {name=l74 lab=EN0}
C {lab_pin.sym} 1880 830 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1880 800 0 1 {name=l76 lab=VSS}
T {smallest trim step} 1820 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 800 0 0 {name=MS2L1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 770 0 1 {name=l77 lab=X2}
C {lab_pin.sym} 2100 800 0 0 {name=l78 lab=EN1}
C {lab_pin.sym} 2140 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2140 800 0 1 {name=l80 lab=VSS}
T {trim step, 2x L0} 2080 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 800 0 0 {name=MS2L2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 770 0 1 {name=l81 lab=X2}
C {lab_pin.sym} 2360 800 0 0 {name=l82 lab=EN2}
C {lab_pin.sym} 2400 830 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2400 800 0 1 {name=l84 lab=VSS}
T {trim step, 4x L0} 2340 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 640 0 0 {name=MS2C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 610 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2100 640 0 0 {name=l86 lab=N3}
C {lab_pin.sym} 2140 670 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2140 640 0 1 {name=l88 lab=VSS}
T {gate cap, slows the stage} 2080 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 480 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 510 0 1 {name=l89 lab=N4}
C {lab_pin.sym} 2620 480 0 0 {name=l90 lab=N3}
C {lab_pin.sym} 2660 450 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2660 480 0 1 {name=l92 lab=VDD}
T {restores edge between stages} 2600 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 640 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 610 0 1 {name=l93 lab=N4}
C {lab_pin.sym} 2620 640 0 0 {name=l94 lab=N3}
C {lab_pin.sym} 2660 670 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2660 640 0 1 {name=l96 lab=VSS}
T {restores edge between stages} 2600 682 0 0 0.2 0.2 {}
T {stage 3} 2820 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 480 0 0 {name=MS3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 510 0 1 {name=l97 lab=N5}
C {lab_pin.sym} 2880 480 0 0 {name=l98 lab=N4}
C {lab_pin.sym} 2920 450 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2920 480 0 1 {name=l100 lab=VDD}
T {pull-up is not starved} 2860 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 640 0 0 {name=MS3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 610 0 1 {name=l101 lab=N5}
C {lab_pin.sym} 2880 640 0 0 {name=l102 lab=N4}
C {lab_pin.sym} 2920 670 0 1 {name=l103 lab=X3}
C {lab_pin.sym} 2920 640 0 1 {name=l104 lab=VSS}
T {input device above legs} 2860 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 800 0 0 {name=MS3B l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 770 0 1 {name=l105 lab=X3}
C {lab_pin.sym} 2880 800 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2920 830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2920 800 0 1 {name=l108 lab=VSS}
T {always on, sets slowest current} 2860 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 800 0 0 {name=MS3L0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 770 0 1 {name=l109 lab=X3}
C {lab_pin.sym} 3140 800 0 0 {name=l110 lab=EN0}
C {lab_pin.sym} 3180 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3180 800 0 1 {name=l112 lab=VSS}
T {smallest trim step} 3120 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 800 0 0 {name=MS3L1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 770 0 1 {name=l113 lab=X3}
C {lab_pin.sym} 3400 800 0 0 {name=l114 lab=EN1}
C {lab_pin.sym} 3440 830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3440 800 0 1 {name=l116 lab=VSS}
T {trim step, 2x L0} 3380 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 800 0 0 {name=MS3L2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 770 0 1 {name=l117 lab=X3}
C {lab_pin.sym} 3660 800 0 0 {name=l118 lab=EN2}
C {lab_pin.sym} 3700 830 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3700 800 0 1 {name=l120 lab=VSS}
T {trim step, 4x L0} 3640 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 640 0 0 {name=MS3C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 610 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 3400 640 0 0 {name=l122 lab=N5}
C {lab_pin.sym} 3440 670 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3440 640 0 1 {name=l124 lab=VSS}
T {gate cap, slows the stage} 3380 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 480 0 0 {name=MI3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 510 0 1 {name=l125 lab=N6}
C {lab_pin.sym} 3920 480 0 0 {name=l126 lab=N5}
C {lab_pin.sym} 3960 450 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 3960 480 0 1 {name=l128 lab=VDD}
T {restores edge between stages} 3900 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 640 0 0 {name=MI3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 610 0 1 {name=l129 lab=N6}
C {lab_pin.sym} 3920 640 0 0 {name=l130 lab=N5}
C {lab_pin.sym} 3960 670 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3960 640 0 1 {name=l132 lab=VSS}
T {restores edge between stages} 3900 682 0 0 0.2 0.2 {}
T {stage 4} 4120 380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 480 0 0 {name=MS4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 510 0 1 {name=l133 lab=N7}
C {lab_pin.sym} 4180 480 0 0 {name=l134 lab=N6}
C {lab_pin.sym} 4220 450 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 4220 480 0 1 {name=l136 lab=VDD}
T {pull-up is not starved} 4160 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 640 0 0 {name=MS4N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 610 0 1 {name=l137 lab=N7}
C {lab_pin.sym} 4180 640 0 0 {name=l138 lab=N6}
C {lab_pin.sym} 4220 670 0 1 {name=l139 lab=X4}
C {lab_pin.sym} 4220 640 0 1 {name=l140 lab=VSS}
T {input device above legs} 4160 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 800 0 0 {name=MS4B l=1u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l141 lab=X4}
C {lab_pin.sym} 4180 800 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 4220 830 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 4220 800 0 1 {name=l144 lab=VSS}
T {always on, sets slowest current} 4160 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 800 0 0 {name=MS4L0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 770 0 1 {name=l145 lab=X4}
C {lab_pin.sym} 4440 800 0 0 {name=l146 lab=EN0}
C {lab_pin.sym} 4480 830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 4480 800 0 1 {name=l148 lab=VSS}
T {smallest trim step} 4420 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 800 0 0 {name=MS4L1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4740 770 0 1 {name=l149 lab=X4}
C {lab_pin.sym} 4700 800 0 0 {name=l150 lab=EN1}
C {lab_pin.sym} 4740 830 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 4740 800 0 1 {name=l152 lab=VSS}
T {trim step, 2x L0} 4680 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4980 800 0 0 {name=MS4L2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5000 770 0 1 {name=l153 lab=X4}
C {lab_pin.sym} 4960 800 0 0 {name=l154 lab=EN2}
C {lab_pin.sym} 5000 830 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 5000 800 0 1 {name=l156 lab=VSS}
T {trim step, 4x L0} 4940 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 640 0 0 {name=MS4C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4740 610 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 4700 640 0 0 {name=l158 lab=N7}
C {lab_pin.sym} 4740 670 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 4740 640 0 1 {name=l160 lab=VSS}
T {gate cap, slows the stage} 4680 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5240 480 0 0 {name=MI4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 510 0 1 {name=l161 lab=OUT}
C {lab_pin.sym} 5220 480 0 0 {name=l162 lab=N7}
C {lab_pin.sym} 5260 450 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 5260 480 0 1 {name=l164 lab=VDD}
T {drives STROBE to ctrl} 5200 522 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5240 640 0 0 {name=MI4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5260 610 0 1 {name=l165 lab=OUT}
C {lab_pin.sym} 5220 640 0 0 {name=l166 lab=N7}
C {lab_pin.sym} 5260 670 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 5260 640 0 1 {name=l168 lab=VSS}
T {drives STROBE to ctrl} 5200 682 0 0 0.2 0.2 {}

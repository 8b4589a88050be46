v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 30 0 0 {name=p2 lab=REQ}
C {ipin.sym} 0 60 0 0 {name=p3 lab=WEQ}
C {ipin.sym} 0 90 0 0 {name=p4 lab=STROBE}
C {opin.sym} 0 120 0 0 {name=p5 lab=CK}
C {opin.sym} 0 150 0 0 {name=p6 lab=CKB}
C {opin.sym} 0 180 0 0 {name=p7 lab=RCK}
C {opin.sym} 0 210 0 0 {name=p8 lab=RPH}
C {opin.sym} 0 240 0 0 {name=p9 lab=SDE}
C {opin.sym} 0 270 0 0 {name=p10 lab=SSL}
C {opin.sym} 0 300 0 0 {name=p11 lab=SSLB}
C {opin.sym} 0 330 0 0 {name=p12 lab=SLAT}
C {opin.sym} 0 360 0 0 {name=p13 lab=SLATB}
C {opin.sym} 0 390 0 0 {name=p14 lab=WPH}
C {iopin.sym} 0 420 0 0 {name=p15 lab=VDD}
C {iopin.sym} 0 450 0 0 {name=p16 lab=VSS}
T {clock buffer} 220 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MC1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l1 lab=CKB}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDD}
T {drives CKB to 18 flops} 260 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=MC1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} 280 160 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 320 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 160 0 1 {name=l8 lab=VSS}
T {drives CKB to 18 flops} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MC2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l9 lab=CK}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 580 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 580 0 0 1 {name=l12 lab=VDD}
T {drives CK to 18 flops} 520 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MC2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l13 lab=CK}
C {lab_pin.sym} 540 160 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 580 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 580 160 0 1 {name=l16 lab=VSS}
T {drives CK to 18 flops} 520 202 0 0 0.2 0.2 {}
T {read clock delay} 740 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=MD1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 800 0 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 840 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 840 0 0 1 {name=l20 lab=VDD}
T {L=0.5u, slow RCK delay} 780 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 160 0 0 {name=MD1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 130 0 1 {name=l21 lab=D1}
C {lab_pin.sym} 800 160 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 840 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 840 160 0 1 {name=l24 lab=VSS}
T {L=0.5u, slow RCK delay} 780 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MD2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l25 lab=D2}
C {lab_pin.sym} 1060 0 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 1100 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1100 0 0 1 {name=l28 lab=VDD}
T {L=0.5u, slow RCK delay} 1040 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=MD2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 1 {name=l29 lab=D2}
C {lab_pin.sym} 1060 160 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 1100 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1100 160 0 1 {name=l32 lab=VSS}
T {L=0.5u, slow RCK delay} 1040 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 0 0 0 {name=MD3P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 30 0 1 {name=l33 lab=D3}
C {lab_pin.sym} 1320 0 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 1360 -30 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1360 0 0 1 {name=l36 lab=VDD}
T {L=0.5u, slow RCK delay} 1300 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 160 0 0 {name=MD3N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 130 0 1 {name=l37 lab=D3}
C {lab_pin.sym} 1320 160 0 0 {name=l38 lab=D2}
C {lab_pin.sym} 1360 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1360 160 0 1 {name=l40 lab=VSS}
T {L=0.5u, slow RCK delay} 1300 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MD4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l41 lab=CLKD}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=D3}
C {lab_pin.sym} 1620 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=VDD}
T {restores the CLKD edge} 1560 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=MD4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l45 lab=CLKD}
C {lab_pin.sym} 1580 160 0 0 {name=l46 lab=D3}
C {lab_pin.sym} 1620 190 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 160 0 1 {name=l48 lab=VSS}
T {restores the CLKD edge} 1560 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=MR5P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 30 0 1 {name=l65 lab=RCK}
C {lab_pin.sym} 2360 0 0 0 {name=l66 lab=RCKB}
C {lab_pin.sym} 2400 -30 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2400 0 0 1 {name=l68 lab=VDD}
T {drives RCK to delay line} 2340 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 160 0 0 {name=MR5N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 130 0 1 {name=l69 lab=RCK}
C {lab_pin.sym} 2360 160 0 0 {name=l70 lab=RCKB}
C {lab_pin.sym} 2400 190 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2400 160 0 1 {name=l72 lab=VSS}
T {drives RCK to delay line} 2340 202 0 0 0.2 0.2 {}
T {strobe copy} 220 540 0 0 0.35 0.35 {}
T {Only the rise of STRD is slow. Its fall re-arms the read clock latch, which must be free before the next read's set pulse.} 220 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=MS1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l73 lab=STROBEB}
C {lab_pin.sym} 280 640 0 0 {name=l74 lab=STROBE}
C {lab_pin.sym} 320 610 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 320 640 0 1 {name=l76 lab=VDD}
T {local STROBEB, light load} 260 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MS1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l77 lab=STROBEB}
C {lab_pin.sym} 280 800 0 0 {name=l78 lab=STROBE}
C {lab_pin.sym} 320 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l80 lab=VSS}
T {local STROBEB, minimum} 260 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 640 0 0 {name=MS2P l=1.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 670 0 1 {name=l81 lab=S2}
C {lab_pin.sym} 540 640 0 0 {name=l82 lab=STROBEB}
C {lab_pin.sym} 580 610 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 580 640 0 1 {name=l84 lab=VDD}
T {L=1.25u, output latch window} 520 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=MS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l85 lab=S2}
C {lab_pin.sym} 540 800 0 0 {name=l86 lab=STROBEB}
C {lab_pin.sym} 580 830 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 580 800 0 1 {name=l88 lab=VSS}
T {short, fast STRD fall} 520 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 640 0 0 {name=MS3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 670 0 1 {name=l89 lab=S3}
C {lab_pin.sym} 800 640 0 0 {name=l90 lab=S2}
C {lab_pin.sym} 840 610 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 840 640 0 1 {name=l92 lab=VDD}
T {short, fast STRD fall} 780 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 800 0 0 {name=MS3N l=1.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l93 lab=S3}
C {lab_pin.sym} 800 800 0 0 {name=l94 lab=S2}
C {lab_pin.sym} 840 830 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 840 800 0 1 {name=l96 lab=VSS}
T {L=1.25u, output latch window} 780 842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 640 0 0 {name=MS4P l=1.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l97 lab=STRD}
C {lab_pin.sym} 1060 640 0 0 {name=l98 lab=S3}
C {lab_pin.sym} 1100 610 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1100 640 0 1 {name=l100 lab=VDD}
T {L=1.25u, output latch window} 1040 682 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MS4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l101 lab=STRD}
C {lab_pin.sym} 1060 800 0 0 {name=l102 lab=S3}
C {lab_pin.sym} 1100 830 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1100 800 0 1 {name=l104 lab=VSS}
T {short, fast STRD fall} 1040 842 0 0 0.2 0.2 {}
T {read phase} 220 1020 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1120 0 0 {name=MP1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1150 0 1 {name=l105 lab=P1K}
C {lab_pin.sym} 280 1120 0 0 {name=l106 lab=RCKB}
C {lab_pin.sym} 320 1090 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 320 1120 0 1 {name=l108 lab=VDD}
T {NOR2 series pull-up, doubled} 260 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1280 0 0 {name=MP1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1310 0 1 {name=l109 lab=RPN}
C {lab_pin.sym} 280 1280 0 0 {name=l110 lab=STRD}
C {lab_pin.sym} 320 1250 0 1 {name=l111 lab=P1K}
C {lab_pin.sym} 320 1280 0 1 {name=l112 lab=VDD}
T {NOR2 series pull-up, doubled} 260 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=MP1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=l113 lab=RPN}
C {lab_pin.sym} 280 1440 0 0 {name=l114 lab=RCKB}
C {lab_pin.sym} 320 1470 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 320 1440 0 1 {name=l116 lab=VSS}
T {NOR2 pull-down} 260 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1440 0 0 {name=MP1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1410 0 1 {name=l117 lab=RPN}
C {lab_pin.sym} 540 1440 0 0 {name=l118 lab=STRD}
C {lab_pin.sym} 580 1470 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 580 1440 0 1 {name=l120 lab=VSS}
T {NOR2 pull-down} 520 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1280 0 0 {name=MP2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1310 0 1 {name=l121 lab=RPB}
C {lab_pin.sym} 800 1280 0 0 {name=l122 lab=RPN}
C {lab_pin.sym} 840 1250 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 840 1280 0 1 {name=l124 lab=VDD}
T {taper into RPH driver} 780 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1440 0 0 {name=MP2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1410 0 1 {name=l125 lab=RPB}
C {lab_pin.sym} 800 1440 0 0 {name=l126 lab=RPN}
C {lab_pin.sym} 840 1470 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 840 1440 0 1 {name=l128 lab=VSS}
T {taper into RPH driver} 780 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1280 0 0 {name=MP3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1310 0 1 {name=l129 lab=RPH}
C {lab_pin.sym} 1060 1280 0 0 {name=l130 lab=RPB}
C {lab_pin.sym} 1100 1250 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1100 1280 0 1 {name=l132 lab=VDD}
T {drives 16 row drivers} 1040 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1440 0 0 {name=MP3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 1 {name=l133 lab=RPH}
C {lab_pin.sym} 1060 1440 0 0 {name=l134 lab=RPB}
C {lab_pin.sym} 1100 1470 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1100 1440 0 1 {name=l136 lab=VSS}
T {drives 16 row drivers} 1040 1482 0 0 0.2 0.2 {}
T {sense latch window} 1520 1020 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1120 0 0 {name=ML1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1150 0 1 {name=l137 lab=L1K}
C {lab_pin.sym} 1580 1120 0 0 {name=l138 lab=RCKB}
C {lab_pin.sym} 1620 1090 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1620 1120 0 1 {name=l140 lab=VDD}
T {NOR2 series pull-up, doubled} 1560 1162 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1280 0 0 {name=ML1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1310 0 1 {name=l141 lab=SLN}
C {lab_pin.sym} 1580 1280 0 0 {name=l142 lab=STROBE}
C {lab_pin.sym} 1620 1250 0 1 {name=l143 lab=L1K}
C {lab_pin.sym} 1620 1280 0 1 {name=l144 lab=VDD}
T {NOR2 series pull-up, doubled} 1560 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1440 0 0 {name=ML1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1410 0 1 {name=l145 lab=SLN}
C {lab_pin.sym} 1580 1440 0 0 {name=l146 lab=RCKB}
C {lab_pin.sym} 1620 1470 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1620 1440 0 1 {name=l148 lab=VSS}
T {NOR2 pull-down} 1560 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1440 0 0 {name=ML1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1410 0 1 {name=l149 lab=SLN}
C {lab_pin.sym} 1840 1440 0 0 {name=l150 lab=STROBE}
C {lab_pin.sym} 1880 1470 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1880 1440 0 1 {name=l152 lab=VSS}
T {NOR2 pull-down} 1820 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1280 0 0 {name=ML2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 1310 0 1 {name=l153 lab=SSLB}
C {lab_pin.sym} 2100 1280 0 0 {name=l154 lab=SLN}
C {lab_pin.sym} 2140 1250 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 2140 1280 0 1 {name=l156 lab=VDD}
T {SSLB to 16 sense latches} 2080 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1440 0 0 {name=ML2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1410 0 1 {name=l157 lab=SSLB}
C {lab_pin.sym} 2100 1440 0 0 {name=l158 lab=SLN}
C {lab_pin.sym} 2140 1470 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2140 1440 0 1 {name=l160 lab=VSS}
T {SSLB to 16 sense latches} 2080 1482 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1280 0 0 {name=ML3P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 1310 0 1 {name=l161 lab=SSL}
C {lab_pin.sym} 2360 1280 0 0 {name=l162 lab=SSLB}
C {lab_pin.sym} 2400 1250 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2400 1280 0 1 {name=l164 lab=VDD}
T {SSL to 16 sense latches} 2340 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1440 0 0 {name=ML3N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1410 0 1 {name=l165 lab=SSL}
C {lab_pin.sym} 2360 1440 0 0 {name=l166 lab=SSLB}
C {lab_pin.sym} 2400 1470 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2400 1440 0 1 {name=l168 lab=VSS}
T {SSL to 16 sense latches} 2340 1482 0 0 0.2 0.2 {}
T {output latch window} 220 1660 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1760 0 0 {name=MO1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l169 lab=O1K}
C {lab_pin.sym} 280 1760 0 0 {name=l170 lab=STROBEB}
C {lab_pin.sym} 320 1730 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 320 1760 0 1 {name=l172 lab=VDD}
T {NOR2 series pull-up, doubled} 260 1802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1920 0 0 {name=MO1P2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1950 0 1 {name=l173 lab=OLN}
C {lab_pin.sym} 280 1920 0 0 {name=l174 lab=STRD}
C {lab_pin.sym} 320 1890 0 1 {name=l175 lab=O1K}
C {lab_pin.sym} 320 1920 0 1 {name=l176 lab=VDD}
T {NOR2 series pull-up, doubled} 260 1962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=MO1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2050 0 1 {name=l177 lab=OLN}
C {lab_pin.sym} 280 2080 0 0 {name=l178 lab=STROBEB}
C {lab_pin.sym} 320 2110 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 320 2080 0 1 {name=l180 lab=VSS}
T {NOR2 pull-down} 260 2122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2080 0 0 {name=MO1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2050 0 1 {name=l181 lab=OLN}
C {lab_pin.sym} 540 2080 0 0 {name=l182 lab=STRD}
C {lab_pin.sym} 580 2110 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 580 2080 0 1 {name=l184 lab=VSS}
T {NOR2 pull-down} 520 2122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1920 0 0 {name=MO2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 1950 0 1 {name=l185 lab=SLATB}
C {lab_pin.sym} 800 1920 0 0 {name=l186 lab=OLN}
C {lab_pin.sym} 840 1890 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 840 1920 0 1 {name=l188 lab=VDD}
T {SLATB to four latches} 780 1962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2080 0 0 {name=MO2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2050 0 1 {name=l189 lab=SLATB}
C {lab_pin.sym} 800 2080 0 0 {name=l190 lab=OLN}
C {lab_pin.sym} 840 2110 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 840 2080 0 1 {name=l192 lab=VSS}
T {SLATB to four latches} 780 2122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1920 0 0 {name=MO3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 1 {name=l193 lab=SLAT}
C {lab_pin.sym} 1060 1920 0 0 {name=l194 lab=SLATB}
C {lab_pin.sym} 1100 1890 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1100 1920 0 1 {name=l196 lab=VDD}
T {SLAT to four latches} 1040 1962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2080 0 0 {name=MO3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 1 {name=l197 lab=SLAT}
C {lab_pin.sym} 1060 2080 0 0 {name=l198 lab=SLATB}
C {lab_pin.sym} 1100 2110 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1100 2080 0 1 {name=l200 lab=VSS}
T {SLAT to four latches} 1040 2122 0 0 0.2 0.2 {}
T {standby} 1520 1660 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1920 0 0 {name=MB1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1950 0 1 {name=l201 lab=SDE}
C {lab_pin.sym} 1580 1920 0 0 {name=l202 lab=REQ}
C {lab_pin.sym} 1620 1890 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1620 1920 0 1 {name=l204 lab=VDD}
T {SDE to 16 footers} 1560 1962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MB1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 1 {name=l205 lab=SDE}
C {lab_pin.sym} 1580 2080 0 0 {name=l206 lab=REQ}
C {lab_pin.sym} 1620 2110 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1620 2080 0 1 {name=l208 lab=VSS}
T {SDE to 16 footers} 1560 2122 0 0 0.2 0.2 {}
T {write pulse} 220 2300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2720 0 0 {name=MW1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2750 0 1 {name=l209 lab=CLKDB}
C {lab_pin.sym} 280 2720 0 0 {name=l210 lab=CLKD}
C {lab_pin.sym} 320 2690 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 320 2720 0 1 {name=l212 lab=VDD}
T {local CLKDB, light load} 260 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2880 0 0 {name=MW1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2850 0 1 {name=l213 lab=CLKDB}
C {lab_pin.sym} 280 2880 0 0 {name=l214 lab=CLKD}
C {lab_pin.sym} 320 2910 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 320 2880 0 1 {name=l216 lab=VSS}
T {local CLKDB, minimum} 260 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2720 0 0 {name=MW2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2750 0 1 {name=l217 lab=WEQB}
C {lab_pin.sym} 540 2720 0 0 {name=l218 lab=WEQ}
C {lab_pin.sym} 580 2690 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 580 2720 0 1 {name=l220 lab=VDD}
T {local WEQB, light load} 520 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2880 0 0 {name=MW2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2850 0 1 {name=l221 lab=WEQB}
C {lab_pin.sym} 540 2880 0 0 {name=l222 lab=WEQ}
C {lab_pin.sym} 580 2910 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 580 2880 0 1 {name=l224 lab=VSS}
T {local WEQB, minimum} 520 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 2720 0 0 {name=MW3P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 2750 0 1 {name=l225 lab=WD1}
C {lab_pin.sym} 800 2720 0 0 {name=l226 lab=CLKD}
C {lab_pin.sym} 840 2690 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 840 2720 0 1 {name=l228 lab=VDD}
T {L=1u, sets write pulse width} 780 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2880 0 0 {name=MW3N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2850 0 1 {name=l229 lab=WD1}
C {lab_pin.sym} 800 2880 0 0 {name=l230 lab=CLKD}
C {lab_pin.sym} 840 2910 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 840 2880 0 1 {name=l232 lab=VSS}
T {L=1u, sets write pulse width} 780 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2720 0 0 {name=MW4P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2750 0 1 {name=l233 lab=WD2}
C {lab_pin.sym} 1060 2720 0 0 {name=l234 lab=WD1}
C {lab_pin.sym} 1100 2690 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1100 2720 0 1 {name=l236 lab=VDD}
T {L=1u, sets write pulse width} 1040 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2880 0 0 {name=MW4N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2850 0 1 {name=l237 lab=WD2}
C {lab_pin.sym} 1060 2880 0 0 {name=l238 lab=WD1}
C {lab_pin.sym} 1100 2910 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1100 2880 0 1 {name=l240 lab=VSS}
T {L=1u, sets write pulse width} 1040 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2720 0 0 {name=MW5P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2750 0 1 {name=l241 lab=WD3}
C {lab_pin.sym} 1320 2720 0 0 {name=l242 lab=WD2}
C {lab_pin.sym} 1360 2690 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1360 2720 0 1 {name=l244 lab=VDD}
T {L=1u, sets write pulse width} 1300 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2880 0 0 {name=MW5N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2850 0 1 {name=l245 lab=WD3}
C {lab_pin.sym} 1320 2880 0 0 {name=l246 lab=WD2}
C {lab_pin.sym} 1360 2910 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1360 2880 0 1 {name=l248 lab=VSS}
T {L=1u, sets write pulse width} 1300 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2720 0 0 {name=MW6P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2750 0 1 {name=l249 lab=WD4}
C {lab_pin.sym} 1580 2720 0 0 {name=l250 lab=WD3}
C {lab_pin.sym} 1620 2690 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 1620 2720 0 1 {name=l252 lab=VDD}
T {L=1u, sets write pulse width} 1560 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2880 0 0 {name=MW6N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2850 0 1 {name=l253 lab=WD4}
C {lab_pin.sym} 1580 2880 0 0 {name=l254 lab=WD3}
C {lab_pin.sym} 1620 2910 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1620 2880 0 1 {name=l256 lab=VSS}
T {L=1u, sets write pulse width} 1560 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 2720 0 0 {name=MW7P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 2750 0 1 {name=l257 lab=WD5}
C {lab_pin.sym} 1840 2720 0 0 {name=l258 lab=WD4}
C {lab_pin.sym} 1880 2690 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 1880 2720 0 1 {name=l260 lab=VDD}
T {L=1u, sets write pulse width} 1820 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2880 0 0 {name=MW7N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2850 0 1 {name=l261 lab=WD5}
C {lab_pin.sym} 1840 2880 0 0 {name=l262 lab=WD4}
C {lab_pin.sym} 1880 2910 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1880 2880 0 1 {name=l264 lab=VSS}
T {L=1u, sets write pulse width} 1820 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 2720 0 0 {name=MW8P l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 2750 0 1 {name=l265 lab=WD6}
C {lab_pin.sym} 2100 2720 0 0 {name=l266 lab=WD5}
C {lab_pin.sym} 2140 2690 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 2140 2720 0 1 {name=l268 lab=VDD}
T {L=1u, sets write pulse width} 2080 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2880 0 0 {name=MW8N l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2850 0 1 {name=l269 lab=WD6}
C {lab_pin.sym} 2100 2880 0 0 {name=l270 lab=WD5}
C {lab_pin.sym} 2140 2910 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 2140 2880 0 1 {name=l272 lab=VSS}
T {L=1u, sets write pulse width} 2080 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 2400 0 0 {name=MWNP1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2430 0 1 {name=l273 lab=WK1}
C {lab_pin.sym} 2360 2400 0 0 {name=l274 lab=CLKDB}
C {lab_pin.sym} 2400 2370 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 2400 2400 0 1 {name=l276 lab=VDD}
T {three-high series pull-up} 2340 2442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 2560 0 0 {name=MWNP2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2590 0 1 {name=l277 lab=WK2}
C {lab_pin.sym} 2360 2560 0 0 {name=l278 lab=WEQB}
C {lab_pin.sym} 2400 2530 0 1 {name=l279 lab=WK1}
C {lab_pin.sym} 2400 2560 0 1 {name=l280 lab=VDD}
T {three-high series pull-up} 2340 2602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 2720 0 0 {name=MWNP3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 2750 0 1 {name=l281 lab=WPN}
C {lab_pin.sym} 2360 2720 0 0 {name=l282 lab=WD6}
C {lab_pin.sym} 2400 2690 0 1 {name=l283 lab=WK2}
C {lab_pin.sym} 2400 2720 0 1 {name=l284 lab=VDD}
T {three-high series pull-up} 2340 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2880 0 0 {name=MWNN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 2850 0 1 {name=l285 lab=WPN}
C {lab_pin.sym} 2360 2880 0 0 {name=l286 lab=CLKDB}
C {lab_pin.sym} 2400 2910 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 2400 2880 0 1 {name=l288 lab=VSS}
T {NOR3 pull-down} 2340 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 2880 0 0 {name=MWNN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 2850 0 1 {name=l289 lab=WPN}
C {lab_pin.sym} 2620 2880 0 0 {name=l290 lab=WEQB}
C {lab_pin.sym} 2660 2910 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 2660 2880 0 1 {name=l292 lab=VSS}
T {NOR3 pull-down} 2600 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 2880 0 0 {name=MWNN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2850 0 1 {name=l293 lab=WPN}
C {lab_pin.sym} 2880 2880 0 0 {name=l294 lab=WD6}
C {lab_pin.sym} 2920 2910 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 2920 2880 0 1 {name=l296 lab=VSS}
T {NOR3 pull-down} 2860 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 2720 0 0 {name=MWB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 2750 0 1 {name=l297 lab=WPB}
C {lab_pin.sym} 3140 2720 0 0 {name=l298 lab=WPN}
C {lab_pin.sym} 3180 2690 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 3180 2720 0 1 {name=l300 lab=VDD}
T {taper into WPH driver} 3120 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 2880 0 0 {name=MWB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 2850 0 1 {name=l301 lab=WPB}
C {lab_pin.sym} 3140 2880 0 0 {name=l302 lab=WPN}
C {lab_pin.sym} 3180 2910 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 3180 2880 0 1 {name=l304 lab=VSS}
T {taper into WPH driver} 3120 2922 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3420 2720 0 0 {name=MWB2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3440 2750 0 1 {name=l305 lab=WPH}
C {lab_pin.sym} 3400 2720 0 0 {name=l306 lab=WPB}
C {lab_pin.sym} 3440 2690 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 3440 2720 0 1 {name=l308 lab=VDD}
T {drives the pulse decoder} 3380 2762 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 2880 0 0 {name=MWB2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3440 2850 0 1 {name=l309 lab=WPH}
C {lab_pin.sym} 3400 2880 0 0 {name=l310 lab=WPB}
C {lab_pin.sym} 3440 2910 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 3440 2880 0 1 {name=l312 lab=VSS}
T {drives the pulse decoder} 3380 2922 0 0 0.2 0.2 {}
T {local wire of each long-channel delay node, about 5 um at 0.2 fF/um (doc/failures/slow_clock_steps.rst)} 4560 60 0 0 0.25 0.25 {}
C {capa.sym} 4600 200 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4600 170 0 0 {name=l950 lab=S2}
C {lab_pin.sym} 4600 230 0 0 {name=l951 lab=VSS}
C {capa.sym} 4760 200 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4760 170 0 0 {name=l952 lab=S3}
C {lab_pin.sym} 4760 230 0 0 {name=l953 lab=VSS}
C {capa.sym} 4920 200 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4920 170 0 0 {name=l954 lab=STRD}
C {lab_pin.sym} 4920 230 0 0 {name=l955 lab=VSS}
C {capa.sym} 5080 200 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5080 170 0 0 {name=l956 lab=WD1}
C {lab_pin.sym} 5080 230 0 0 {name=l957 lab=VSS}
C {capa.sym} 5240 200 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5240 170 0 0 {name=l958 lab=WD2}
C {lab_pin.sym} 5240 230 0 0 {name=l959 lab=VSS}
C {capa.sym} 5400 200 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5400 170 0 0 {name=l960 lab=WD3}
C {lab_pin.sym} 5400 230 0 0 {name=l961 lab=VSS}
C {capa.sym} 5560 200 0 0 {name=CW7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5560 170 0 0 {name=l962 lab=WD4}
C {lab_pin.sym} 5560 230 0 0 {name=l963 lab=VSS}
C {capa.sym} 5720 200 0 0 {name=CW8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5720 170 0 0 {name=l964 lab=WD5}
C {lab_pin.sym} 5720 230 0 0 {name=l965 lab=VSS}
C {capa.sym} 5880 200 0 0 {name=CW9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5880 170 0 0 {name=l966 lab=WD6}
C {lab_pin.sym} 5880 230 0 0 {name=l967 lab=VSS}
C {capa.sym} 6040 200 0 0 {name=CW10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6040 170 0 0 {name=l968 lab=E1}
C {lab_pin.sym} 6040 230 0 0 {name=l969 lab=VSS}
C {capa.sym} 6200 200 0 0 {name=CW11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6200 170 0 0 {name=l970 lab=E2}
C {lab_pin.sym} 6200 230 0 0 {name=l971 lab=VSS}
C {capa.sym} 6360 200 0 0 {name=CW12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6360 170 0 0 {name=l972 lab=E3}
C {lab_pin.sym} 6360 230 0 0 {name=l973 lab=VSS}
C {capa.sym} 6520 200 0 0 {name=CW13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6520 170 0 0 {name=l974 lab=SETB}
C {lab_pin.sym} 6520 230 0 0 {name=l975 lab=VSS}
C {capa.sym} 6680 200 0 0 {name=CW14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6680 170 0 0 {name=l976 lab=RS}
C {lab_pin.sym} 6680 230 0 0 {name=l977 lab=VSS}
C {capa.sym} 6840 200 0 0 {name=CW15 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6840 170 0 0 {name=l978 lab=RCKB}
C {lab_pin.sym} 6840 230 0 0 {name=l979 lab=VSS}
C {capa.sym} 7000 200 0 0 {name=CW16 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 7000 170 0 0 {name=l980 lab=STRDB}
C {lab_pin.sym} 7000 230 0 0 {name=l981 lab=VSS}
T {local wire of the read clock latch, its set node and its reset input, about 5 um at 0.2 fF/um: without it
the latch regenerated through device capacitance alone and Gear stopped as the set pulse ended at ff, 0 C,
and as STRDB fell at tt (doc/failures/ff_cold_stop.rst, doc/failures/read_phase_back_to_back.rst)} 6480 60 0 0 0.25 0.25 {}
T {read clock latch} 220 3100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3200 0 0 {name=MK1P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3230 0 1 {name=l400 lab=E1}
C {lab_pin.sym} 280 3200 0 0 {name=l401 lab=CLKD}
C {lab_pin.sym} 320 3170 0 1 {name=l402 lab=VDD}
C {lab_pin.sym} 320 3200 0 1 {name=l403 lab=VDD}
T {L=0.5u, sets the set pulse width} 260 3242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3360 0 0 {name=MK1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3390 0 1 {name=l404 lab=VSS}
C {lab_pin.sym} 280 3360 0 0 {name=l405 lab=CLKD}
C {lab_pin.sym} 320 3330 0 1 {name=l406 lab=E1}
C {lab_pin.sym} 320 3360 0 1 {name=l407 lab=VSS}
T {L=0.5u, sets the set pulse width} 260 3402 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3200 0 0 {name=MK2P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3230 0 1 {name=l408 lab=E2}
C {lab_pin.sym} 540 3200 0 0 {name=l409 lab=E1}
C {lab_pin.sym} 580 3170 0 1 {name=l410 lab=VDD}
C {lab_pin.sym} 580 3200 0 1 {name=l411 lab=VDD}
T {L=0.5u, sets the set pulse width} 520 3242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3360 0 0 {name=MK2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3390 0 1 {name=l412 lab=VSS}
C {lab_pin.sym} 540 3360 0 0 {name=l413 lab=E1}
C {lab_pin.sym} 580 3330 0 1 {name=l414 lab=E2}
C {lab_pin.sym} 580 3360 0 1 {name=l415 lab=VSS}
T {L=0.5u, sets the set pulse width} 520 3402 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 3200 0 0 {name=MK3P l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 3230 0 1 {name=l416 lab=E3}
C {lab_pin.sym} 800 3200 0 0 {name=l417 lab=E2}
C {lab_pin.sym} 840 3170 0 1 {name=l418 lab=VDD}
C {lab_pin.sym} 840 3200 0 1 {name=l419 lab=VDD}
T {L=0.5u, sets the set pulse width} 780 3242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 3360 0 0 {name=MK3N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 3390 0 1 {name=l420 lab=VSS}
C {lab_pin.sym} 800 3360 0 0 {name=l421 lab=E2}
C {lab_pin.sym} 840 3330 0 1 {name=l422 lab=E3}
C {lab_pin.sym} 840 3360 0 1 {name=l423 lab=VSS}
T {L=0.5u, sets the set pulse width} 780 3402 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3200 0 0 {name=MKA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3230 0 1 {name=l424 lab=SETB}
C {lab_pin.sym} 1060 3200 0 0 {name=l425 lab=CLKD}
C {lab_pin.sym} 1100 3170 0 1 {name=l426 lab=VDD}
C {lab_pin.sym} 1100 3200 0 1 {name=l427 lab=VDD}
T {NAND3 pull-up, parallel} 1040 3242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 3200 0 0 {name=MKA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 3230 0 1 {name=l428 lab=SETB}
C {lab_pin.sym} 1320 3200 0 0 {name=l429 lab=E3}
C {lab_pin.sym} 1360 3170 0 1 {name=l430 lab=VDD}
C {lab_pin.sym} 1360 3200 0 1 {name=l431 lab=VDD}
T {NAND3 pull-up, parallel} 1300 3242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3200 0 0 {name=MKA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3230 0 1 {name=l432 lab=SETB}
C {lab_pin.sym} 1580 3200 0 0 {name=l433 lab=REQ}
C {lab_pin.sym} 1620 3170 0 1 {name=l434 lab=VDD}
C {lab_pin.sym} 1620 3200 0 1 {name=l435 lab=VDD}
T {NAND3 pull-up, parallel} 1560 3242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3360 0 0 {name=MKB1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3390 0 1 {name=l436 lab=K1}
C {lab_pin.sym} 1060 3360 0 0 {name=l437 lab=CLKD}
C {lab_pin.sym} 1100 3330 0 1 {name=l438 lab=SETB}
C {lab_pin.sym} 1100 3360 0 1 {name=l439 lab=VSS}
T {series triple, tripled width} 1040 3402 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3520 0 0 {name=MKB2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3550 0 1 {name=l440 lab=K2}
C {lab_pin.sym} 1060 3520 0 0 {name=l441 lab=E3}
C {lab_pin.sym} 1100 3490 0 1 {name=l442 lab=K1}
C {lab_pin.sym} 1100 3520 0 1 {name=l443 lab=VSS}
T {series triple, tripled width} 1040 3562 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3680 0 0 {name=MKB3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3710 0 1 {name=l444 lab=VSS}
C {lab_pin.sym} 1060 3680 0 0 {name=l445 lab=REQ}
C {lab_pin.sym} 1100 3650 0 1 {name=l446 lab=K2}
C {lab_pin.sym} 1100 3680 0 1 {name=l447 lab=VSS}
T {series triple, tripled width} 1040 3722 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3840 0 0 {name=MLA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3870 0 1 {name=l448 lab=RS}
C {lab_pin.sym} 280 3840 0 0 {name=l449 lab=SETB}
C {lab_pin.sym} 320 3810 0 1 {name=l450 lab=VDD}
C {lab_pin.sym} 320 3840 0 1 {name=l451 lab=VDD}
T {NAND2 pull-up, parallel} 260 3882 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3840 0 0 {name=MLA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3870 0 1 {name=l452 lab=RS}
C {lab_pin.sym} 540 3840 0 0 {name=l453 lab=RCKB}
C {lab_pin.sym} 580 3810 0 1 {name=l454 lab=VDD}
C {lab_pin.sym} 580 3840 0 1 {name=l455 lab=VDD}
T {NAND2 pull-up, parallel} 520 3882 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4000 0 0 {name=MLA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4030 0 1 {name=l456 lab=K3}
C {lab_pin.sym} 280 4000 0 0 {name=l457 lab=SETB}
C {lab_pin.sym} 320 3970 0 1 {name=l458 lab=RS}
C {lab_pin.sym} 320 4000 0 1 {name=l459 lab=VSS}
T {series pair, doubled width} 260 4042 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4160 0 0 {name=MLA4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4190 0 1 {name=l460 lab=VSS}
C {lab_pin.sym} 280 4160 0 0 {name=l461 lab=RCKB}
C {lab_pin.sym} 320 4130 0 1 {name=l462 lab=K3}
C {lab_pin.sym} 320 4160 0 1 {name=l463 lab=VSS}
T {series pair, doubled width} 260 4202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 3840 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 3870 0 1 {name=l464 lab=RCKB}
C {lab_pin.sym} 800 3840 0 0 {name=l465 lab=RS}
C {lab_pin.sym} 840 3810 0 1 {name=l466 lab=VDD}
C {lab_pin.sym} 840 3840 0 1 {name=l467 lab=VDD}
T {NAND2 pull-up, parallel} 780 3882 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 3840 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 3870 0 1 {name=l468 lab=RCKB}
C {lab_pin.sym} 1060 3840 0 0 {name=l469 lab=STRDB}
C {lab_pin.sym} 1100 3810 0 1 {name=l470 lab=VDD}
C {lab_pin.sym} 1100 3840 0 1 {name=l471 lab=VDD}
T {NAND2 pull-up, parallel} 1040 3882 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 4000 0 0 {name=MR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 4030 0 1 {name=l472 lab=RK}
C {lab_pin.sym} 800 4000 0 0 {name=l473 lab=RS}
C {lab_pin.sym} 840 3970 0 1 {name=l474 lab=RCKB}
C {lab_pin.sym} 840 4000 0 1 {name=l475 lab=VSS}
T {series pair, doubled width} 780 4042 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 4160 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 4190 0 1 {name=l476 lab=VSS}
C {lab_pin.sym} 800 4160 0 0 {name=l477 lab=STRDB}
C {lab_pin.sym} 840 4130 0 1 {name=l478 lab=RK}
C {lab_pin.sym} 840 4160 0 1 {name=l479 lab=VSS}
T {series pair, doubled width} 780 4202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 3840 0 0 {name=MS5P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 3870 0 1 {name=l480 lab=STRDB}
C {lab_pin.sym} 1320 3840 0 0 {name=l481 lab=STRD}
C {lab_pin.sym} 1360 3810 0 1 {name=l482 lab=VDD}
C {lab_pin.sym} 1360 3840 0 1 {name=l483 lab=VDD}
T {local STRDB, light load} 1300 3882 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 4000 0 0 {name=MS5N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 4030 0 1 {name=l484 lab=VSS}
C {lab_pin.sym} 1320 4000 0 0 {name=l485 lab=STRD}
C {lab_pin.sym} 1360 3970 0 1 {name=l486 lab=STRDB}
C {lab_pin.sym} 1360 4000 0 1 {name=l487 lab=VSS}
T {local STRDB, minimum} 1300 4042 0 0 0.2 0.2 {}
T {CLKD's rise sets the latch through a pulse of three slow inverters, and STRD resets it,} 220 4300 0 0 0.25 0.25 {}
T {so the read phase outlasts a short clock high and never restarts while CLK is still high.} 220 4330 0 0 0.25 0.25 {}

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
T {thermometer decode, EN(j) high while code < j} 220 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MD1P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l400 lab=D1A}
C {lab_pin.sym} 280 0 0 0 {name=l401 lab=TRIM0}
C {lab_pin.sym} 320 -30 0 1 {name=l402 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l403 lab=VDD}
T {NOR3 series pull-up, static} 260 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MD1P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l404 lab=D1B}
C {lab_pin.sym} 280 160 0 0 {name=l405 lab=TRIM1}
C {lab_pin.sym} 320 130 0 1 {name=l406 lab=D1A}
C {lab_pin.sym} 320 160 0 1 {name=l407 lab=VDD}
T {NOR3 series pull-up, static} 260 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=MD1P3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l408 lab=EN1}
C {lab_pin.sym} 280 320 0 0 {name=l409 lab=TRIM2}
C {lab_pin.sym} 320 290 0 1 {name=l410 lab=D1B}
C {lab_pin.sym} 320 320 0 1 {name=l411 lab=VDD}
T {NOR3 series pull-up, static} 260 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 160 0 0 {name=MD1N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l412 lab=VSS}
C {lab_pin.sym} 540 160 0 0 {name=l413 lab=TRIM0}
C {lab_pin.sym} 580 130 0 1 {name=l414 lab=EN1}
C {lab_pin.sym} 580 160 0 1 {name=l415 lab=VSS}
T {NOR3 pull-down, minimum} 520 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 160 0 0 {name=MD1N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 190 0 1 {name=l416 lab=VSS}
C {lab_pin.sym} 800 160 0 0 {name=l417 lab=TRIM1}
C {lab_pin.sym} 840 130 0 1 {name=l418 lab=EN1}
C {lab_pin.sym} 840 160 0 1 {name=l419 lab=VSS}
T {NOR3 pull-down, minimum} 780 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=MD1N3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l420 lab=VSS}
C {lab_pin.sym} 1060 160 0 0 {name=l421 lab=TRIM2}
C {lab_pin.sym} 1100 130 0 1 {name=l422 lab=EN1}
C {lab_pin.sym} 1100 160 0 1 {name=l423 lab=VSS}
T {NOR3 pull-down, minimum} 1040 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MD2P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l424 lab=D2A}
C {lab_pin.sym} 1380 0 0 0 {name=l425 lab=TRIM1}
C {lab_pin.sym} 1420 -30 0 1 {name=l426 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l427 lab=VDD}
T {NOR2 series pull-up, static} 1360 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MD2P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l428 lab=EN2}
C {lab_pin.sym} 1380 160 0 0 {name=l429 lab=TRIM2}
C {lab_pin.sym} 1420 130 0 1 {name=l430 lab=D2A}
C {lab_pin.sym} 1420 160 0 1 {name=l431 lab=VDD}
T {NOR2 series pull-up, static} 1360 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 160 0 0 {name=MD2N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 190 0 1 {name=l432 lab=VSS}
C {lab_pin.sym} 1640 160 0 0 {name=l433 lab=TRIM1}
C {lab_pin.sym} 1680 130 0 1 {name=l434 lab=EN2}
C {lab_pin.sym} 1680 160 0 1 {name=l435 lab=VSS}
T {NOR2 pull-down, minimum} 1620 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 160 0 0 {name=MD2N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 190 0 1 {name=l436 lab=VSS}
C {lab_pin.sym} 1900 160 0 0 {name=l437 lab=TRIM2}
C {lab_pin.sym} 1940 130 0 1 {name=l438 lab=EN2}
C {lab_pin.sym} 1940 160 0 1 {name=l439 lab=VSS}
T {NOR2 pull-down, minimum} 1880 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MD3P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l440 lab=D3A}
C {lab_pin.sym} 2180 0 0 0 {name=l441 lab=TRIM2}
C {lab_pin.sym} 2220 -30 0 1 {name=l442 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l443 lab=VDD}
T {AOI21 pull-up, static} 2160 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 160 0 0 {name=MD3P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 190 0 1 {name=l444 lab=EN3}
C {lab_pin.sym} 2180 160 0 0 {name=l445 lab=TRIM1}
C {lab_pin.sym} 2220 130 0 1 {name=l446 lab=D3A}
C {lab_pin.sym} 2220 160 0 1 {name=l447 lab=VDD}
T {AOI21 pull-up, static} 2160 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 160 0 0 {name=MD3P3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 190 0 1 {name=l448 lab=EN3}
C {lab_pin.sym} 2440 160 0 0 {name=l449 lab=TRIM0}
C {lab_pin.sym} 2480 130 0 1 {name=l450 lab=D3A}
C {lab_pin.sym} 2480 160 0 1 {name=l451 lab=VDD}
T {AOI21 pull-up, static} 2420 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 160 0 0 {name=MD3N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 190 0 1 {name=l452 lab=VSS}
C {lab_pin.sym} 2700 160 0 0 {name=l453 lab=TRIM2}
C {lab_pin.sym} 2740 130 0 1 {name=l454 lab=EN3}
C {lab_pin.sym} 2740 160 0 1 {name=l455 lab=VSS}
T {AOI21 pull-down, minimum} 2680 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 160 0 0 {name=MD3N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 190 0 1 {name=l456 lab=D3B}
C {lab_pin.sym} 2960 160 0 0 {name=l457 lab=TRIM1}
C {lab_pin.sym} 3000 130 0 1 {name=l458 lab=EN3}
C {lab_pin.sym} 3000 160 0 1 {name=l459 lab=VSS}
T {AOI21 pull-down, minimum} 2940 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 320 0 0 {name=MD3N3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 350 0 1 {name=l460 lab=VSS}
C {lab_pin.sym} 2960 320 0 0 {name=l461 lab=TRIM0}
C {lab_pin.sym} 3000 290 0 1 {name=l462 lab=D3B}
C {lab_pin.sym} 3000 320 0 1 {name=l463 lab=VSS}
T {AOI21 pull-down, minimum} 2940 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MD4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l464 lab=EN4}
C {lab_pin.sym} 280 600 0 0 {name=l465 lab=TRIM2}
C {lab_pin.sym} 320 570 0 1 {name=l466 lab=VDD}
C {lab_pin.sym} 320 600 0 1 {name=l467 lab=VDD}
T {inverter, static} 260 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 760 0 0 {name=MD4N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l468 lab=VSS}
C {lab_pin.sym} 280 760 0 0 {name=l469 lab=TRIM2}
C {lab_pin.sym} 320 730 0 1 {name=l470 lab=EN4}
C {lab_pin.sym} 320 760 0 1 {name=l471 lab=VSS}
T {inverter, minimum} 260 802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MD5P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l472 lab=EN5}
C {lab_pin.sym} 780 600 0 0 {name=l473 lab=TRIM2}
C {lab_pin.sym} 820 570 0 1 {name=l474 lab=VDD}
C {lab_pin.sym} 820 600 0 1 {name=l475 lab=VDD}
T {OAI21 pull-up, static} 760 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 600 0 0 {name=MD5P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 630 0 1 {name=l476 lab=D5A}
C {lab_pin.sym} 1040 600 0 0 {name=l477 lab=TRIM1}
C {lab_pin.sym} 1080 570 0 1 {name=l478 lab=VDD}
C {lab_pin.sym} 1080 600 0 1 {name=l479 lab=VDD}
T {OAI21 pull-up, static} 1020 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 760 0 0 {name=MD5P3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 790 0 1 {name=l480 lab=EN5}
C {lab_pin.sym} 1040 760 0 0 {name=l481 lab=TRIM0}
C {lab_pin.sym} 1080 730 0 1 {name=l482 lab=D5A}
C {lab_pin.sym} 1080 760 0 1 {name=l483 lab=VDD}
T {OAI21 pull-up, static} 1020 802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 760 0 0 {name=MD5N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 790 0 1 {name=l484 lab=D5B}
C {lab_pin.sym} 1300 760 0 0 {name=l485 lab=TRIM2}
C {lab_pin.sym} 1340 730 0 1 {name=l486 lab=EN5}
C {lab_pin.sym} 1340 760 0 1 {name=l487 lab=VSS}
T {OAI21 pull-down, minimum} 1280 802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 920 0 0 {name=MD5N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 950 0 1 {name=l488 lab=VSS}
C {lab_pin.sym} 1300 920 0 0 {name=l489 lab=TRIM1}
C {lab_pin.sym} 1340 890 0 1 {name=l490 lab=D5B}
C {lab_pin.sym} 1340 920 0 1 {name=l491 lab=VSS}
T {OAI21 pull-down, minimum} 1280 962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 920 0 0 {name=MD5N3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 950 0 1 {name=l492 lab=VSS}
C {lab_pin.sym} 1560 920 0 0 {name=l493 lab=TRIM0}
C {lab_pin.sym} 1600 890 0 1 {name=l494 lab=D5B}
C {lab_pin.sym} 1600 920 0 1 {name=l495 lab=VSS}
T {OAI21 pull-down, minimum} 1540 962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 600 0 0 {name=MD6P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 630 0 1 {name=l496 lab=EN6}
C {lab_pin.sym} 1880 600 0 0 {name=l497 lab=TRIM2}
C {lab_pin.sym} 1920 570 0 1 {name=l498 lab=VDD}
C {lab_pin.sym} 1920 600 0 1 {name=l499 lab=VDD}
T {NAND2 pull-up, static} 1860 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 600 0 0 {name=MD6P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 630 0 1 {name=l500 lab=EN6}
C {lab_pin.sym} 2140 600 0 0 {name=l501 lab=TRIM1}
C {lab_pin.sym} 2180 570 0 1 {name=l502 lab=VDD}
C {lab_pin.sym} 2180 600 0 1 {name=l503 lab=VDD}
T {NAND2 pull-up, static} 2120 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 760 0 0 {name=MD6N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 790 0 1 {name=l504 lab=D6A}
C {lab_pin.sym} 1880 760 0 0 {name=l505 lab=TRIM2}
C {lab_pin.sym} 1920 730 0 1 {name=l506 lab=EN6}
C {lab_pin.sym} 1920 760 0 1 {name=l507 lab=VSS}
T {NAND2 series pull-down, static} 1860 802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 920 0 0 {name=MD6N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 950 0 1 {name=l508 lab=VSS}
C {lab_pin.sym} 1880 920 0 0 {name=l509 lab=TRIM1}
C {lab_pin.sym} 1920 890 0 1 {name=l510 lab=D6A}
C {lab_pin.sym} 1920 920 0 1 {name=l511 lab=VSS}
T {NAND2 series pull-down, static} 1860 962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MD7P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 630 0 1 {name=l512 lab=EN7}
C {lab_pin.sym} 2580 600 0 0 {name=l513 lab=TRIM2}
C {lab_pin.sym} 2620 570 0 1 {name=l514 lab=VDD}
C {lab_pin.sym} 2620 600 0 1 {name=l515 lab=VDD}
T {NAND3 pull-up, static} 2560 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 600 0 0 {name=MD7P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 630 0 1 {name=l516 lab=EN7}
C {lab_pin.sym} 2840 600 0 0 {name=l517 lab=TRIM1}
C {lab_pin.sym} 2880 570 0 1 {name=l518 lab=VDD}
C {lab_pin.sym} 2880 600 0 1 {name=l519 lab=VDD}
T {NAND3 pull-up, static} 2820 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 600 0 0 {name=MD7P3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3140 630 0 1 {name=l520 lab=EN7}
C {lab_pin.sym} 3100 600 0 0 {name=l521 lab=TRIM0}
C {lab_pin.sym} 3140 570 0 1 {name=l522 lab=VDD}
C {lab_pin.sym} 3140 600 0 1 {name=l523 lab=VDD}
T {NAND3 pull-up, static} 3080 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 760 0 0 {name=MD7N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 790 0 1 {name=l524 lab=D7A}
C {lab_pin.sym} 2580 760 0 0 {name=l525 lab=TRIM2}
C {lab_pin.sym} 2620 730 0 1 {name=l526 lab=EN7}
C {lab_pin.sym} 2620 760 0 1 {name=l527 lab=VSS}
T {NAND3 series pull-down, static} 2560 802 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 920 0 0 {name=MD7N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 950 0 1 {name=l528 lab=D7B}
C {lab_pin.sym} 2580 920 0 0 {name=l529 lab=TRIM1}
C {lab_pin.sym} 2620 890 0 1 {name=l530 lab=D7A}
C {lab_pin.sym} 2620 920 0 1 {name=l531 lab=VSS}
T {NAND3 series pull-down, static} 2560 962 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1080 0 0 {name=MD7N3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1110 0 1 {name=l532 lab=VSS}
C {lab_pin.sym} 2580 1080 0 0 {name=l533 lab=TRIM0}
C {lab_pin.sym} 2620 1050 0 1 {name=l534 lab=D7B}
C {lab_pin.sym} 2620 1080 0 1 {name=l535 lab=VSS}
T {NAND3 series pull-down, static} 2560 1122 0 0 0.2 0.2 {}
T {starved stage 1} 220 1300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MS1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1430 0 1 {name=l536 lab=N1}
C {lab_pin.sym} 280 1400 0 0 {name=l537 lab=IN}
C {lab_pin.sym} 320 1370 0 1 {name=l538 lab=VDD}
C {lab_pin.sym} 320 1400 0 1 {name=l539 lab=VDD}
T {unstarved pull-up, reset from IN} 260 1442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=MS1N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1590 0 1 {name=l540 lab=X1}
C {lab_pin.sym} 280 1560 0 0 {name=l541 lab=IN}
C {lab_pin.sym} 320 1530 0 1 {name=l542 lab=N1}
C {lab_pin.sym} 320 1560 0 1 {name=l543 lab=VSS}
T {wide, so the legs set the current} 260 1602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1560 0 0 {name=MS1B l=1u w=0.585u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1590 0 1 {name=l544 lab=VSS}
C {lab_pin.sym} 540 1560 0 0 {name=l545 lab=VDD}
C {lab_pin.sym} 580 1530 0 1 {name=l546 lab=X1}
C {lab_pin.sym} 580 1560 0 1 {name=l547 lab=VSS}
T {base leg, sets code 7} 520 1602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1560 0 0 {name=MS1L1 l=1u w=0.755u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 1590 0 1 {name=l548 lab=VSS}
C {lab_pin.sym} 800 1560 0 0 {name=l549 lab=EN1}
C {lab_pin.sym} 840 1530 0 1 {name=l550 lab=X1}
C {lab_pin.sym} 840 1560 0 1 {name=l551 lab=VSS}
T {leg 1, on below code 1, 12.5% step} 780 1602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1560 0 0 {name=MS1L2 l=1u w=0.495u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1590 0 1 {name=l552 lab=VSS}
C {lab_pin.sym} 1060 1560 0 0 {name=l553 lab=EN2}
C {lab_pin.sym} 1100 1530 0 1 {name=l554 lab=X1}
C {lab_pin.sym} 1100 1560 0 1 {name=l555 lab=VSS}
T {leg 2, on below code 2, 12.5% step} 1040 1602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1560 0 0 {name=MS1L3 l=1u w=0.345u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1590 0 1 {name=l556 lab=VSS}
C {lab_pin.sym} 1320 1560 0 0 {name=l557 lab=EN3}
C {lab_pin.sym} 1360 1530 0 1 {name=l558 lab=X1}
C {lab_pin.sym} 1360 1560 0 1 {name=l559 lab=VSS}
T {leg 3, on below code 3, 12.5% step} 1300 1602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MS1L4 l=2u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 1 {name=l560 lab=VSS}
C {lab_pin.sym} 1580 1560 0 0 {name=l561 lab=EN4}
C {lab_pin.sym} 1620 1530 0 1 {name=l562 lab=X1}
C {lab_pin.sym} 1620 1560 0 1 {name=l563 lab=VSS}
T {leg 4, on below code 4, 12.5% step, L=2u below 0.3u} 1560 1602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1560 0 0 {name=MS1L5 l=2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 1590 0 1 {name=l564 lab=VSS}
C {lab_pin.sym} 1840 1560 0 0 {name=l565 lab=EN5}
C {lab_pin.sym} 1880 1530 0 1 {name=l566 lab=X1}
C {lab_pin.sym} 1880 1560 0 1 {name=l567 lab=VSS}
T {leg 5, on below code 5, 12.5% step, L=2u below 0.3u} 1820 1602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1560 0 0 {name=MS1L6 l=2u w=0.255u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 1590 0 1 {name=l568 lab=VSS}
C {lab_pin.sym} 2100 1560 0 0 {name=l569 lab=EN6}
C {lab_pin.sym} 2140 1530 0 1 {name=l570 lab=X1}
C {lab_pin.sym} 2140 1560 0 1 {name=l571 lab=VSS}
T {leg 6, on below code 6, 12.5% step, L=2u below 0.3u} 2080 1602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1560 0 0 {name=MS1L7 l=2u w=0.205u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1590 0 1 {name=l572 lab=VSS}
C {lab_pin.sym} 2360 1560 0 0 {name=l573 lab=EN7}
C {lab_pin.sym} 2400 1530 0 1 {name=l574 lab=X1}
C {lab_pin.sym} 2400 1560 0 1 {name=l575 lab=VSS}
T {leg 7, on below code 7, 12.5% step, L=2u below 0.3u} 2340 1602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MS1C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1830 0 1 {name=l576 lab=VSS}
C {lab_pin.sym} 280 1800 0 0 {name=l577 lab=N1}
C {lab_pin.sym} 320 1770 0 1 {name=l578 lab=VSS}
C {lab_pin.sym} 320 1800 0 1 {name=l579 lab=VSS}
T {gate load, sets the delay scale} 260 1842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1400 0 0 {name=MI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1430 0 1 {name=l580 lab=N2}
C {lab_pin.sym} 2680 1400 0 0 {name=l581 lab=N1}
C {lab_pin.sym} 2720 1370 0 1 {name=l582 lab=VDD}
C {lab_pin.sym} 2720 1400 0 1 {name=l583 lab=VDD}
T {restores the edge, light load} 2660 1442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1560 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1590 0 1 {name=l584 lab=VSS}
C {lab_pin.sym} 2680 1560 0 0 {name=l585 lab=N1}
C {lab_pin.sym} 2720 1530 0 1 {name=l586 lab=N2}
C {lab_pin.sym} 2720 1560 0 1 {name=l587 lab=VSS}
T {restores the edge, minimum} 2660 1602 0 0 0.2 0.2 {}
T {starved stage 2} 220 2000 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MS2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2130 0 1 {name=l588 lab=N3}
C {lab_pin.sym} 280 2100 0 0 {name=l589 lab=N2}
C {lab_pin.sym} 320 2070 0 1 {name=l590 lab=VDD}
C {lab_pin.sym} 320 2100 0 1 {name=l591 lab=VDD}
T {unstarved pull-up} 260 2142 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2260 0 0 {name=MS2N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2290 0 1 {name=l592 lab=X2}
C {lab_pin.sym} 280 2260 0 0 {name=l593 lab=N2}
C {lab_pin.sym} 320 2230 0 1 {name=l594 lab=N3}
C {lab_pin.sym} 320 2260 0 1 {name=l595 lab=VSS}
T {wide, so the legs set the current} 260 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2260 0 0 {name=MS2B l=1u w=0.585u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2290 0 1 {name=l596 lab=VSS}
C {lab_pin.sym} 540 2260 0 0 {name=l597 lab=VDD}
C {lab_pin.sym} 580 2230 0 1 {name=l598 lab=X2}
C {lab_pin.sym} 580 2260 0 1 {name=l599 lab=VSS}
T {base leg, sets code 7} 520 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2260 0 0 {name=MS2L1 l=1u w=0.755u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2290 0 1 {name=l600 lab=VSS}
C {lab_pin.sym} 800 2260 0 0 {name=l601 lab=EN1}
C {lab_pin.sym} 840 2230 0 1 {name=l602 lab=X2}
C {lab_pin.sym} 840 2260 0 1 {name=l603 lab=VSS}
T {leg 1, on below code 1, 12.5% step} 780 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2260 0 0 {name=MS2L2 l=1u w=0.495u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2290 0 1 {name=l604 lab=VSS}
C {lab_pin.sym} 1060 2260 0 0 {name=l605 lab=EN2}
C {lab_pin.sym} 1100 2230 0 1 {name=l606 lab=X2}
C {lab_pin.sym} 1100 2260 0 1 {name=l607 lab=VSS}
T {leg 2, on below code 2, 12.5% step} 1040 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2260 0 0 {name=MS2L3 l=1u w=0.345u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2290 0 1 {name=l608 lab=VSS}
C {lab_pin.sym} 1320 2260 0 0 {name=l609 lab=EN3}
C {lab_pin.sym} 1360 2230 0 1 {name=l610 lab=X2}
C {lab_pin.sym} 1360 2260 0 1 {name=l611 lab=VSS}
T {leg 3, on below code 3, 12.5% step} 1300 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2260 0 0 {name=MS2L4 l=2u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2290 0 1 {name=l612 lab=VSS}
C {lab_pin.sym} 1580 2260 0 0 {name=l613 lab=EN4}
C {lab_pin.sym} 1620 2230 0 1 {name=l614 lab=X2}
C {lab_pin.sym} 1620 2260 0 1 {name=l615 lab=VSS}
T {leg 4, on below code 4, 12.5% step, L=2u below 0.3u} 1560 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2260 0 0 {name=MS2L5 l=2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2290 0 1 {name=l616 lab=VSS}
C {lab_pin.sym} 1840 2260 0 0 {name=l617 lab=EN5}
C {lab_pin.sym} 1880 2230 0 1 {name=l618 lab=X2}
C {lab_pin.sym} 1880 2260 0 1 {name=l619 lab=VSS}
T {leg 5, on below code 5, 12.5% step, L=2u below 0.3u} 1820 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2260 0 0 {name=MS2L6 l=2u w=0.255u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2290 0 1 {name=l620 lab=VSS}
C {lab_pin.sym} 2100 2260 0 0 {name=l621 lab=EN6}
C {lab_pin.sym} 2140 2230 0 1 {name=l622 lab=X2}
C {lab_pin.sym} 2140 2260 0 1 {name=l623 lab=VSS}
T {leg 6, on below code 6, 12.5% step, L=2u below 0.3u} 2080 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2260 0 0 {name=MS2L7 l=2u w=0.205u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 2290 0 1 {name=l624 lab=VSS}
C {lab_pin.sym} 2360 2260 0 0 {name=l625 lab=EN7}
C {lab_pin.sym} 2400 2230 0 1 {name=l626 lab=X2}
C {lab_pin.sym} 2400 2260 0 1 {name=l627 lab=VSS}
T {leg 7, on below code 7, 12.5% step, L=2u below 0.3u} 2340 2302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=MS2C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2530 0 1 {name=l628 lab=VSS}
C {lab_pin.sym} 280 2500 0 0 {name=l629 lab=N3}
C {lab_pin.sym} 320 2470 0 1 {name=l630 lab=VSS}
C {lab_pin.sym} 320 2500 0 1 {name=l631 lab=VSS}
T {gate load, sets the delay scale} 260 2542 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2100 0 0 {name=MI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2130 0 1 {name=l632 lab=N4}
C {lab_pin.sym} 2680 2100 0 0 {name=l633 lab=N3}
C {lab_pin.sym} 2720 2070 0 1 {name=l634 lab=VDD}
C {lab_pin.sym} 2720 2100 0 1 {name=l635 lab=VDD}
T {restores the edge, light load} 2660 2142 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2260 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2290 0 1 {name=l636 lab=VSS}
C {lab_pin.sym} 2680 2260 0 0 {name=l637 lab=N3}
C {lab_pin.sym} 2720 2230 0 1 {name=l638 lab=N4}
C {lab_pin.sym} 2720 2260 0 1 {name=l639 lab=VSS}
T {restores the edge, minimum} 2660 2302 0 0 0.2 0.2 {}
T {starved stage 3} 220 2700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2800 0 0 {name=MS3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l640 lab=N5}
C {lab_pin.sym} 280 2800 0 0 {name=l641 lab=N4}
C {lab_pin.sym} 320 2770 0 1 {name=l642 lab=VDD}
C {lab_pin.sym} 320 2800 0 1 {name=l643 lab=VDD}
T {unstarved pull-up} 260 2842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2960 0 0 {name=MS3N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2990 0 1 {name=l644 lab=X3}
C {lab_pin.sym} 280 2960 0 0 {name=l645 lab=N4}
C {lab_pin.sym} 320 2930 0 1 {name=l646 lab=N5}
C {lab_pin.sym} 320 2960 0 1 {name=l647 lab=VSS}
T {wide, so the legs set the current} 260 3002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2960 0 0 {name=MS3B l=1u w=0.585u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2990 0 1 {name=l648 lab=VSS}
C {lab_pin.sym} 540 2960 0 0 {name=l649 lab=VDD}
C {lab_pin.sym} 580 2930 0 1 {name=l650 lab=X3}
C {lab_pin.sym} 580 2960 0 1 {name=l651 lab=VSS}
T {base leg, sets code 7} 520 3002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2960 0 0 {name=MS3L1 l=1u w=0.755u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 2990 0 1 {name=l652 lab=VSS}
C {lab_pin.sym} 800 2960 0 0 {name=l653 lab=EN1}
C {lab_pin.sym} 840 2930 0 1 {name=l654 lab=X3}
C {lab_pin.sym} 840 2960 0 1 {name=l655 lab=VSS}
T {leg 1, on below code 1, 12.5% step} 780 3002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2960 0 0 {name=MS3L2 l=1u w=0.495u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2990 0 1 {name=l656 lab=VSS}
C {lab_pin.sym} 1060 2960 0 0 {name=l657 lab=EN2}
C {lab_pin.sym} 1100 2930 0 1 {name=l658 lab=X3}
C {lab_pin.sym} 1100 2960 0 1 {name=l659 lab=VSS}
T {leg 2, on below code 2, 12.5% step} 1040 3002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2960 0 0 {name=MS3L3 l=1u w=0.345u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2990 0 1 {name=l660 lab=VSS}
C {lab_pin.sym} 1320 2960 0 0 {name=l661 lab=EN3}
C {lab_pin.sym} 1360 2930 0 1 {name=l662 lab=X3}
C {lab_pin.sym} 1360 2960 0 1 {name=l663 lab=VSS}
T {leg 3, on below code 3, 12.5% step} 1300 3002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2960 0 0 {name=MS3L4 l=2u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2990 0 1 {name=l664 lab=VSS}
C {lab_pin.sym} 1580 2960 0 0 {name=l665 lab=EN4}
C {lab_pin.sym} 1620 2930 0 1 {name=l666 lab=X3}
C {lab_pin.sym} 1620 2960 0 1 {name=l667 lab=VSS}
T {leg 4, on below code 4, 12.5% step, L=2u below 0.3u} 1560 3002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2960 0 0 {name=MS3L5 l=2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2990 0 1 {name=l668 lab=VSS}
C {lab_pin.sym} 1840 2960 0 0 {name=l669 lab=EN5}
C {lab_pin.sym} 1880 2930 0 1 {name=l670 lab=X3}
C {lab_pin.sym} 1880 2960 0 1 {name=l671 lab=VSS}
T {leg 5, on below code 5, 12.5% step, L=2u below 0.3u} 1820 3002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2960 0 0 {name=MS3L6 l=2u w=0.255u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2990 0 1 {name=l672 lab=VSS}
C {lab_pin.sym} 2100 2960 0 0 {name=l673 lab=EN6}
C {lab_pin.sym} 2140 2930 0 1 {name=l674 lab=X3}
C {lab_pin.sym} 2140 2960 0 1 {name=l675 lab=VSS}
T {leg 6, on below code 6, 12.5% step, L=2u below 0.3u} 2080 3002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2960 0 0 {name=MS3L7 l=2u w=0.205u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 2990 0 1 {name=l676 lab=VSS}
C {lab_pin.sym} 2360 2960 0 0 {name=l677 lab=EN7}
C {lab_pin.sym} 2400 2930 0 1 {name=l678 lab=X3}
C {lab_pin.sym} 2400 2960 0 1 {name=l679 lab=VSS}
T {leg 7, on below code 7, 12.5% step, L=2u below 0.3u} 2340 3002 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3200 0 0 {name=MS3C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3230 0 1 {name=l680 lab=VSS}
C {lab_pin.sym} 280 3200 0 0 {name=l681 lab=N5}
C {lab_pin.sym} 320 3170 0 1 {name=l682 lab=VSS}
C {lab_pin.sym} 320 3200 0 1 {name=l683 lab=VSS}
T {gate load, sets the delay scale} 260 3242 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2800 0 0 {name=MI3P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2830 0 1 {name=l684 lab=N6}
C {lab_pin.sym} 2680 2800 0 0 {name=l685 lab=N5}
C {lab_pin.sym} 2720 2770 0 1 {name=l686 lab=VDD}
C {lab_pin.sym} 2720 2800 0 1 {name=l687 lab=VDD}
T {restores the edge, light load} 2660 2842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2960 0 0 {name=MI3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2990 0 1 {name=l688 lab=VSS}
C {lab_pin.sym} 2680 2960 0 0 {name=l689 lab=N5}
C {lab_pin.sym} 2720 2930 0 1 {name=l690 lab=N6}
C {lab_pin.sym} 2720 2960 0 1 {name=l691 lab=VSS}
T {restores the edge, minimum} 2660 3002 0 0 0.2 0.2 {}
T {starved stage 4} 220 3400 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3500 0 0 {name=MS4P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3530 0 1 {name=l692 lab=N7}
C {lab_pin.sym} 280 3500 0 0 {name=l693 lab=N6}
C {lab_pin.sym} 320 3470 0 1 {name=l694 lab=VDD}
C {lab_pin.sym} 320 3500 0 1 {name=l695 lab=VDD}
T {unstarved pull-up} 260 3542 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3660 0 0 {name=MS4N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3690 0 1 {name=l696 lab=X4}
C {lab_pin.sym} 280 3660 0 0 {name=l697 lab=N6}
C {lab_pin.sym} 320 3630 0 1 {name=l698 lab=N7}
C {lab_pin.sym} 320 3660 0 1 {name=l699 lab=VSS}
T {wide, so the legs set the current} 260 3702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3660 0 0 {name=MS4B l=1u w=0.585u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3690 0 1 {name=l700 lab=VSS}
C {lab_pin.sym} 540 3660 0 0 {name=l701 lab=VDD}
C {lab_pin.sym} 580 3630 0 1 {name=l702 lab=X4}
C {lab_pin.sym} 580 3660 0 1 {name=l703 lab=VSS}
T {base leg, sets code 7} 520 3702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 3660 0 0 {name=MS4L1 l=1u w=0.755u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 3690 0 1 {name=l704 lab=VSS}
C {lab_pin.sym} 800 3660 0 0 {name=l705 lab=EN1}
C {lab_pin.sym} 840 3630 0 1 {name=l706 lab=X4}
C {lab_pin.sym} 840 3660 0 1 {name=l707 lab=VSS}
T {leg 1, on below code 1, 12.5% step} 780 3702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 3660 0 0 {name=MS4L2 l=1u w=0.495u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3690 0 1 {name=l708 lab=VSS}
C {lab_pin.sym} 1060 3660 0 0 {name=l709 lab=EN2}
C {lab_pin.sym} 1100 3630 0 1 {name=l710 lab=X4}
C {lab_pin.sym} 1100 3660 0 1 {name=l711 lab=VSS}
T {leg 2, on below code 2, 12.5% step} 1040 3702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 3660 0 0 {name=MS4L3 l=1u w=0.345u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 3690 0 1 {name=l712 lab=VSS}
C {lab_pin.sym} 1320 3660 0 0 {name=l713 lab=EN3}
C {lab_pin.sym} 1360 3630 0 1 {name=l714 lab=X4}
C {lab_pin.sym} 1360 3660 0 1 {name=l715 lab=VSS}
T {leg 3, on below code 3, 12.5% step} 1300 3702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3660 0 0 {name=MS4L4 l=2u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3690 0 1 {name=l716 lab=VSS}
C {lab_pin.sym} 1580 3660 0 0 {name=l717 lab=EN4}
C {lab_pin.sym} 1620 3630 0 1 {name=l718 lab=X4}
C {lab_pin.sym} 1620 3660 0 1 {name=l719 lab=VSS}
T {leg 4, on below code 4, 12.5% step, L=2u below 0.3u} 1560 3702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 3660 0 0 {name=MS4L5 l=2u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 3690 0 1 {name=l720 lab=VSS}
C {lab_pin.sym} 1840 3660 0 0 {name=l721 lab=EN5}
C {lab_pin.sym} 1880 3630 0 1 {name=l722 lab=X4}
C {lab_pin.sym} 1880 3660 0 1 {name=l723 lab=VSS}
T {leg 5, on below code 5, 12.5% step, L=2u below 0.3u} 1820 3702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 3660 0 0 {name=MS4L6 l=2u w=0.255u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 3690 0 1 {name=l724 lab=VSS}
C {lab_pin.sym} 2100 3660 0 0 {name=l725 lab=EN6}
C {lab_pin.sym} 2140 3630 0 1 {name=l726 lab=X4}
C {lab_pin.sym} 2140 3660 0 1 {name=l727 lab=VSS}
T {leg 6, on below code 6, 12.5% step, L=2u below 0.3u} 2080 3702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 3660 0 0 {name=MS4L7 l=2u w=0.205u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 3690 0 1 {name=l728 lab=VSS}
C {lab_pin.sym} 2360 3660 0 0 {name=l729 lab=EN7}
C {lab_pin.sym} 2400 3630 0 1 {name=l730 lab=X4}
C {lab_pin.sym} 2400 3660 0 1 {name=l731 lab=VSS}
T {leg 7, on below code 7, 12.5% step, L=2u below 0.3u} 2340 3702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3900 0 0 {name=MS4C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3930 0 1 {name=l732 lab=VSS}
C {lab_pin.sym} 280 3900 0 0 {name=l733 lab=N7}
C {lab_pin.sym} 320 3870 0 1 {name=l734 lab=VSS}
C {lab_pin.sym} 320 3900 0 1 {name=l735 lab=VSS}
T {gate load, sets the delay scale} 260 3942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3500 0 0 {name=MI4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3530 0 1 {name=l736 lab=OUT}
C {lab_pin.sym} 2680 3500 0 0 {name=l737 lab=N7}
C {lab_pin.sym} 2720 3470 0 1 {name=l738 lab=VDD}
C {lab_pin.sym} 2720 3500 0 1 {name=l739 lab=VDD}
T {drives STROBE} 2660 3542 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3660 0 0 {name=MI4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3690 0 1 {name=l740 lab=VSS}
C {lab_pin.sym} 2680 3660 0 0 {name=l741 lab=N7}
C {lab_pin.sym} 2720 3630 0 1 {name=l742 lab=OUT}
C {lab_pin.sym} 2720 3660 0 1 {name=l743 lab=VSS}
T {drives STROBE} 2660 3702 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 2100 0 0 {name=MS2R l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 2130 0 1 {name=l744 lab=N3}
C {lab_pin.sym} 2940 2100 0 0 {name=l745 lab=IN}
C {lab_pin.sym} 2980 2070 0 1 {name=l746 lab=VDD}
C {lab_pin.sym} 2980 2100 0 1 {name=l747 lab=VDD}
T {reset from IN, off while IN is high} 2920 2142 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 2800 0 0 {name=MS3R l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 2830 0 1 {name=l748 lab=N5}
C {lab_pin.sym} 2940 2800 0 0 {name=l749 lab=IN}
C {lab_pin.sym} 2980 2770 0 1 {name=l750 lab=VDD}
C {lab_pin.sym} 2980 2800 0 1 {name=l751 lab=VDD}
T {reset from IN, off while IN is high} 2920 2842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 3500 0 0 {name=MS4R l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 3530 0 1 {name=l752 lab=N7}
C {lab_pin.sym} 2940 3500 0 0 {name=l753 lab=IN}
C {lab_pin.sym} 2980 3470 0 1 {name=l754 lab=VDD}
C {lab_pin.sym} 2980 3500 0 1 {name=l755 lab=VDD}
T {reset from IN, off while IN is high} 2920 3542 0 0 0.2 0.2 {}
T {Stages 2 to 4 are also reset from IN, so the line recovers in one stage delay and the read clock latch is free again well inside the cycle.} 2900 1900 0 0 0.2 0.2 {}

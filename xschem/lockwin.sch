v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {lockwin: phase_ok = 1 when both UP and DN pulses are narrower than about 400 ps, sampled on ref edges} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=up}
C {ipin.sym} -600 60 0 0 {name=p2 lab=dn}
C {ipin.sym} -600 120 0 0 {name=p3 lab=ref}
C {opin.sym} -600 180 0 0 {name=p4 lab=phase_ok}
C {iopin.sym} -600 240 0 0 {name=p5 lab=vddd}
C {iopin.sym} -600 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MuL0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=up}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vddd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=ud0}
T {MuL0p: drives the RC: its own delay ~30 ps} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MuL0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=up}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=ud0}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=vss}
T {MuL0n: drives the RC: its own delay ~30 ps} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Ru w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=ud0}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=ud1}
T {Ru: 2 kOhm: with 23 fF ~50 ps and a slow edge into L1; the gates and latch add the rest of ~400 ps} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cu model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=ud1}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
T {Cu: 23 fF MIM: the RC's capacitor} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MuL1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=ud1}
C {lab_pin.sym} 1620 0 0 0 {name=l14 lab=vddd}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=vddd}
C {lab_pin.sym} 1620 30 0 0 {name=l16 lab=ud2}
T {MuL1p: squares the RC edge and restores the polarity: d2 is the pulse delayed ~400 ps} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MuL1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=ud1}
C {lab_pin.sym} 2020 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=ud2}
C {lab_pin.sym} 2020 30 0 0 {name=l20 lab=vss}
T {MuL1n: squares the RC edge and restores the polarity: d2 is the pulse delayed ~400 ps} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mun1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=up}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vddd}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=vddd}
C {lab_pin.sym} 20 330 0 0 {name=l24 lab=uw}
T {Mun1: NAND pull-up} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=Mun2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l25 lab=ud2}
C {lab_pin.sym} 420 300 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=vddd}
C {lab_pin.sym} 420 330 0 0 {name=l28 lab=uw}
T {Mun2: NAND pull-up} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mun3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l29 lab=up}
C {lab_pin.sym} 820 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l31 lab=uw}
C {lab_pin.sym} 820 330 0 0 {name=l32 lab=us}
T {Mun3: NAND series pull-down} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mun4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l33 lab=ud2}
C {lab_pin.sym} 1220 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l35 lab=us}
C {lab_pin.sym} 1220 330 0 0 {name=l36 lab=vss}
T {Mun4: NAND series pull-down} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MdL0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l37 lab=dn}
C {lab_pin.sym} 1620 300 0 0 {name=l38 lab=vddd}
C {lab_pin.sym} 1620 270 0 0 {name=l39 lab=vddd}
C {lab_pin.sym} 1620 330 0 0 {name=l40 lab=dd0}
T {MdL0p: drives the RC: its own delay ~30 ps} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MdL0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 2020 300 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 2020 270 0 0 {name=l43 lab=dd0}
C {lab_pin.sym} 2020 330 0 0 {name=l44 lab=vss}
T {MdL0n: drives the RC: its own delay ~30 ps} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rd w=0.5u l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=dd0}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=dd1}
T {Rd: 2 kOhm: with 23 fF ~50 ps and a slow edge into L1; the gates and latch add the rest of ~400 ps} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=Cd model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l47 lab=dd1}
C {lab_pin.sym} 400 630 0 0 {name=l48 lab=vss}
T {Cd: 23 fF MIM: the RC's capacitor} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MdL1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l49 lab=dd1}
C {lab_pin.sym} 820 600 0 0 {name=l50 lab=vddd}
C {lab_pin.sym} 820 570 0 0 {name=l51 lab=vddd}
C {lab_pin.sym} 820 630 0 0 {name=l52 lab=dd2}
T {MdL1p: squares the RC edge and restores the polarity: d2 is the pulse delayed ~400 ps} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MdL1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l53 lab=dd1}
C {lab_pin.sym} 1220 600 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l55 lab=dd2}
C {lab_pin.sym} 1220 630 0 0 {name=l56 lab=vss}
T {MdL1n: squares the RC edge and restores the polarity: d2 is the pulse delayed ~400 ps} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=Mdn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l57 lab=dn}
C {lab_pin.sym} 1620 600 0 0 {name=l58 lab=vddd}
C {lab_pin.sym} 1620 570 0 0 {name=l59 lab=vddd}
C {lab_pin.sym} 1620 630 0 0 {name=l60 lab=dw}
T {Mdn1: NAND pull-up} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=Mdn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l61 lab=dd2}
C {lab_pin.sym} 2020 600 0 0 {name=l62 lab=vddd}
C {lab_pin.sym} 2020 570 0 0 {name=l63 lab=vddd}
C {lab_pin.sym} 2020 630 0 0 {name=l64 lab=dw}
T {Mdn2: NAND pull-up} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Mdn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l65 lab=dn}
C {lab_pin.sym} 20 900 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=dw}
C {lab_pin.sym} 20 930 0 0 {name=l68 lab=ds}
T {Mdn3: NAND series pull-down} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=Mdn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l69 lab=dd2}
C {lab_pin.sym} 420 900 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 420 870 0 0 {name=l71 lab=ds}
C {lab_pin.sym} 420 930 0 0 {name=l72 lab=vss}
T {Mdn4: NAND series pull-down} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=Ms1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l73 lab=uw}
C {lab_pin.sym} 820 900 0 0 {name=l74 lab=vddd}
C {lab_pin.sym} 820 870 0 0 {name=l75 lab=vddd}
C {lab_pin.sym} 820 930 0 0 {name=l76 lab=set}
T {Ms1: NAND pull-up: set is high while a wide pulse lasts} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Ms2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l77 lab=dw}
C {lab_pin.sym} 1220 900 0 0 {name=l78 lab=vddd}
C {lab_pin.sym} 1220 870 0 0 {name=l79 lab=vddd}
C {lab_pin.sym} 1220 930 0 0 {name=l80 lab=set}
T {Ms2: NAND pull-up} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=Ms3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l81 lab=uw}
C {lab_pin.sym} 1620 900 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1620 870 0 0 {name=l83 lab=set}
C {lab_pin.sym} 1620 930 0 0 {name=l84 lab=ss}
T {Ms3: NAND series pull-down} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=Ms4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l85 lab=dw}
C {lab_pin.sym} 2020 900 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 2020 870 0 0 {name=l87 lab=ss}
C {lab_pin.sym} 2020 930 0 0 {name=l88 lab=vss}
T {Ms4: NAND series pull-down} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MR0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l89 lab=ref}
C {lab_pin.sym} 20 1200 0 0 {name=l90 lab=vddd}
C {lab_pin.sym} 20 1170 0 0 {name=l91 lab=vddd}
C {lab_pin.sym} 20 1230 0 0 {name=l92 lab=rb}
T {MR0p: ref inverted: the flag is sampled and cleared at the falling edge, mid-way between the pulses} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MR0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l93 lab=ref}
C {lab_pin.sym} 420 1200 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 420 1170 0 0 {name=l95 lab=rb}
C {lab_pin.sym} 420 1230 0 0 {name=l96 lab=vss}
T {MR0n: ref inverted: the flag is sampled and cleared at the falling edge, mid-way between the pulses} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MR1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l97 lab=rb}
C {lab_pin.sym} 820 1200 0 0 {name=l98 lab=vddd}
C {lab_pin.sym} 820 1170 0 0 {name=l99 lab=vddd}
C {lab_pin.sym} 820 1230 0 0 {name=l100 lab=r1}
T {MR1p: clear-pulse start} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MR1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l101 lab=rb}
C {lab_pin.sym} 1220 1200 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1220 1170 0 0 {name=l103 lab=r1}
C {lab_pin.sym} 1220 1230 0 0 {name=l104 lab=vss}
T {MR1n: clear-pulse start} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MR2p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l105 lab=r1}
C {lab_pin.sym} 1620 1200 0 0 {name=l106 lab=vddd}
C {lab_pin.sym} 1620 1170 0 0 {name=l107 lab=vddd}
C {lab_pin.sym} 1620 1230 0 0 {name=l108 lab=r2}
T {MR2p: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MR2n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l109 lab=r1}
C {lab_pin.sym} 2020 1200 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2020 1170 0 0 {name=l111 lab=r2}
C {lab_pin.sym} 2020 1230 0 0 {name=l112 lab=vss}
T {MR2n: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MR3p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l113 lab=r2}
C {lab_pin.sym} 20 1500 0 0 {name=l114 lab=vddd}
C {lab_pin.sym} 20 1470 0 0 {name=l115 lab=vddd}
C {lab_pin.sym} 20 1530 0 0 {name=l116 lab=r3}
T {MR3p: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MR3n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l117 lab=r2}
C {lab_pin.sym} 420 1500 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 420 1470 0 0 {name=l119 lab=r3}
C {lab_pin.sym} 420 1530 0 0 {name=l120 lab=vss}
T {MR3n: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MR4p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l121 lab=r3}
C {lab_pin.sym} 820 1500 0 0 {name=l122 lab=vddd}
C {lab_pin.sym} 820 1470 0 0 {name=l123 lab=vddd}
C {lab_pin.sym} 820 1530 0 0 {name=l124 lab=r4}
T {MR4p: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MR4n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l125 lab=r3}
C {lab_pin.sym} 1220 1500 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l127 lab=r4}
C {lab_pin.sym} 1220 1530 0 0 {name=l128 lab=vss}
T {MR4n: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MR5p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l129 lab=r4}
C {lab_pin.sym} 1620 1500 0 0 {name=l130 lab=vddd}
C {lab_pin.sym} 1620 1470 0 0 {name=l131 lab=vddd}
C {lab_pin.sym} 1620 1530 0 0 {name=l132 lab=r5}
T {MR5p: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MR5n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l133 lab=r4}
C {lab_pin.sym} 2020 1500 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2020 1470 0 0 {name=l135 lab=r5}
C {lab_pin.sym} 2020 1530 0 0 {name=l136 lab=vss}
T {MR5n: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MR6p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l137 lab=r5}
C {lab_pin.sym} 20 1800 0 0 {name=l138 lab=vddd}
C {lab_pin.sym} 20 1770 0 0 {name=l139 lab=vddd}
C {lab_pin.sym} 20 1830 0 0 {name=l140 lab=r6}
T {MR6p: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MR6n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l141 lab=r5}
C {lab_pin.sym} 420 1800 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 420 1770 0 0 {name=l143 lab=r6}
C {lab_pin.sym} 420 1830 0 0 {name=l144 lab=vss}
T {MR6n: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=Mc1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l145 lab=r1}
C {lab_pin.sym} 820 1800 0 0 {name=l146 lab=vddd}
C {lab_pin.sym} 820 1770 0 0 {name=l147 lab=vddd}
C {lab_pin.sym} 820 1830 0 0 {name=l148 lab=cx}
T {Mc1: clear NOR, series pull-up} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=Mc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l149 lab=r6}
C {lab_pin.sym} 1220 1800 0 0 {name=l150 lab=vddd}
C {lab_pin.sym} 1220 1770 0 0 {name=l151 lab=cx}
C {lab_pin.sym} 1220 1830 0 0 {name=l152 lab=clr}
T {Mc2: clear NOR, series pull-up} 1240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=Mc3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l153 lab=r1}
C {lab_pin.sym} 1620 1800 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1620 1770 0 0 {name=l155 lab=clr}
C {lab_pin.sym} 1620 1830 0 0 {name=l156 lab=vss}
T {Mc3: clear NOR pull-down} 1640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=Mc4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l157 lab=r6}
C {lab_pin.sym} 2020 1800 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2020 1770 0 0 {name=l159 lab=clr}
C {lab_pin.sym} 2020 1830 0 0 {name=l160 lab=vss}
T {Mc4: clear NOR pull-down} 2040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=Mf1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l161 lab=clr}
C {lab_pin.sym} 20 2100 0 0 {name=l162 lab=vddd}
C {lab_pin.sym} 20 2070 0 0 {name=l163 lab=vddd}
C {lab_pin.sym} 20 2130 0 0 {name=l164 lab=fx}
T {Mf1: latch NOR f = NOR(clr, fb), series pull-up; 3 um so that a 100 ps set flips the latch at the slow corner} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=Mf2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l165 lab=fb}
C {lab_pin.sym} 420 2100 0 0 {name=l166 lab=vddd}
C {lab_pin.sym} 420 2070 0 0 {name=l167 lab=fx}
C {lab_pin.sym} 420 2130 0 0 {name=l168 lab=f}
T {Mf2: latch NOR, series pull-up} 440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=Mf3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l169 lab=clr}
C {lab_pin.sym} 820 2100 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 820 2070 0 0 {name=l171 lab=f}
C {lab_pin.sym} 820 2130 0 0 {name=l172 lab=vss}
T {Mf3: latch NOR pull-down: clear wins} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=Mf4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2100 0 0 {name=l173 lab=fb}
C {lab_pin.sym} 1220 2100 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 1220 2070 0 0 {name=l175 lab=f}
C {lab_pin.sym} 1220 2130 0 0 {name=l176 lab=vss}
T {Mf4: latch NOR pull-down} 1240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=Mg1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2100 0 0 {name=l177 lab=set}
C {lab_pin.sym} 1620 2100 0 0 {name=l178 lab=vddd}
C {lab_pin.sym} 1620 2070 0 0 {name=l179 lab=vddd}
C {lab_pin.sym} 1620 2130 0 0 {name=l180 lab=gx}
T {Mg1: latch NOR fb = NOR(set, f), series pull-up} 1640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=Mg2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2100 0 0 {name=l181 lab=f}
C {lab_pin.sym} 2020 2100 0 0 {name=l182 lab=vddd}
C {lab_pin.sym} 2020 2070 0 0 {name=l183 lab=gx}
C {lab_pin.sym} 2020 2130 0 0 {name=l184 lab=fb}
T {Mg2: latch NOR, series pull-up} 2040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mg3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l185 lab=set}
C {lab_pin.sym} 20 2400 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 20 2370 0 0 {name=l187 lab=fb}
C {lab_pin.sym} 20 2430 0 0 {name=l188 lab=vss}
T {Mg3: latch NOR pull-down: set pulls fb down fast} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=Mg4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2400 0 0 {name=l189 lab=f}
C {lab_pin.sym} 420 2400 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 420 2370 0 0 {name=l191 lab=fb}
C {lab_pin.sym} 420 2430 0 0 {name=l192 lab=vss}
T {Mg4: latch NOR pull-down} 440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=Mt1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l193 lab=f}
C {lab_pin.sym} 820 2400 0 0 {name=l194 lab=vddd}
C {lab_pin.sym} 820 2370 0 0 {name=l195 lab=vddd}
C {lab_pin.sym} 820 2430 0 0 {name=l196 lab=t1}
T {Mt1: TSPC stage 1: ta = not f while rb is low} 840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=Mt2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=l197 lab=rb}
C {lab_pin.sym} 1220 2400 0 0 {name=l198 lab=vddd}
C {lab_pin.sym} 1220 2370 0 0 {name=l199 lab=t1}
C {lab_pin.sym} 1220 2430 0 0 {name=l200 lab=ta}
T {Mt2: TSPC stage 1} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=Mt3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l201 lab=f}
C {lab_pin.sym} 1620 2400 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1620 2370 0 0 {name=l203 lab=ta}
C {lab_pin.sym} 1620 2430 0 0 {name=l204 lab=vss}
T {Mt3: TSPC stage 1} 1640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=Mt4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2400 0 0 {name=l205 lab=rb}
C {lab_pin.sym} 2020 2400 0 0 {name=l206 lab=vddd}
C {lab_pin.sym} 2020 2370 0 0 {name=l207 lab=vddd}
C {lab_pin.sym} 2020 2430 0 0 {name=l208 lab=tb}
T {Mt4: TSPC stage 2: precharge while rb is low} 2040 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=Mt5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l209 lab=ta}
C {lab_pin.sym} 20 2700 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 20 2670 0 0 {name=l211 lab=tb}
C {lab_pin.sym} 20 2730 0 0 {name=l212 lab=t2}
T {Mt5: TSPC stage 2} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=Mt6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2700 0 0 {name=l213 lab=rb}
C {lab_pin.sym} 420 2700 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 420 2670 0 0 {name=l215 lab=t2}
C {lab_pin.sym} 420 2730 0 0 {name=l216 lab=vss}
T {Mt6: TSPC stage 2} 440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=Mt7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2700 0 0 {name=l217 lab=tb}
C {lab_pin.sym} 820 2700 0 0 {name=l218 lab=vddd}
C {lab_pin.sym} 820 2670 0 0 {name=l219 lab=vddd}
C {lab_pin.sym} 820 2730 0 0 {name=l220 lab=tq}
T {Mt7: TSPC stage 3: tq = not f, held while rb is low} 840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=Mt8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2700 0 0 {name=l221 lab=rb}
C {lab_pin.sym} 1220 2700 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1220 2670 0 0 {name=l223 lab=tq}
C {lab_pin.sym} 1220 2730 0 0 {name=l224 lab=t3}
T {Mt8: TSPC stage 3} 1240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=Mt9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2700 0 0 {name=l225 lab=tb}
C {lab_pin.sym} 1620 2700 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1620 2670 0 0 {name=l227 lab=t3}
C {lab_pin.sym} 1620 2730 0 0 {name=l228 lab=vss}
T {Mt9: TSPC stage 3} 1640 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2700 0 0 {name=MO1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2700 0 0 {name=l229 lab=tq}
C {lab_pin.sym} 2020 2700 0 0 {name=l230 lab=vddd}
C {lab_pin.sym} 2020 2670 0 0 {name=l231 lab=vddd}
C {lab_pin.sym} 2020 2730 0 0 {name=l232 lab=tqb}
T {MO1p: buffer: the dynamic node sees one small gate} 2040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MO1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l233 lab=tq}
C {lab_pin.sym} 20 3000 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 20 2970 0 0 {name=l235 lab=tqb}
C {lab_pin.sym} 20 3030 0 0 {name=l236 lab=vss}
T {MO1n: buffer: the dynamic node sees one small gate} 40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=MO2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3000 0 0 {name=l237 lab=tqb}
C {lab_pin.sym} 420 3000 0 0 {name=l238 lab=vddd}
C {lab_pin.sym} 420 2970 0 0 {name=l239 lab=vddd}
C {lab_pin.sym} 420 3030 0 0 {name=l240 lab=phase_ok}
T {MO2p: output to the logic's synchroniser} 440 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MO2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3000 0 0 {name=l241 lab=tqb}
C {lab_pin.sym} 820 3000 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 820 2970 0 0 {name=l243 lab=phase_ok}
C {lab_pin.sym} 820 3030 0 0 {name=l244 lab=vss}
T {MO2n: output to the logic's synchroniser} 840 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l245 lab=phase_ok}
C {lab_pin.sym} 1200 3030 0 0 {name=l246 lab=vss}
T {CWO: phase_ok wire to the logic: ~100 um at 0.1 fF/um} 1240 3040 0 0 0.2 0.2 {}

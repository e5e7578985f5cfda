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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MuL0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=up}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vddd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=ud0}
T {MuL0p: delay stage: ~100 ps each into the next stage and its load} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MuL0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=up}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=ud0}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=vss}
T {MuL0n: delay stage: ~100 ps each into the next stage and its load} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=Cu0 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=ud0}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {Cu0: delay load: 2.5 fF sets ~80 ps a stage, a 400 ps threshold with the gates (not wire)} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MuL1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=ud0}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vddd}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=ud1}
T {MuL1p: delay stage: ~100 ps each into the next stage and its load} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MuL1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=ud0}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=ud1}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=vss}
T {MuL1n: delay stage: ~100 ps each into the next stage and its load} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=Cu1 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=ud1}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=vss}
T {Cu1: delay load: 2.5 fF sets ~80 ps a stage, a 400 ps threshold with the gates (not wire)} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MuL2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=ud1}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vddd}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=vddd}
C {lab_pin.sym} 20 330 0 0 {name=l24 lab=ud2}
T {MuL2p: delay stage: ~100 ps each into the next stage and its load} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MuL2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l25 lab=ud1}
C {lab_pin.sym} 420 300 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=ud2}
C {lab_pin.sym} 420 330 0 0 {name=l28 lab=vss}
T {MuL2n: delay stage: ~100 ps each into the next stage and its load} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=Cu2 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l29 lab=ud2}
C {lab_pin.sym} 800 330 0 0 {name=l30 lab=vss}
T {Cu2: delay load: 2.5 fF sets ~80 ps a stage, a 400 ps threshold with the gates (not wire)} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MuL3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l31 lab=ud2}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vddd}
C {lab_pin.sym} 1220 270 0 0 {name=l33 lab=vddd}
C {lab_pin.sym} 1220 330 0 0 {name=l34 lab=ud3}
T {MuL3p: delay stage: ~100 ps each into the next stage and its load} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MuL3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l35 lab=ud2}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1620 270 0 0 {name=l37 lab=ud3}
C {lab_pin.sym} 1620 330 0 0 {name=l38 lab=vss}
T {MuL3n: delay stage: ~100 ps each into the next stage and its load} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=Cu3 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l39 lab=ud3}
C {lab_pin.sym} 2000 330 0 0 {name=l40 lab=vss}
T {Cu3: delay load: 2.5 fF sets ~80 ps a stage, a 400 ps threshold with the gates (not wire)} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mun1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=up}
C {lab_pin.sym} 20 600 0 0 {name=l42 lab=vddd}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=vddd}
C {lab_pin.sym} 20 630 0 0 {name=l44 lab=uw}
T {Mun1: NAND pull-up} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mun2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l45 lab=ud3}
C {lab_pin.sym} 420 600 0 0 {name=l46 lab=vddd}
C {lab_pin.sym} 420 570 0 0 {name=l47 lab=vddd}
C {lab_pin.sym} 420 630 0 0 {name=l48 lab=uw}
T {Mun2: NAND pull-up} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=Mun3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l49 lab=up}
C {lab_pin.sym} 820 600 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l51 lab=uw}
C {lab_pin.sym} 820 630 0 0 {name=l52 lab=us}
T {Mun3: NAND series pull-down} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mun4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l53 lab=ud3}
C {lab_pin.sym} 1220 600 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l55 lab=us}
C {lab_pin.sym} 1220 630 0 0 {name=l56 lab=vss}
T {Mun4: NAND series pull-down} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MdL0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l57 lab=dn}
C {lab_pin.sym} 1620 600 0 0 {name=l58 lab=vddd}
C {lab_pin.sym} 1620 570 0 0 {name=l59 lab=vddd}
C {lab_pin.sym} 1620 630 0 0 {name=l60 lab=dd0}
T {MdL0p: delay stage: ~100 ps each into the next stage and its load} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MdL0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l61 lab=dn}
C {lab_pin.sym} 2020 600 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2020 570 0 0 {name=l63 lab=dd0}
C {lab_pin.sym} 2020 630 0 0 {name=l64 lab=vss}
T {MdL0n: delay stage: ~100 ps each into the next stage and its load} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=Cd0 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l65 lab=dd0}
C {lab_pin.sym} 0 930 0 0 {name=l66 lab=vss}
T {Cd0: delay load: 2.5 fF sets ~80 ps a stage, a 400 ps threshold with the gates (not wire)} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MdL1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l67 lab=dd0}
C {lab_pin.sym} 420 900 0 0 {name=l68 lab=vddd}
C {lab_pin.sym} 420 870 0 0 {name=l69 lab=vddd}
C {lab_pin.sym} 420 930 0 0 {name=l70 lab=dd1}
T {MdL1p: delay stage: ~100 ps each into the next stage and its load} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MdL1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l71 lab=dd0}
C {lab_pin.sym} 820 900 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 820 870 0 0 {name=l73 lab=dd1}
C {lab_pin.sym} 820 930 0 0 {name=l74 lab=vss}
T {MdL1n: delay stage: ~100 ps each into the next stage and its load} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=Cd1 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l75 lab=dd1}
C {lab_pin.sym} 1200 930 0 0 {name=l76 lab=vss}
T {Cd1: delay load: 2.5 fF sets ~80 ps a stage, a 400 ps threshold with the gates (not wire)} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MdL2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l77 lab=dd1}
C {lab_pin.sym} 1620 900 0 0 {name=l78 lab=vddd}
C {lab_pin.sym} 1620 870 0 0 {name=l79 lab=vddd}
C {lab_pin.sym} 1620 930 0 0 {name=l80 lab=dd2}
T {MdL2p: delay stage: ~100 ps each into the next stage and its load} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MdL2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l81 lab=dd1}
C {lab_pin.sym} 2020 900 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2020 870 0 0 {name=l83 lab=dd2}
C {lab_pin.sym} 2020 930 0 0 {name=l84 lab=vss}
T {MdL2n: delay stage: ~100 ps each into the next stage and its load} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=Cd2 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l85 lab=dd2}
C {lab_pin.sym} 0 1230 0 0 {name=l86 lab=vss}
T {Cd2: delay load: 2.5 fF sets ~80 ps a stage, a 400 ps threshold with the gates (not wire)} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MdL3p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l87 lab=dd2}
C {lab_pin.sym} 420 1200 0 0 {name=l88 lab=vddd}
C {lab_pin.sym} 420 1170 0 0 {name=l89 lab=vddd}
C {lab_pin.sym} 420 1230 0 0 {name=l90 lab=dd3}
T {MdL3p: delay stage: ~100 ps each into the next stage and its load} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MdL3n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l91 lab=dd2}
C {lab_pin.sym} 820 1200 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 820 1170 0 0 {name=l93 lab=dd3}
C {lab_pin.sym} 820 1230 0 0 {name=l94 lab=vss}
T {MdL3n: delay stage: ~100 ps each into the next stage and its load} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=Cd3 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l95 lab=dd3}
C {lab_pin.sym} 1200 1230 0 0 {name=l96 lab=vss}
T {Cd3: delay load: 2.5 fF sets ~80 ps a stage, a 400 ps threshold with the gates (not wire)} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Mdn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l97 lab=dn}
C {lab_pin.sym} 1620 1200 0 0 {name=l98 lab=vddd}
C {lab_pin.sym} 1620 1170 0 0 {name=l99 lab=vddd}
C {lab_pin.sym} 1620 1230 0 0 {name=l100 lab=dw}
T {Mdn1: NAND pull-up} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=Mdn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l101 lab=dd3}
C {lab_pin.sym} 2020 1200 0 0 {name=l102 lab=vddd}
C {lab_pin.sym} 2020 1170 0 0 {name=l103 lab=vddd}
C {lab_pin.sym} 2020 1230 0 0 {name=l104 lab=dw}
T {Mdn2: NAND pull-up} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mdn3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 20 1500 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 20 1470 0 0 {name=l107 lab=dw}
C {lab_pin.sym} 20 1530 0 0 {name=l108 lab=ds}
T {Mdn3: NAND series pull-down} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Mdn4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l109 lab=dd3}
C {lab_pin.sym} 420 1500 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 420 1470 0 0 {name=l111 lab=ds}
C {lab_pin.sym} 420 1530 0 0 {name=l112 lab=vss}
T {Mdn4: NAND series pull-down} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=Ms1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l113 lab=uw}
C {lab_pin.sym} 820 1500 0 0 {name=l114 lab=vddd}
C {lab_pin.sym} 820 1470 0 0 {name=l115 lab=vddd}
C {lab_pin.sym} 820 1530 0 0 {name=l116 lab=set}
T {Ms1: NAND pull-up: set is high while a wide pulse lasts} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=Ms2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l117 lab=dw}
C {lab_pin.sym} 1220 1500 0 0 {name=l118 lab=vddd}
C {lab_pin.sym} 1220 1470 0 0 {name=l119 lab=vddd}
C {lab_pin.sym} 1220 1530 0 0 {name=l120 lab=set}
T {Ms2: NAND pull-up} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=Ms3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l121 lab=uw}
C {lab_pin.sym} 1620 1500 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1620 1470 0 0 {name=l123 lab=set}
C {lab_pin.sym} 1620 1530 0 0 {name=l124 lab=ss}
T {Ms3: NAND series pull-down} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=Ms4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l125 lab=dw}
C {lab_pin.sym} 2020 1500 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2020 1470 0 0 {name=l127 lab=ss}
C {lab_pin.sym} 2020 1530 0 0 {name=l128 lab=vss}
T {Ms4: NAND series pull-down} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MR0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l129 lab=ref}
C {lab_pin.sym} 20 1800 0 0 {name=l130 lab=vddd}
C {lab_pin.sym} 20 1770 0 0 {name=l131 lab=vddd}
C {lab_pin.sym} 20 1830 0 0 {name=l132 lab=rb}
T {MR0p: ref inverted: the flag is sampled and cleared at the falling edge, mid-way between the pulses} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MR0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l133 lab=ref}
C {lab_pin.sym} 420 1800 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 420 1770 0 0 {name=l135 lab=rb}
C {lab_pin.sym} 420 1830 0 0 {name=l136 lab=vss}
T {MR0n: ref inverted: the flag is sampled and cleared at the falling edge, mid-way between the pulses} 440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MR1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l137 lab=rb}
C {lab_pin.sym} 820 1800 0 0 {name=l138 lab=vddd}
C {lab_pin.sym} 820 1770 0 0 {name=l139 lab=vddd}
C {lab_pin.sym} 820 1830 0 0 {name=l140 lab=r1}
T {MR1p: clear-pulse start} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MR1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l141 lab=rb}
C {lab_pin.sym} 1220 1800 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1220 1770 0 0 {name=l143 lab=r1}
C {lab_pin.sym} 1220 1830 0 0 {name=l144 lab=vss}
T {MR1n: clear-pulse start} 1240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MR2p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l145 lab=r1}
C {lab_pin.sym} 1620 1800 0 0 {name=l146 lab=vddd}
C {lab_pin.sym} 1620 1770 0 0 {name=l147 lab=vddd}
C {lab_pin.sym} 1620 1830 0 0 {name=l148 lab=r2}
T {MR2p: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 1640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MR2n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l149 lab=r1}
C {lab_pin.sym} 2020 1800 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 2020 1770 0 0 {name=l151 lab=r2}
C {lab_pin.sym} 2020 1830 0 0 {name=l152 lab=vss}
T {MR2n: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 2040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MR3p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l153 lab=r2}
C {lab_pin.sym} 20 2100 0 0 {name=l154 lab=vddd}
C {lab_pin.sym} 20 2070 0 0 {name=l155 lab=vddd}
C {lab_pin.sym} 20 2130 0 0 {name=l156 lab=r3}
T {MR3p: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MR3n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l157 lab=r2}
C {lab_pin.sym} 420 2100 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 420 2070 0 0 {name=l159 lab=r3}
C {lab_pin.sym} 420 2130 0 0 {name=l160 lab=vss}
T {MR3n: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MR4p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l161 lab=r3}
C {lab_pin.sym} 820 2100 0 0 {name=l162 lab=vddd}
C {lab_pin.sym} 820 2070 0 0 {name=l163 lab=vddd}
C {lab_pin.sym} 820 2130 0 0 {name=l164 lab=r4}
T {MR4p: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MR4n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2100 0 0 {name=l165 lab=r3}
C {lab_pin.sym} 1220 2100 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1220 2070 0 0 {name=l167 lab=r4}
C {lab_pin.sym} 1220 2130 0 0 {name=l168 lab=vss}
T {MR4n: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 1240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MR5p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2100 0 0 {name=l169 lab=r4}
C {lab_pin.sym} 1620 2100 0 0 {name=l170 lab=vddd}
C {lab_pin.sym} 1620 2070 0 0 {name=l171 lab=vddd}
C {lab_pin.sym} 1620 2130 0 0 {name=l172 lab=r5}
T {MR5p: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 1640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MR5n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2100 0 0 {name=l173 lab=r4}
C {lab_pin.sym} 2020 2100 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 2020 2070 0 0 {name=l175 lab=r5}
C {lab_pin.sym} 2020 2130 0 0 {name=l176 lab=vss}
T {MR5n: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 2040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MR6p l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l177 lab=r5}
C {lab_pin.sym} 20 2400 0 0 {name=l178 lab=vddd}
C {lab_pin.sym} 20 2370 0 0 {name=l179 lab=vddd}
C {lab_pin.sym} 20 2430 0 0 {name=l180 lab=r6}
T {MR6p: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MR6n l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2400 0 0 {name=l181 lab=r5}
C {lab_pin.sym} 420 2400 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 420 2370 0 0 {name=l183 lab=r6}
C {lab_pin.sym} 420 2430 0 0 {name=l184 lab=vss}
T {MR6n: clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide} 440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=Mc1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l185 lab=r1}
C {lab_pin.sym} 820 2400 0 0 {name=l186 lab=vddd}
C {lab_pin.sym} 820 2370 0 0 {name=l187 lab=vddd}
C {lab_pin.sym} 820 2430 0 0 {name=l188 lab=cx}
T {Mc1: clear NOR, series pull-up} 840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=Mc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=l189 lab=r6}
C {lab_pin.sym} 1220 2400 0 0 {name=l190 lab=vddd}
C {lab_pin.sym} 1220 2370 0 0 {name=l191 lab=cx}
C {lab_pin.sym} 1220 2430 0 0 {name=l192 lab=clr}
T {Mc2: clear NOR, series pull-up} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=Mc3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l193 lab=r1}
C {lab_pin.sym} 1620 2400 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1620 2370 0 0 {name=l195 lab=clr}
C {lab_pin.sym} 1620 2430 0 0 {name=l196 lab=vss}
T {Mc3: clear NOR pull-down} 1640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=Mc4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2400 0 0 {name=l197 lab=r6}
C {lab_pin.sym} 2020 2400 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 2020 2370 0 0 {name=l199 lab=clr}
C {lab_pin.sym} 2020 2430 0 0 {name=l200 lab=vss}
T {Mc4: clear NOR pull-down} 2040 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=Mf1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l201 lab=clr}
C {lab_pin.sym} 20 2700 0 0 {name=l202 lab=vddd}
C {lab_pin.sym} 20 2670 0 0 {name=l203 lab=vddd}
C {lab_pin.sym} 20 2730 0 0 {name=l204 lab=fx}
T {Mf1: latch NOR f = NOR(clr, fb), series pull-up} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=Mf2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2700 0 0 {name=l205 lab=fb}
C {lab_pin.sym} 420 2700 0 0 {name=l206 lab=vddd}
C {lab_pin.sym} 420 2670 0 0 {name=l207 lab=fx}
C {lab_pin.sym} 420 2730 0 0 {name=l208 lab=f}
T {Mf2: latch NOR, series pull-up} 440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=Mf3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2700 0 0 {name=l209 lab=clr}
C {lab_pin.sym} 820 2700 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 820 2670 0 0 {name=l211 lab=f}
C {lab_pin.sym} 820 2730 0 0 {name=l212 lab=vss}
T {Mf3: latch NOR pull-down: clear wins} 840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=Mf4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2700 0 0 {name=l213 lab=fb}
C {lab_pin.sym} 1220 2700 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1220 2670 0 0 {name=l215 lab=f}
C {lab_pin.sym} 1220 2730 0 0 {name=l216 lab=vss}
T {Mf4: latch NOR pull-down} 1240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2700 0 0 {name=Mg1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2700 0 0 {name=l217 lab=set}
C {lab_pin.sym} 1620 2700 0 0 {name=l218 lab=vddd}
C {lab_pin.sym} 1620 2670 0 0 {name=l219 lab=vddd}
C {lab_pin.sym} 1620 2730 0 0 {name=l220 lab=gx}
T {Mg1: latch NOR fb = NOR(set, f), series pull-up} 1640 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2700 0 0 {name=Mg2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2700 0 0 {name=l221 lab=f}
C {lab_pin.sym} 2020 2700 0 0 {name=l222 lab=vddd}
C {lab_pin.sym} 2020 2670 0 0 {name=l223 lab=gx}
C {lab_pin.sym} 2020 2730 0 0 {name=l224 lab=fb}
T {Mg2: latch NOR, series pull-up} 2040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Mg3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l225 lab=set}
C {lab_pin.sym} 20 3000 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 20 2970 0 0 {name=l227 lab=fb}
C {lab_pin.sym} 20 3030 0 0 {name=l228 lab=vss}
T {Mg3: latch NOR pull-down} 40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=Mg4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3000 0 0 {name=l229 lab=f}
C {lab_pin.sym} 420 3000 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 420 2970 0 0 {name=l231 lab=fb}
C {lab_pin.sym} 420 3030 0 0 {name=l232 lab=vss}
T {Mg4: latch NOR pull-down} 440 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=Mt1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3000 0 0 {name=l233 lab=f}
C {lab_pin.sym} 820 3000 0 0 {name=l234 lab=vddd}
C {lab_pin.sym} 820 2970 0 0 {name=l235 lab=vddd}
C {lab_pin.sym} 820 3030 0 0 {name=l236 lab=t1}
T {Mt1: TSPC stage 1: ta = not f while rb is low} 840 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=Mt2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 3000 0 0 {name=l237 lab=rb}
C {lab_pin.sym} 1220 3000 0 0 {name=l238 lab=vddd}
C {lab_pin.sym} 1220 2970 0 0 {name=l239 lab=t1}
C {lab_pin.sym} 1220 3030 0 0 {name=l240 lab=ta}
T {Mt2: TSPC stage 1} 1240 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=Mt3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3000 0 0 {name=l241 lab=f}
C {lab_pin.sym} 1620 3000 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1620 2970 0 0 {name=l243 lab=ta}
C {lab_pin.sym} 1620 3030 0 0 {name=l244 lab=vss}
T {Mt3: TSPC stage 1} 1640 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3000 0 0 {name=Mt4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3000 0 0 {name=l245 lab=rb}
C {lab_pin.sym} 2020 3000 0 0 {name=l246 lab=vddd}
C {lab_pin.sym} 2020 2970 0 0 {name=l247 lab=vddd}
C {lab_pin.sym} 2020 3030 0 0 {name=l248 lab=tb}
T {Mt4: TSPC stage 2: precharge while rb is low} 2040 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=Mt5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l249 lab=ta}
C {lab_pin.sym} 20 3300 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 20 3270 0 0 {name=l251 lab=tb}
C {lab_pin.sym} 20 3330 0 0 {name=l252 lab=t2}
T {Mt5: TSPC stage 2} 40 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=Mt6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3300 0 0 {name=l253 lab=rb}
C {lab_pin.sym} 420 3300 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 420 3270 0 0 {name=l255 lab=t2}
C {lab_pin.sym} 420 3330 0 0 {name=l256 lab=vss}
T {Mt6: TSPC stage 2} 440 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=Mt7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3300 0 0 {name=l257 lab=tb}
C {lab_pin.sym} 820 3300 0 0 {name=l258 lab=vddd}
C {lab_pin.sym} 820 3270 0 0 {name=l259 lab=vddd}
C {lab_pin.sym} 820 3330 0 0 {name=l260 lab=tq}
T {Mt7: TSPC stage 3: tq = not f, held while rb is low} 840 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=Mt8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 3300 0 0 {name=l261 lab=rb}
C {lab_pin.sym} 1220 3300 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 1220 3270 0 0 {name=l263 lab=tq}
C {lab_pin.sym} 1220 3330 0 0 {name=l264 lab=t3}
T {Mt8: TSPC stage 3} 1240 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3300 0 0 {name=Mt9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3300 0 0 {name=l265 lab=tb}
C {lab_pin.sym} 1620 3300 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 1620 3270 0 0 {name=l267 lab=t3}
C {lab_pin.sym} 1620 3330 0 0 {name=l268 lab=vss}
T {Mt9: TSPC stage 3} 1640 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3300 0 0 {name=MO1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3300 0 0 {name=l269 lab=tq}
C {lab_pin.sym} 2020 3300 0 0 {name=l270 lab=vddd}
C {lab_pin.sym} 2020 3270 0 0 {name=l271 lab=vddd}
C {lab_pin.sym} 2020 3330 0 0 {name=l272 lab=tqb}
T {MO1p: buffer: the dynamic node sees one small gate} 2040 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MO1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=l273 lab=tq}
C {lab_pin.sym} 20 3600 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 20 3570 0 0 {name=l275 lab=tqb}
C {lab_pin.sym} 20 3630 0 0 {name=l276 lab=vss}
T {MO1n: buffer: the dynamic node sees one small gate} 40 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=MO2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3600 0 0 {name=l277 lab=tqb}
C {lab_pin.sym} 420 3600 0 0 {name=l278 lab=vddd}
C {lab_pin.sym} 420 3570 0 0 {name=l279 lab=vddd}
C {lab_pin.sym} 420 3630 0 0 {name=l280 lab=phase_ok}
T {MO2p: output to the logic's synchroniser} 440 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MO2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3600 0 0 {name=l281 lab=tqb}
C {lab_pin.sym} 820 3600 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 820 3570 0 0 {name=l283 lab=phase_ok}
C {lab_pin.sym} 820 3630 0 0 {name=l284 lab=vss}
T {MO2n: output to the logic's synchroniser} 840 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3600 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 0 {name=l285 lab=phase_ok}
C {lab_pin.sym} 1200 3630 0 0 {name=l286 lab=vss}
T {CWO: phase_ok wire to the logic: ~100 um at 0.1 fF/um} 1240 3640 0 0 0.2 0.2 {}

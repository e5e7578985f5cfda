v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state TSPC phase-frequency detector on vddd; reset pulse about 270 ps at tt: every stage settles within it, so each pump's charge follows the lead} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 60 0 0 {name=p2 lab=fb}
C {opin.sym} -600 120 0 0 {name=p3 lab=up}
C {opin.sym} -600 180 0 0 {name=p4 lab=upb}
C {opin.sym} -600 240 0 0 {name=p5 lab=dn}
C {opin.sym} -600 300 0 0 {name=p6 lab=dnb}
C {iopin.sym} -600 360 0 0 {name=p7 lab=vddd}
C {iopin.sym} -600 420 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mu1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=rst}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vddd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=ux}
T {Mu1: series pair with M2: charges n1 within 50 ps while clk is low} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mu2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ref}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vddd}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=ux}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=un1}
T {Mu2: as M1; least width that keeps n1 up dynamically for 4 ns} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mu3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=rst}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=un1}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=vss}
T {Mu3: 1.5 um: discharges n1 within ~40 ps of the reset} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mu4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=un1}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vddd}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vddd}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=ub}
T {Mu4: restores the node on reset against the first inverter's gate} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mu5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ref}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=ub}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=uy}
T {Mu5: series pair with M6: pulls the loaded node down on the edge} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=Mu6 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=un1}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=uy}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=vss}
T {Mu6: as M5} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Muip l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=ub}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vddd}
C {lab_pin.sym} 20 330 0 0 {name=l28 lab=ua}
T {Muip: first inverter: settles within the shortest pulse, so its width follows the lead} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Muin l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=ub}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=ua}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=vss}
T {Muin: first inverter: settles within the shortest pulse, so its width follows the lead} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Muo1p l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=ua}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vddd}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=vddd}
C {lab_pin.sym} 820 330 0 0 {name=l36 lab=uc}
T {Muo1p: second inverter of the true output: a third of the driver} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Muo1n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=ua}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=uc}
C {lab_pin.sym} 1220 330 0 0 {name=l40 lab=vss}
T {Muo1n: second inverter of the true output: a third of the driver} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=Muo2p l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=uc}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vddd}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vddd}
C {lab_pin.sym} 1620 330 0 0 {name=l44 lab=up}
T {Muo2p: driver: full swing into both pumps' switch gates (about 200 fF) within the pulse} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=Muo2n l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=uc}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=up}
C {lab_pin.sym} 2020 330 0 0 {name=l48 lab=vss}
T {Muo2n: driver: full swing into both pumps' switch gates (about 200 fF) within the pulse} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mutn l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=ut}
C {lab_pin.sym} 20 630 0 0 {name=l52 lab=ua}
T {Mutn: always-on gate: one inverter's delay, as wide as the second inverter} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mutp l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=vddd}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=ua}
C {lab_pin.sym} 420 630 0 0 {name=l56 lab=ut}
T {Mutp: always-on gate: one inverter's delay, as wide as the second inverter} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Muo3p l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=ut}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=vddd}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=vddd}
C {lab_pin.sym} 820 630 0 0 {name=l60 lab=upb}
T {Muo3p: complement output driver, sized as the true one} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Muo3n l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=ut}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=upb}
C {lab_pin.sym} 1220 630 0 0 {name=l64 lab=vss}
T {Muo3n: complement output driver, sized as the true one} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=Cuw model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l65 lab=up}
C {lab_pin.sym} 1600 630 0 0 {name=l66 lab=vss}
T {Cuw: 50 um of wire to the pumps at 0.1 fF/um} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=Cuwb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l67 lab=upb}
C {lab_pin.sym} 2000 630 0 0 {name=l68 lab=vss}
T {Cuwb: 50 um of wire to the pumps at 0.1 fF/um} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Md1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l69 lab=rst}
C {lab_pin.sym} 20 900 0 0 {name=l70 lab=vddd}
C {lab_pin.sym} 20 870 0 0 {name=l71 lab=vddd}
C {lab_pin.sym} 20 930 0 0 {name=l72 lab=dx}
T {Md1: series pair with M2: charges n1 within 50 ps while clk is low} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=Md2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l73 lab=fb}
C {lab_pin.sym} 420 900 0 0 {name=l74 lab=vddd}
C {lab_pin.sym} 420 870 0 0 {name=l75 lab=dx}
C {lab_pin.sym} 420 930 0 0 {name=l76 lab=dn1}
T {Md2: as M1; least width that keeps n1 up dynamically for 4 ns} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=Md3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l77 lab=rst}
C {lab_pin.sym} 820 900 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 820 870 0 0 {name=l79 lab=dn1}
C {lab_pin.sym} 820 930 0 0 {name=l80 lab=vss}
T {Md3: 1.5 um: discharges n1 within ~40 ps of the reset} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=Md4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l81 lab=dn1}
C {lab_pin.sym} 1220 900 0 0 {name=l82 lab=vddd}
C {lab_pin.sym} 1220 870 0 0 {name=l83 lab=vddd}
C {lab_pin.sym} 1220 930 0 0 {name=l84 lab=db}
T {Md4: restores the node on reset against the first inverter's gate} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=Md5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l85 lab=fb}
C {lab_pin.sym} 1620 900 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1620 870 0 0 {name=l87 lab=db}
C {lab_pin.sym} 1620 930 0 0 {name=l88 lab=dy}
T {Md5: series pair with M6: pulls the loaded node down on the edge} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=Md6 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l89 lab=dn1}
C {lab_pin.sym} 2020 900 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2020 870 0 0 {name=l91 lab=dy}
C {lab_pin.sym} 2020 930 0 0 {name=l92 lab=vss}
T {Md6: as M5} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mdip l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l93 lab=db}
C {lab_pin.sym} 20 1200 0 0 {name=l94 lab=vddd}
C {lab_pin.sym} 20 1170 0 0 {name=l95 lab=vddd}
C {lab_pin.sym} 20 1230 0 0 {name=l96 lab=da}
T {Mdip: first inverter: settles within the shortest pulse, so its width follows the lead} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Mdin l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l97 lab=db}
C {lab_pin.sym} 420 1200 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 420 1170 0 0 {name=l99 lab=da}
C {lab_pin.sym} 420 1230 0 0 {name=l100 lab=vss}
T {Mdin: first inverter: settles within the shortest pulse, so its width follows the lead} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=Mdo1p l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l101 lab=da}
C {lab_pin.sym} 820 1200 0 0 {name=l102 lab=vddd}
C {lab_pin.sym} 820 1170 0 0 {name=l103 lab=vddd}
C {lab_pin.sym} 820 1230 0 0 {name=l104 lab=dc}
T {Mdo1p: second inverter of the true output: a third of the driver} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mdo1n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l105 lab=da}
C {lab_pin.sym} 1220 1200 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1220 1170 0 0 {name=l107 lab=dc}
C {lab_pin.sym} 1220 1230 0 0 {name=l108 lab=vss}
T {Mdo1n: second inverter of the true output: a third of the driver} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Mdo2p l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l109 lab=dc}
C {lab_pin.sym} 1620 1200 0 0 {name=l110 lab=vddd}
C {lab_pin.sym} 1620 1170 0 0 {name=l111 lab=vddd}
C {lab_pin.sym} 1620 1230 0 0 {name=l112 lab=dn}
T {Mdo2p: driver: full swing into both pumps' switch gates (about 200 fF) within the pulse} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=Mdo2n l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l113 lab=dc}
C {lab_pin.sym} 2020 1200 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2020 1170 0 0 {name=l115 lab=dn}
C {lab_pin.sym} 2020 1230 0 0 {name=l116 lab=vss}
T {Mdo2n: driver: full swing into both pumps' switch gates (about 200 fF) within the pulse} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mdtn l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l117 lab=vddd}
C {lab_pin.sym} 20 1500 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 20 1470 0 0 {name=l119 lab=dt}
C {lab_pin.sym} 20 1530 0 0 {name=l120 lab=da}
T {Mdtn: always-on gate: one inverter's delay, as wide as the second inverter} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=Mdtp l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l122 lab=vddd}
C {lab_pin.sym} 420 1470 0 0 {name=l123 lab=da}
C {lab_pin.sym} 420 1530 0 0 {name=l124 lab=dt}
T {Mdtp: always-on gate: one inverter's delay, as wide as the second inverter} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=Mdo3p l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l125 lab=dt}
C {lab_pin.sym} 820 1500 0 0 {name=l126 lab=vddd}
C {lab_pin.sym} 820 1470 0 0 {name=l127 lab=vddd}
C {lab_pin.sym} 820 1530 0 0 {name=l128 lab=dnb}
T {Mdo3p: complement output driver, sized as the true one} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Mdo3n l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l129 lab=dt}
C {lab_pin.sym} 1220 1500 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l131 lab=dnb}
C {lab_pin.sym} 1220 1530 0 0 {name=l132 lab=vss}
T {Mdo3n: complement output driver, sized as the true one} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=Cdw model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l133 lab=dn}
C {lab_pin.sym} 1600 1530 0 0 {name=l134 lab=vss}
T {Cdw: 50 um of wire to the pumps at 0.1 fF/um} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=Cdwb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l135 lab=dnb}
C {lab_pin.sym} 2000 1530 0 0 {name=l136 lab=vss}
T {Cdwb: 50 um of wire to the pumps at 0.1 fF/um} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mr1p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l137 lab=ub}
C {lab_pin.sym} 20 1800 0 0 {name=l138 lab=vddd}
C {lab_pin.sym} 20 1770 0 0 {name=l139 lab=vddd}
C {lab_pin.sym} 20 1830 0 0 {name=l140 lab=rs}
T {Mr1p: reset NOR, series pull-up: wide, it sets the rising edge of the reset} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=Mr2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l141 lab=db}
C {lab_pin.sym} 420 1800 0 0 {name=l142 lab=vddd}
C {lab_pin.sym} 420 1770 0 0 {name=l143 lab=rs}
C {lab_pin.sym} 420 1830 0 0 {name=l144 lab=rn}
T {Mr2p: reset NOR, series pull-up} 440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=Mr1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l145 lab=ub}
C {lab_pin.sym} 820 1800 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 820 1770 0 0 {name=l147 lab=rn}
C {lab_pin.sym} 820 1830 0 0 {name=l148 lab=vss}
T {Mr1n: reset NOR, pull-down: ends the reset once either output node is restored} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=Mr2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l149 lab=db}
C {lab_pin.sym} 1220 1800 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1220 1770 0 0 {name=l151 lab=rn}
C {lab_pin.sym} 1220 1830 0 0 {name=l152 lab=vss}
T {Mr2n: reset NOR, pull-down} 1240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=Mri1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l153 lab=rn}
C {lab_pin.sym} 1620 1800 0 0 {name=l154 lab=vddd}
C {lab_pin.sym} 1620 1770 0 0 {name=l155 lab=vddd}
C {lab_pin.sym} 1620 1830 0 0 {name=l156 lab=r1}
T {Mri1p: reset delay stage: the later output reaches full swing before reset} 1640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=Mri1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l157 lab=rn}
C {lab_pin.sym} 2020 1800 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2020 1770 0 0 {name=l159 lab=r1}
C {lab_pin.sym} 2020 1830 0 0 {name=l160 lab=vss}
T {Mri1n: reset delay stage: the later output reaches full swing before reset} 2040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=Mri2p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l161 lab=r1}
C {lab_pin.sym} 20 2100 0 0 {name=l162 lab=vddd}
C {lab_pin.sym} 20 2070 0 0 {name=l163 lab=vddd}
C {lab_pin.sym} 20 2130 0 0 {name=l164 lab=rst}
T {Mri2p: reset driver: four gates (M1, M3 of both halves)} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=Mri2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l165 lab=r1}
C {lab_pin.sym} 420 2100 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 420 2070 0 0 {name=l167 lab=rst}
C {lab_pin.sym} 420 2130 0 0 {name=l168 lab=vss}
T {Mri2n: reset driver: four gates (M1, M3 of both halves)} 440 2140 0 0 0.2 0.2 {}

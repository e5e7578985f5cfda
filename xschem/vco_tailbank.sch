v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {5-bit tail bank: tunes the tail node to 2*f0 with the tail coil; t=1 adds capacitance} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=tail}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=t4}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=t3}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=t2}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=t1}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=t0}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=vddv}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=t0}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vddv}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddv}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=tb0}
T {MP0a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=t0}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=tb0}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=vss}
T {MN0a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=tb0}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vddv}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vddv}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=g0}
T {MP0b: minimum inverter: drives the switch gate to vddv (static)} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=tb0}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=g0}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=vss}
T {MN0b: minimum inverter: drives the switch gate to vddv (static)} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C0 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=n0}
T {C0: 1 unit(s) 3.7u square MIM (~21 fF each): binary weight 1; 31 units take the tail from ~18.8 to ~14.1 GHz with the 0.165 nH coil} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS0 l=0.13u w=11u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=g0}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=n0}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=vss}
T {MS0: 1 x 11u/0.13u: on-resistance well below the unit's 0.47 kOhm at 16 GHz} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R0 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l23 lab=n0}
C {lab_pin.sym} 0 230 0 0 {name=l24 lab=tb0}
T {R0: rhigh ~14 kOhm: holds the off switch's drain at vddv, on at 0} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l25 lab=t1}
C {lab_pin.sym} 420 200 0 0 {name=l26 lab=vddv}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=vddv}
C {lab_pin.sym} 420 230 0 0 {name=l28 lab=tb1}
T {MP1a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l29 lab=t1}
C {lab_pin.sym} 820 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 820 170 0 0 {name=l31 lab=tb1}
C {lab_pin.sym} 820 230 0 0 {name=l32 lab=vss}
T {MN1a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l33 lab=tb1}
C {lab_pin.sym} 1220 200 0 0 {name=l34 lab=vddv}
C {lab_pin.sym} 1220 170 0 0 {name=l35 lab=vddv}
C {lab_pin.sym} 1220 230 0 0 {name=l36 lab=g1}
T {MP1b: minimum inverter: drives the switch gate to vddv (static)} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l37 lab=tb1}
C {lab_pin.sym} 1620 200 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1620 170 0 0 {name=l39 lab=g1}
C {lab_pin.sym} 1620 230 0 0 {name=l40 lab=vss}
T {MN1b: minimum inverter: drives the switch gate to vddv (static)} 1640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=C1 model=cap_cmim w=3.7u l=3.7u m=2 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 2000 230 0 0 {name=l42 lab=n1}
T {C1: 2 unit(s) 3.7u square MIM (~21 fF each): binary weight 2; 31 units take the tail from ~18.8 to ~14.1 GHz with the 0.165 nH coil} 2040 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MS1 l=0.13u w=11u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l43 lab=g1}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 20 370 0 0 {name=l45 lab=n1}
C {lab_pin.sym} 20 430 0 0 {name=l46 lab=vss}
T {MS1: 2 x 11u/0.13u: on-resistance well below the unit's 0.47 kOhm at 16 GHz} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=R1 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 400 430 0 0 {name=l48 lab=tb1}
T {R1: rhigh ~14 kOhm: holds the off switch's drain at vddv, on at 0} 440 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l49 lab=t2}
C {lab_pin.sym} 820 400 0 0 {name=l50 lab=vddv}
C {lab_pin.sym} 820 370 0 0 {name=l51 lab=vddv}
C {lab_pin.sym} 820 430 0 0 {name=l52 lab=tb2}
T {MP2a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 840 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l53 lab=t2}
C {lab_pin.sym} 1220 400 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 370 0 0 {name=l55 lab=tb2}
C {lab_pin.sym} 1220 430 0 0 {name=l56 lab=vss}
T {MN2a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MP2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l57 lab=tb2}
C {lab_pin.sym} 1620 400 0 0 {name=l58 lab=vddv}
C {lab_pin.sym} 1620 370 0 0 {name=l59 lab=vddv}
C {lab_pin.sym} 1620 430 0 0 {name=l60 lab=g2}
T {MP2b: minimum inverter: drives the switch gate to vddv (static)} 1640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MN2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l61 lab=tb2}
C {lab_pin.sym} 2020 400 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2020 370 0 0 {name=l63 lab=g2}
C {lab_pin.sym} 2020 430 0 0 {name=l64 lab=vss}
T {MN2b: minimum inverter: drives the switch gate to vddv (static)} 2040 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C2 model=cap_cmim w=3.7u l=3.7u m=4 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 0 630 0 0 {name=l66 lab=n2}
T {C2: 4 unit(s) 3.7u square MIM (~21 fF each): binary weight 4; 31 units take the tail from ~18.8 to ~14.1 GHz with the 0.165 nH coil} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MS2 l=0.13u w=11u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l67 lab=g2}
C {lab_pin.sym} 420 600 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 420 630 0 0 {name=l70 lab=vss}
T {MS2: 4 x 11u/0.13u: on-resistance well below the unit's 0.47 kOhm at 16 GHz} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=R2 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l71 lab=n2}
C {lab_pin.sym} 800 630 0 0 {name=l72 lab=tb2}
T {R2: rhigh ~14 kOhm: holds the off switch's drain at vddv, on at 0} 840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l73 lab=t3}
C {lab_pin.sym} 1220 600 0 0 {name=l74 lab=vddv}
C {lab_pin.sym} 1220 570 0 0 {name=l75 lab=vddv}
C {lab_pin.sym} 1220 630 0 0 {name=l76 lab=tb3}
T {MP3a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MN3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l77 lab=t3}
C {lab_pin.sym} 1620 600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1620 570 0 0 {name=l79 lab=tb3}
C {lab_pin.sym} 1620 630 0 0 {name=l80 lab=vss}
T {MN3a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 1640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l81 lab=tb3}
C {lab_pin.sym} 2020 600 0 0 {name=l82 lab=vddv}
C {lab_pin.sym} 2020 570 0 0 {name=l83 lab=vddv}
C {lab_pin.sym} 2020 630 0 0 {name=l84 lab=g3}
T {MP3b: minimum inverter: drives the switch gate to vddv (static)} 2040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l85 lab=tb3}
C {lab_pin.sym} 20 800 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 20 770 0 0 {name=l87 lab=g3}
C {lab_pin.sym} 20 830 0 0 {name=l88 lab=vss}
T {MN3b: minimum inverter: drives the switch gate to vddv (static)} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C3 model=cap_cmim w=3.7u l=3.7u m=8 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l89 lab=tail}
C {lab_pin.sym} 400 830 0 0 {name=l90 lab=n3}
T {C3: 8 unit(s) 3.7u square MIM (~21 fF each): binary weight 8; 31 units take the tail from ~18.8 to ~14.1 GHz with the 0.165 nH coil} 440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MS3 l=0.13u w=11u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l91 lab=g3}
C {lab_pin.sym} 820 800 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 820 770 0 0 {name=l93 lab=n3}
C {lab_pin.sym} 820 830 0 0 {name=l94 lab=vss}
T {MS3: 8 x 11u/0.13u: on-resistance well below the unit's 0.47 kOhm at 16 GHz} 840 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 800 0 0 {name=R3 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l95 lab=n3}
C {lab_pin.sym} 1200 830 0 0 {name=l96 lab=tb3}
T {R3: rhigh ~14 kOhm: holds the off switch's drain at vddv, on at 0} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MP4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l97 lab=t4}
C {lab_pin.sym} 1620 800 0 0 {name=l98 lab=vddv}
C {lab_pin.sym} 1620 770 0 0 {name=l99 lab=vddv}
C {lab_pin.sym} 1620 830 0 0 {name=l100 lab=tb4}
T {MP4a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 1640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MN4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l101 lab=t4}
C {lab_pin.sym} 2020 800 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2020 770 0 0 {name=l103 lab=tb4}
C {lab_pin.sym} 2020 830 0 0 {name=l104 lab=vss}
T {MN4a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 2040 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l105 lab=tb4}
C {lab_pin.sym} 20 1000 0 0 {name=l106 lab=vddv}
C {lab_pin.sym} 20 970 0 0 {name=l107 lab=vddv}
C {lab_pin.sym} 20 1030 0 0 {name=l108 lab=g4}
T {MP4b: minimum inverter: drives the switch gate to vddv (static)} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN4b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l109 lab=tb4}
C {lab_pin.sym} 420 1000 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 420 970 0 0 {name=l111 lab=g4}
C {lab_pin.sym} 420 1030 0 0 {name=l112 lab=vss}
T {MN4b: minimum inverter: drives the switch gate to vddv (static)} 440 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=C4 model=cap_cmim w=3.7u l=3.7u m=16 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l113 lab=tail}
C {lab_pin.sym} 800 1030 0 0 {name=l114 lab=n4}
T {C4: 16 unit(s) 3.7u square MIM (~21 fF each): binary weight 16; 31 units take the tail from ~18.8 to ~14.1 GHz with the 0.165 nH coil} 840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MS4 l=0.13u w=11u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l115 lab=g4}
C {lab_pin.sym} 1220 1000 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1220 970 0 0 {name=l117 lab=n4}
C {lab_pin.sym} 1220 1030 0 0 {name=l118 lab=vss}
T {MS4: 16 x 11u/0.13u: on-resistance well below the unit's 0.47 kOhm at 16 GHz} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 1000 0 0 {name=R4 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l119 lab=n4}
C {lab_pin.sym} 1600 1030 0 0 {name=l120 lab=tb4}
T {R4: rhigh ~14 kOhm: holds the off switch's drain at vddv, on at 0} 1640 1040 0 0 0.15 0.15 {}

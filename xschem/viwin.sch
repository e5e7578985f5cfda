v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {viwin: lo when vi < 0.5 V, hi when vi > 0.7 V; thresholds from a divider of vddd} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=vi}
C {iopin.sym} -600 60 0 0 {name=p2 lab=vddd}
C {iopin.sym} -600 120 0 0 {name=p3 lab=vss}
C {opin.sym} -600 180 0 0 {name=p4 lab=lo}
C {opin.sym} -600 240 0 0 {name=p5 lab=hi}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RD0 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=d1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {RD0: divider unit 0: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RD1 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=d2}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=d1}
T {RD1: divider unit 1: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RD2 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=d3}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=d2}
T {RD2: divider unit 2: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RD3 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=d4}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=d3}
T {RD3: divider unit 3: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RD4 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=t5}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=d4}
T {RD4: divider unit 4: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RD5 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=d6}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=t5}
T {RD5: divider unit 5: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RD6 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=t7}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=d6}
T {RD6: divider unit 6: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RD7 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l15 lab=d8}
C {lab_pin.sym} 400 330 0 0 {name=l16 lab=t7}
T {RD7: divider unit 7: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RD8 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l17 lab=d9}
C {lab_pin.sym} 800 330 0 0 {name=l18 lab=d8}
T {RD8: divider unit 8: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RD9 w=0.5u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l19 lab=vddd}
C {lab_pin.sym} 1200 330 0 0 {name=l20 lab=d9}
T {RD9: divider unit 9: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CT5 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l21 lab=t5}
C {lab_pin.sym} 1600 330 0 0 {name=l22 lab=vss}
T {CT5: 100 fF: keeps the comparator's kick off the 0.5 V tap} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CT7 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l23 lab=t7}
C {lab_pin.sym} 2000 330 0 0 {name=l24 lab=vss}
T {CT7: 100 fF: keeps the comparator's kick off the 0.7 V tap} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MB l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 20 570 0 0 {name=l27 lab=vddd}
C {lab_pin.sym} 20 630 0 0 {name=l28 lab=nb}
T {MB: long PMOS as a ~2 uA current source from vddd: no bias port on this cell} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MBD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 420 600 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 420 630 0 0 {name=l32 lab=vss}
T {MBD: NMOS diode: tail reference} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MTl l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 820 600 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l35 lab=sl}
C {lab_pin.sym} 820 630 0 0 {name=l36 lab=vss}
T {MTl: tail: 4 uA, V_dsat ~60 mV so the pair works at 0.5 V common mode} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MAl l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l37 lab=vi}
C {lab_pin.sym} 1220 600 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l39 lab=kl}
C {lab_pin.sym} 1220 630 0 0 {name=l40 lab=sl}
T {MAl: input pair: weak inversion at 0.5-0.7 V common mode} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MBl l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l41 lab=t5}
C {lab_pin.sym} 1620 600 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1620 570 0 0 {name=l43 lab=ol}
C {lab_pin.sym} 1620 630 0 0 {name=l44 lab=sl}
T {MBl: input pair, output side} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MLl l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l45 lab=kl}
C {lab_pin.sym} 2020 600 0 0 {name=l46 lab=vddd}
C {lab_pin.sym} 2020 570 0 0 {name=l47 lab=vddd}
C {lab_pin.sym} 2020 630 0 0 {name=l48 lab=kl}
T {MLl: PMOS diode load} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MMl l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l49 lab=kl}
C {lab_pin.sym} 20 900 0 0 {name=l50 lab=vddd}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=vddd}
C {lab_pin.sym} 20 930 0 0 {name=l52 lab=ol}
T {MMl: PMOS mirror load: gain ~30 before the inverters} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MSl l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l53 lab=ol}
C {lab_pin.sym} 420 900 0 0 {name=l54 lab=vddd}
C {lab_pin.sym} 420 870 0 0 {name=l55 lab=vddd}
C {lab_pin.sym} 420 930 0 0 {name=l56 lab=pl}
T {MSl: common source, twice the load diode: balances the 4 uA sink at the trip point} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNl l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 820 900 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 820 870 0 0 {name=l59 lab=pl}
C {lab_pin.sym} 820 930 0 0 {name=l60 lab=vss}
T {MNl: current-source load: 4 uA, as the tail} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MIl2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l61 lab=pl}
C {lab_pin.sym} 1220 900 0 0 {name=l62 lab=vddd}
C {lab_pin.sym} 1220 870 0 0 {name=l63 lab=vddd}
C {lab_pin.sym} 1220 930 0 0 {name=l64 lab=ql}
T {MIl2p: restores the edge} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MIl2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l65 lab=pl}
C {lab_pin.sym} 1620 900 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1620 870 0 0 {name=l67 lab=ql}
C {lab_pin.sym} 1620 930 0 0 {name=l68 lab=vss}
T {MIl2n: restores the edge} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MIl3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l69 lab=ql}
C {lab_pin.sym} 2020 900 0 0 {name=l70 lab=vddd}
C {lab_pin.sym} 2020 870 0 0 {name=l71 lab=vddd}
C {lab_pin.sym} 2020 930 0 0 {name=l72 lab=lo}
T {MIl3p: output: drives a level shifter or a synchroniser} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MIl3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l73 lab=ql}
C {lab_pin.sym} 20 1200 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 20 1170 0 0 {name=l75 lab=lo}
C {lab_pin.sym} 20 1230 0 0 {name=l76 lab=vss}
T {MIl3n: output: drives a level shifter or a synchroniser} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MTh l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 420 1200 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 420 1170 0 0 {name=l79 lab=sh}
C {lab_pin.sym} 420 1230 0 0 {name=l80 lab=vss}
T {MTh: tail: 4 uA, V_dsat ~60 mV so the pair works at 0.5 V common mode} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MAh l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l81 lab=t7}
C {lab_pin.sym} 820 1200 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 820 1170 0 0 {name=l83 lab=kh}
C {lab_pin.sym} 820 1230 0 0 {name=l84 lab=sh}
T {MAh: input pair: weak inversion at 0.5-0.7 V common mode} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MBh l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l85 lab=vi}
C {lab_pin.sym} 1220 1200 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1220 1170 0 0 {name=l87 lab=oh}
C {lab_pin.sym} 1220 1230 0 0 {name=l88 lab=sh}
T {MBh: input pair, output side} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MLh l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l89 lab=kh}
C {lab_pin.sym} 1620 1200 0 0 {name=l90 lab=vddd}
C {lab_pin.sym} 1620 1170 0 0 {name=l91 lab=vddd}
C {lab_pin.sym} 1620 1230 0 0 {name=l92 lab=kh}
T {MLh: PMOS diode load} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MMh l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l93 lab=kh}
C {lab_pin.sym} 2020 1200 0 0 {name=l94 lab=vddd}
C {lab_pin.sym} 2020 1170 0 0 {name=l95 lab=vddd}
C {lab_pin.sym} 2020 1230 0 0 {name=l96 lab=oh}
T {MMh: PMOS mirror load: gain ~30 before the inverters} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MSh l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l97 lab=oh}
C {lab_pin.sym} 20 1500 0 0 {name=l98 lab=vddd}
C {lab_pin.sym} 20 1470 0 0 {name=l99 lab=vddd}
C {lab_pin.sym} 20 1530 0 0 {name=l100 lab=ph}
T {MSh: common source, twice the load diode: balances the 4 uA sink at the trip point} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MNh l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l101 lab=nb}
C {lab_pin.sym} 420 1500 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 420 1470 0 0 {name=l103 lab=ph}
C {lab_pin.sym} 420 1530 0 0 {name=l104 lab=vss}
T {MNh: current-source load: 4 uA, as the tail} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MIh2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l105 lab=ph}
C {lab_pin.sym} 820 1500 0 0 {name=l106 lab=vddd}
C {lab_pin.sym} 820 1470 0 0 {name=l107 lab=vddd}
C {lab_pin.sym} 820 1530 0 0 {name=l108 lab=qh}
T {MIh2p: restores the edge} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MIh2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l109 lab=ph}
C {lab_pin.sym} 1220 1500 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l111 lab=qh}
C {lab_pin.sym} 1220 1530 0 0 {name=l112 lab=vss}
T {MIh2n: restores the edge} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MIh3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l113 lab=qh}
C {lab_pin.sym} 1620 1500 0 0 {name=l114 lab=vddd}
C {lab_pin.sym} 1620 1470 0 0 {name=l115 lab=vddd}
C {lab_pin.sym} 1620 1530 0 0 {name=l116 lab=hi}
T {MIh3p: output: drives a level shifter or a synchroniser} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MIh3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l117 lab=qh}
C {lab_pin.sym} 2020 1500 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2020 1470 0 0 {name=l119 lab=hi}
C {lab_pin.sym} 2020 1530 0 0 {name=l120 lab=vss}
T {MIh3n: output: drives a level shifter or a synchroniser} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CWL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l121 lab=lo}
C {lab_pin.sym} 0 1830 0 0 {name=l122 lab=vss}
T {CWL: lo wire to the logic: ~100 um at 0.1 fF/um} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=CWH model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l123 lab=hi}
C {lab_pin.sym} 400 1830 0 0 {name=l124 lab=vss}
T {CWH: hi wire to the logic: ~100 um at 0.1 fF/um} 440 1840 0 0 0.2 0.2 {}

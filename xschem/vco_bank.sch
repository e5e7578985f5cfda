v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {7-bit binary switched-capacitor bank (the area-efficient LC VCO paper, section II-B); b=1 switches in} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=b6}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=b5}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=b4}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=b3}
C {ipin.sym} -400 -20 0 0 {name=p7 lab=b2}
C {ipin.sym} -400 10 0 0 {name=p8 lab=b1}
C {ipin.sym} -400 40 0 0 {name=p9 lab=b0}
C {iopin.sym} -400 70 0 0 {name=p10 lab=vddv}
C {iopin.sym} -400 100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=b0}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vddv}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddv}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=bb0}
T {MP0a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=b0}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=bb0}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=vss}
T {MN0a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=bb0}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vddv}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vddv}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=g0}
T {MP0b: minimum inverter: drives the switch gate to vddv (static)} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=bb0}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=g0}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=vss}
T {MN0b: minimum inverter: drives the switch gate to vddv (static)} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CP0 model=cap_cmim w=2.16u l=2.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=np0}
T {CP0: 1 unit(s) 2.16u square MIM (7.0 fF): binary weight 1; the unit sets the LSB: 0.193 % at tt, 0.223 % at slow with the next stages' loads and CF 4.0u (2.2u gave 0.2348 % at slow, at the 0.235 % limit)} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CN0 model=cap_cmim w=2.16u l=2.16u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=nn0}
T {CN0: as CP} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS0 l=0.13u w=4.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=g0}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=np0}
C {lab_pin.sym} 20 230 0 0 {name=l24 lab=nn0}
T {MS0: 1 x 4.6u/0.13u: R_on keeps the on unit's Q ~20 at 7.3 GHz; more width adds off capacitance and cuts the range} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=RP0 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l25 lab=np0}
C {lab_pin.sym} 400 230 0 0 {name=l26 lab=bb0}
T {RP0: one rhigh ~87 kOhm for the bit, as its 1 unit(s) share np0; >> 1/(wC), and one resistor, not one a unit, keeps the off units' loss low; np0's settling estimated, not measured: for bit 6, 87 kOhm x 64 units x ~9 fF ~ 50 ns} 440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RN0 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l27 lab=nn0}
C {lab_pin.sym} 800 230 0 0 {name=l28 lab=bb0}
T {RN0: as RP} 840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l29 lab=b1}
C {lab_pin.sym} 1220 200 0 0 {name=l30 lab=vddv}
C {lab_pin.sym} 1220 170 0 0 {name=l31 lab=vddv}
C {lab_pin.sym} 1220 230 0 0 {name=l32 lab=bb1}
T {MP1a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 1620 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1620 170 0 0 {name=l35 lab=bb1}
C {lab_pin.sym} 1620 230 0 0 {name=l36 lab=vss}
T {MN1a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 1640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l37 lab=bb1}
C {lab_pin.sym} 2020 200 0 0 {name=l38 lab=vddv}
C {lab_pin.sym} 2020 170 0 0 {name=l39 lab=vddv}
C {lab_pin.sym} 2020 230 0 0 {name=l40 lab=g1}
T {MP1b: minimum inverter: drives the switch gate to vddv (static)} 2040 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=bb1}
C {lab_pin.sym} 20 400 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 370 0 0 {name=l43 lab=g1}
C {lab_pin.sym} 20 430 0 0 {name=l44 lab=vss}
T {MN1b: minimum inverter: drives the switch gate to vddv (static)} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CP1 model=cap_cmim w=2.16u l=2.16u m=2 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 400 430 0 0 {name=l46 lab=np1}
T {CP1: 2 unit(s) 2.16u square MIM (7.0 fF): binary weight 2; the unit sets the LSB: 0.193 % at tt, 0.223 % at slow with the next stages' loads and CF 4.0u (2.2u gave 0.2348 % at slow, at the 0.235 % limit)} 440 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=CN1 model=cap_cmim w=2.16u l=2.16u m=2 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 800 430 0 0 {name=l48 lab=nn1}
T {CN1: as CP} 840 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MS1 l=0.13u w=4.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l49 lab=g1}
C {lab_pin.sym} 1220 400 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 370 0 0 {name=l51 lab=np1}
C {lab_pin.sym} 1220 430 0 0 {name=l52 lab=nn1}
T {MS1: 2 x 4.6u/0.13u: R_on keeps the on unit's Q ~20 at 7.3 GHz; more width adds off capacitance and cuts the range} 1240 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 400 0 0 {name=RP1 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l53 lab=np1}
C {lab_pin.sym} 1600 430 0 0 {name=l54 lab=bb1}
T {RP1: one rhigh ~87 kOhm for the bit, as its 2 unit(s) share np1; >> 1/(wC), and one resistor, not one a unit, keeps the off units' loss low; np1's settling estimated, not measured: for bit 6, 87 kOhm x 64 units x ~9 fF ~ 50 ns} 1640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2000 400 0 0 {name=RN1 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l55 lab=nn1}
C {lab_pin.sym} 2000 430 0 0 {name=l56 lab=bb1}
T {RN1: as RP} 2040 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=b2}
C {lab_pin.sym} 20 600 0 0 {name=l58 lab=vddv}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=vddv}
C {lab_pin.sym} 20 630 0 0 {name=l60 lab=bb2}
T {MP2a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l61 lab=b2}
C {lab_pin.sym} 420 600 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l63 lab=bb2}
C {lab_pin.sym} 420 630 0 0 {name=l64 lab=vss}
T {MN2a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l65 lab=bb2}
C {lab_pin.sym} 820 600 0 0 {name=l66 lab=vddv}
C {lab_pin.sym} 820 570 0 0 {name=l67 lab=vddv}
C {lab_pin.sym} 820 630 0 0 {name=l68 lab=g2}
T {MP2b: minimum inverter: drives the switch gate to vddv (static)} 840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l69 lab=bb2}
C {lab_pin.sym} 1220 600 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l71 lab=g2}
C {lab_pin.sym} 1220 630 0 0 {name=l72 lab=vss}
T {MN2b: minimum inverter: drives the switch gate to vddv (static)} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CP2 model=cap_cmim w=2.16u l=2.16u m=4 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1600 630 0 0 {name=l74 lab=np2}
T {CP2: 4 unit(s) 2.16u square MIM (7.0 fF): binary weight 4; the unit sets the LSB: 0.193 % at tt, 0.223 % at slow with the next stages' loads and CF 4.0u (2.2u gave 0.2348 % at slow, at the 0.235 % limit)} 1640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CN2 model=cap_cmim w=2.16u l=2.16u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 2000 630 0 0 {name=l76 lab=nn2}
T {CN2: as CP} 2040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MS2 l=0.13u w=4.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l77 lab=g2}
C {lab_pin.sym} 20 800 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 20 770 0 0 {name=l79 lab=np2}
C {lab_pin.sym} 20 830 0 0 {name=l80 lab=nn2}
T {MS2: 4 x 4.6u/0.13u: R_on keeps the on unit's Q ~20 at 7.3 GHz; more width adds off capacitance and cuts the range} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 800 0 0 {name=RP2 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l81 lab=np2}
C {lab_pin.sym} 400 830 0 0 {name=l82 lab=bb2}
T {RP2: one rhigh ~87 kOhm for the bit, as its 4 unit(s) share np2; >> 1/(wC), and one resistor, not one a unit, keeps the off units' loss low; np2's settling estimated, not measured: for bit 6, 87 kOhm x 64 units x ~9 fF ~ 50 ns} 440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 800 0 0 {name=RN2 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l83 lab=nn2}
C {lab_pin.sym} 800 830 0 0 {name=l84 lab=bb2}
T {RN2: as RP} 840 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l85 lab=b3}
C {lab_pin.sym} 1220 800 0 0 {name=l86 lab=vddv}
C {lab_pin.sym} 1220 770 0 0 {name=l87 lab=vddv}
C {lab_pin.sym} 1220 830 0 0 {name=l88 lab=bb3}
T {MP3a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 1240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MN3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l89 lab=b3}
C {lab_pin.sym} 1620 800 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1620 770 0 0 {name=l91 lab=bb3}
C {lab_pin.sym} 1620 830 0 0 {name=l92 lab=vss}
T {MN3a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 1640 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MP3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l93 lab=bb3}
C {lab_pin.sym} 2020 800 0 0 {name=l94 lab=vddv}
C {lab_pin.sym} 2020 770 0 0 {name=l95 lab=vddv}
C {lab_pin.sym} 2020 830 0 0 {name=l96 lab=g3}
T {MP3b: minimum inverter: drives the switch gate to vddv (static)} 2040 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l97 lab=bb3}
C {lab_pin.sym} 20 1000 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 20 970 0 0 {name=l99 lab=g3}
C {lab_pin.sym} 20 1030 0 0 {name=l100 lab=vss}
T {MN3b: minimum inverter: drives the switch gate to vddv (static)} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CP3 model=cap_cmim w=2.16u l=2.16u m=8 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 400 1030 0 0 {name=l102 lab=np3}
T {CP3: 8 unit(s) 2.16u square MIM (7.0 fF): binary weight 8; the unit sets the LSB: 0.193 % at tt, 0.223 % at slow with the next stages' loads and CF 4.0u (2.2u gave 0.2348 % at slow, at the 0.235 % limit)} 440 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CN3 model=cap_cmim w=2.16u l=2.16u m=8 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 800 1030 0 0 {name=l104 lab=nn3}
T {CN3: as CP} 840 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MS3 l=0.13u w=4.6u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l105 lab=g3}
C {lab_pin.sym} 1220 1000 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1220 970 0 0 {name=l107 lab=np3}
C {lab_pin.sym} 1220 1030 0 0 {name=l108 lab=nn3}
T {MS3: 8 x 4.6u/0.13u: R_on keeps the on unit's Q ~20 at 7.3 GHz; more width adds off capacitance and cuts the range} 1240 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 1000 0 0 {name=RP3 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 970 0 0 {name=l109 lab=np3}
C {lab_pin.sym} 1600 1030 0 0 {name=l110 lab=bb3}
T {RP3: one rhigh ~87 kOhm for the bit, as its 8 unit(s) share np3; >> 1/(wC), and one resistor, not one a unit, keeps the off units' loss low; np3's settling estimated, not measured: for bit 6, 87 kOhm x 64 units x ~9 fF ~ 50 ns} 1640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2000 1000 0 0 {name=RN3 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 970 0 0 {name=l111 lab=nn3}
C {lab_pin.sym} 2000 1030 0 0 {name=l112 lab=bb3}
T {RN3: as RP} 2040 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l113 lab=b4}
C {lab_pin.sym} 20 1200 0 0 {name=l114 lab=vddv}
C {lab_pin.sym} 20 1170 0 0 {name=l115 lab=vddv}
C {lab_pin.sym} 20 1230 0 0 {name=l116 lab=bb4}
T {MP4a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l117 lab=b4}
C {lab_pin.sym} 420 1200 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 420 1170 0 0 {name=l119 lab=bb4}
C {lab_pin.sym} 420 1230 0 0 {name=l120 lab=vss}
T {MN4a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 440 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MP4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l121 lab=bb4}
C {lab_pin.sym} 820 1200 0 0 {name=l122 lab=vddv}
C {lab_pin.sym} 820 1170 0 0 {name=l123 lab=vddv}
C {lab_pin.sym} 820 1230 0 0 {name=l124 lab=g4}
T {MP4b: minimum inverter: drives the switch gate to vddv (static)} 840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN4b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l125 lab=bb4}
C {lab_pin.sym} 1220 1200 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1220 1170 0 0 {name=l127 lab=g4}
C {lab_pin.sym} 1220 1230 0 0 {name=l128 lab=vss}
T {MN4b: minimum inverter: drives the switch gate to vddv (static)} 1240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CP4 model=cap_cmim w=2.16u l=2.16u m=16 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l129 lab=outp}
C {lab_pin.sym} 1600 1230 0 0 {name=l130 lab=np4}
T {CP4: 16 unit(s) 2.16u square MIM (7.0 fF): binary weight 16; the unit sets the LSB: 0.193 % at tt, 0.223 % at slow with the next stages' loads and CF 4.0u (2.2u gave 0.2348 % at slow, at the 0.235 % limit)} 1640 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CN4 model=cap_cmim w=2.16u l=2.16u m=16 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l131 lab=outn}
C {lab_pin.sym} 2000 1230 0 0 {name=l132 lab=nn4}
T {CN4: as CP} 2040 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MS4 l=0.13u w=4.6u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l133 lab=g4}
C {lab_pin.sym} 20 1400 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 20 1370 0 0 {name=l135 lab=np4}
C {lab_pin.sym} 20 1430 0 0 {name=l136 lab=nn4}
T {MS4: 16 x 4.6u/0.13u: R_on keeps the on unit's Q ~20 at 7.3 GHz; more width adds off capacitance and cuts the range} 40 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 1400 0 0 {name=RP4 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1370 0 0 {name=l137 lab=np4}
C {lab_pin.sym} 400 1430 0 0 {name=l138 lab=bb4}
T {RP4: one rhigh ~87 kOhm for the bit, as its 16 unit(s) share np4; >> 1/(wC), and one resistor, not one a unit, keeps the off units' loss low; np4's settling estimated, not measured: for bit 6, 87 kOhm x 64 units x ~9 fF ~ 50 ns} 440 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 1400 0 0 {name=RN4 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1370 0 0 {name=l139 lab=nn4}
C {lab_pin.sym} 800 1430 0 0 {name=l140 lab=bb4}
T {RN4: as RP} 840 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MP5a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 0 {name=l141 lab=b5}
C {lab_pin.sym} 1220 1400 0 0 {name=l142 lab=vddv}
C {lab_pin.sym} 1220 1370 0 0 {name=l143 lab=vddv}
C {lab_pin.sym} 1220 1430 0 0 {name=l144 lab=bb5}
T {MP5a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 1240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MN5a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1400 0 0 {name=l145 lab=b5}
C {lab_pin.sym} 1620 1400 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1620 1370 0 0 {name=l147 lab=bb5}
C {lab_pin.sym} 1620 1430 0 0 {name=l148 lab=vss}
T {MN5a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 1640 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MP5b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1400 0 0 {name=l149 lab=bb5}
C {lab_pin.sym} 2020 1400 0 0 {name=l150 lab=vddv}
C {lab_pin.sym} 2020 1370 0 0 {name=l151 lab=vddv}
C {lab_pin.sym} 2020 1430 0 0 {name=l152 lab=g5}
T {MP5b: minimum inverter: drives the switch gate to vddv (static)} 2040 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN5b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l153 lab=bb5}
C {lab_pin.sym} 20 1600 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 20 1570 0 0 {name=l155 lab=g5}
C {lab_pin.sym} 20 1630 0 0 {name=l156 lab=vss}
T {MN5b: minimum inverter: drives the switch gate to vddv (static)} 40 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1600 0 0 {name=CP5 model=cap_cmim w=2.16u l=2.16u m=32 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 0 {name=l157 lab=outp}
C {lab_pin.sym} 400 1630 0 0 {name=l158 lab=np5}
T {CP5: 32 unit(s) 2.16u square MIM (7.0 fF): binary weight 32; the unit sets the LSB: 0.193 % at tt, 0.223 % at slow with the next stages' loads and CF 4.0u (2.2u gave 0.2348 % at slow, at the 0.235 % limit)} 440 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CN5 model=cap_cmim w=2.16u l=2.16u m=32 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l159 lab=outn}
C {lab_pin.sym} 800 1630 0 0 {name=l160 lab=nn5}
T {CN5: as CP} 840 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MS5 l=0.13u w=4.6u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l161 lab=g5}
C {lab_pin.sym} 1220 1600 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 1220 1570 0 0 {name=l163 lab=np5}
C {lab_pin.sym} 1220 1630 0 0 {name=l164 lab=nn5}
T {MS5: 32 x 4.6u/0.13u: R_on keeps the on unit's Q ~20 at 7.3 GHz; more width adds off capacitance and cuts the range} 1240 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 1600 0 0 {name=RP5 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l165 lab=np5}
C {lab_pin.sym} 1600 1630 0 0 {name=l166 lab=bb5}
T {RP5: one rhigh ~87 kOhm for the bit, as its 32 unit(s) share np5; >> 1/(wC), and one resistor, not one a unit, keeps the off units' loss low; np5's settling estimated, not measured: for bit 6, 87 kOhm x 64 units x ~9 fF ~ 50 ns} 1640 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2000 1600 0 0 {name=RN5 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1570 0 0 {name=l167 lab=nn5}
C {lab_pin.sym} 2000 1630 0 0 {name=l168 lab=bb5}
T {RN5: as RP} 2040 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP6a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l169 lab=b6}
C {lab_pin.sym} 20 1800 0 0 {name=l170 lab=vddv}
C {lab_pin.sym} 20 1770 0 0 {name=l171 lab=vddv}
C {lab_pin.sym} 20 1830 0 0 {name=l172 lab=bb6}
T {MP6a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MN6a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l173 lab=b6}
C {lab_pin.sym} 420 1800 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 420 1770 0 0 {name=l175 lab=bb6}
C {lab_pin.sym} 420 1830 0 0 {name=l176 lab=vss}
T {MN6a: minimum inverter: re-buffers the vdda-level code on vddv (static)} 440 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MP6b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l177 lab=bb6}
C {lab_pin.sym} 820 1800 0 0 {name=l178 lab=vddv}
C {lab_pin.sym} 820 1770 0 0 {name=l179 lab=vddv}
C {lab_pin.sym} 820 1830 0 0 {name=l180 lab=g6}
T {MP6b: minimum inverter: drives the switch gate to vddv (static)} 840 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MN6b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l181 lab=bb6}
C {lab_pin.sym} 1220 1800 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1220 1770 0 0 {name=l183 lab=g6}
C {lab_pin.sym} 1220 1830 0 0 {name=l184 lab=vss}
T {MN6b: minimum inverter: drives the switch gate to vddv (static)} 1240 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=CP6 model=cap_cmim w=2.16u l=2.16u m=64 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l185 lab=outp}
C {lab_pin.sym} 1600 1830 0 0 {name=l186 lab=np6}
T {CP6: 64 unit(s) 2.16u square MIM (7.0 fF): binary weight 64; the unit sets the LSB: 0.193 % at tt, 0.223 % at slow with the next stages' loads and CF 4.0u (2.2u gave 0.2348 % at slow, at the 0.235 % limit)} 1640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=CN6 model=cap_cmim w=2.16u l=2.16u m=64 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l187 lab=outn}
C {lab_pin.sym} 2000 1830 0 0 {name=l188 lab=nn6}
T {CN6: as CP} 2040 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MS6 l=0.13u w=4.6u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l189 lab=g6}
C {lab_pin.sym} 20 2000 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 20 1970 0 0 {name=l191 lab=np6}
C {lab_pin.sym} 20 2030 0 0 {name=l192 lab=nn6}
T {MS6: 64 x 4.6u/0.13u: R_on keeps the on unit's Q ~20 at 7.3 GHz; more width adds off capacitance and cuts the range} 40 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 2000 0 0 {name=RP6 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1970 0 0 {name=l193 lab=np6}
C {lab_pin.sym} 400 2030 0 0 {name=l194 lab=bb6}
T {RP6: one rhigh ~87 kOhm for the bit, as its 64 unit(s) share np6; >> 1/(wC), and one resistor, not one a unit, keeps the off units' loss low; np6's settling estimated, not measured: for bit 6, 87 kOhm x 64 units x ~9 fF ~ 50 ns} 440 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 2000 0 0 {name=RN6 w=0.5u l=32u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1970 0 0 {name=l195 lab=nn6}
C {lab_pin.sym} 800 2030 0 0 {name=l196 lab=bb6}
T {RN6: as RP} 840 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=CF model=cap_cmim w=4.0u l=4.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l197 lab=outp}
C {lab_pin.sym} 1200 2030 0 0 {name=l198 lab=outn}
T {CF: 4.0u square fixed MIM across the tank (~24 fF): with the next stages' ~84 fF a side (cml_div2_in, outbuf and its samplers: bench/decks/vco_load.sp) places code 0 at ~9.15 GHz at tt, >= 9.1 (DR-11); 5.6u (47 fF, sized for 20 fF a side) gave 8.94 GHz with them} 1240 2040 0 0 0.15 0.15 {}

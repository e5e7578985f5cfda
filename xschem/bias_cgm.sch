v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_cgm: constant-gm 10 uA core with start-up, PMOS outputs, pump currents vref/(3 Rx)} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vref}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_vco}
C {opin.sym} -400 200 0 0 {name=p6 lab=ib_d1}
C {opin.sym} -400 240 0 0 {name=p7 lab=ib_d2}
C {opin.sym} -400 280 0 0 {name=p8 lab=ib_ob}
C {opin.sym} -400 320 0 0 {name=p9 lab=ib_lv}
C {opin.sym} -400 360 0 0 {name=p10 lab=ib_ld}
C {opin.sym} -400 400 0 0 {name=p11 lab=ip}
C {opin.sym} -400 440 0 0 {name=p12 lab=ii}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mn1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ng}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {Mn1: core diode: L=1u for low CLM} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mn2 w=2u l=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 920 30 0 0 {name=l7 lab=nrs}
C {lab_pin.sym} 920 0 0 0 {name=l8 lab=vss}
T {Mn2: K=4: gm of Mn1 = 1/Rs} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rs w=0.5e-6 l=19.189e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=nrs}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=vss}
T {Rs: sets 10 uA: gm = 1/Rs (rppd) (10.0 kohm)} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=Mp3 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 2280 0 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 2320 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2320 0 0 0 {name=l14 lab=vdd}
T {Mp3: core PMOS diode, unit 10 uA} 2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Mp4 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=ng}
C {lab_pin.sym} 180 200 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l18 lab=vdd}
T {Mp4: core PMOS mirror, unit} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=Msu1 w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 880 200 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 920 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l22 lab=vdd}
T {Msu1: weak pull-up of the start-up sense node (~1 uA)} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Msu2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l23 lab=sn}
C {lab_pin.sym} 1580 200 0 0 {name=l24 lab=ng}
C {lab_pin.sym} 1620 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l26 lab=vss}
T {Msu2: senses the core running: pulls sn low} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=Msu3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 2280 200 0 0 {name=l28 lab=sn}
C {lab_pin.sym} 2320 230 0 0 {name=l29 lab=ng}
C {lab_pin.sym} 2320 200 0 0 {name=l30 lab=vss}
T {Msu3: injects start current from pg into ng while sn is high} 2340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Msu4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l31 lab=sn}
C {lab_pin.sym} 180 400 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 220 430 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l34 lab=vss}
T {Msu4: en=0 holds sn low} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=Mdp w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 880 400 0 0 {name=l36 lab=en}
C {lab_pin.sym} 920 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l38 lab=vdd}
T {Mdp: en=0 pulls the PMOS gates to vdd} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=Mdn w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l39 lab=ng}
C {lab_pin.sym} 1580 400 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1620 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l42 lab=vss}
T {Mdn: en=0 pulls the NMOS gates to vss} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=Mi1n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l43 lab=enb}
C {lab_pin.sym} 2280 400 0 0 {name=l44 lab=en}
C {lab_pin.sym} 2320 430 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=l46 lab=vss}
T {Mi1n: en inverter, minimum} 2340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mi1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l47 lab=enb}
C {lab_pin.sym} 180 600 0 0 {name=l48 lab=en}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 220 600 0 0 {name=l50 lab=vdd}
T {Mi1p: en inverter, minimum} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mo1 w=4u l=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l51 lab=ib_vco}
C {lab_pin.sym} 880 600 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 920 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l54 lab=vdd}
T {Mo1: x5 = 50 uA to vco_tailsrc} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=Mo2 w=4u l=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l55 lab=ib_d1}
C {lab_pin.sym} 1580 600 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l58 lab=vdd}
T {Mo2: x5 = 50 uA to cml_div2 #1} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=Mo3 w=4u l=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=l59 lab=ib_d2}
C {lab_pin.sym} 2280 600 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 2320 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2320 600 0 0 {name=l62 lab=vdd}
T {Mo3: x5 = 50 uA to cml_div2 #2} 2340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=Mo4 w=4u l=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l63 lab=ib_ob}
C {lab_pin.sym} 180 800 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 220 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 220 800 0 0 {name=l66 lab=vdd}
T {Mo4: x5 = 50 uA to outbuf} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Mo5 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l67 lab=ib_lv}
C {lab_pin.sym} 880 800 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 920 770 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l70 lab=vdd}
T {Mo5: x1 = 10 uA to ldo_v} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=Mo6 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 0 {name=l71 lab=ib_ld}
C {lab_pin.sym} 1580 800 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 1620 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l74 lab=vdd}
T {Mo6: x1 = 10 uA to ldo_d} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=Ma1t w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l75 lab=a1t}
C {lab_pin.sym} 2280 800 0 0 {name=l76 lab=ng}
C {lab_pin.sym} 2320 830 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2320 800 0 0 {name=l78 lab=vss}
T {Ma1t: A1 tail 10 uA} 2340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=Ma1 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l79 lab=a1d}
C {lab_pin.sym} 180 1000 0 0 {name=l80 lab=vrb}
C {lab_pin.sym} 220 1030 0 0 {name=l81 lab=a1t}
C {lab_pin.sym} 220 1000 0 0 {name=l82 lab=vss}
T {Ma1: A1 input on the buffered node: weak inversion, tail sits high} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=Ma2 w=10u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l83 lab=a1}
C {lab_pin.sym} 880 1000 0 0 {name=l84 lab=vref}
C {lab_pin.sym} 920 1030 0 0 {name=l85 lab=a1t}
C {lab_pin.sym} 920 1000 0 0 {name=l86 lab=vss}
T {Ma2: A1 input on vref, matched} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=Ma3 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l87 lab=a1d}
C {lab_pin.sym} 1580 1000 0 0 {name=l88 lab=a1d}
C {lab_pin.sym} 1620 970 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1620 1000 0 0 {name=l90 lab=vdd}
T {Ma3: A1 load diode: wide, its drain high enough at 1.14 V} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=Ma4 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1030 0 0 {name=l91 lab=a1}
C {lab_pin.sym} 2280 1000 0 0 {name=l92 lab=a1d}
C {lab_pin.sym} 2320 970 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2320 1000 0 0 {name=l94 lab=vdd}
T {Ma4: A1 load mirror} 2340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=Ca1 w=25e-6 l=25e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 200 1230 0 0 {name=l96 lab=a1}
T {Ca1: A1 dominant pole ~1 pF (to vdd: the PMOS gate rides vdd)} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mpb w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l97 lab=vrb}
C {lab_pin.sym} 880 1200 0 0 {name=l98 lab=a1}
C {lab_pin.sym} 920 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l100 lab=vdd}
T {Mpb: A1 output device: wide so its gate sits high (A1 pair saturated); triode at 1.14 V is fine, not mirrored} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Mpbd w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l101 lab=a1}
C {lab_pin.sym} 1580 1200 0 0 {name=l102 lab=en}
C {lab_pin.sym} 1620 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l104 lab=vdd}
T {Mpbd: en=0 turns Mpb off} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 1200 0 0 {name=Rd1 w=0.5e-6 l=13.421e-6 body=vss m=1 model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1170 0 0 {name=l105 lab=vrb}
C {lab_pin.sym} 2300 1230 0 0 {name=l106 lab=vh}
T {Rd1: divider 2/3 of vrb, 40 kohm: only the ratio matters} 2340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 1400 0 0 {name=Rd2 w=0.5e-6 l=6.657e-6 body=vss m=1 model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1370 0 0 {name=l107 lab=vh}
C {lab_pin.sym} 200 1430 0 0 {name=l108 lab=vss}
T {Rd2: divider 1/3, 20 kohm: vh = vref/3 keeps the A2 pair and Mq in saturation at 1.14 V} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=Mb2 w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l109 lab=a2t}
C {lab_pin.sym} 880 1400 0 0 {name=l110 lab=pg}
C {lab_pin.sym} 920 1370 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 920 1400 0 0 {name=l112 lab=vdd}
T {Mb2: A2 tail 10 uA} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=Mb21 w=10u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=l113 lab=a2d}
C {lab_pin.sym} 1580 1400 0 0 {name=l114 lab=x}
C {lab_pin.sym} 1620 1370 0 0 {name=l115 lab=a2t}
C {lab_pin.sym} 1620 1400 0 0 {name=l116 lab=vdd}
T {Mb21: A2 input on x (feedback)} 1640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1400 0 0 {name=Mb22 w=10u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1430 0 0 {name=l117 lab=q}
C {lab_pin.sym} 2280 1400 0 0 {name=l118 lab=vh}
C {lab_pin.sym} 2320 1370 0 0 {name=l119 lab=a2t}
C {lab_pin.sym} 2320 1400 0 0 {name=l120 lab=vdd}
T {Mb22: A2 input on vh, matched} 2340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=Mb23 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l121 lab=a2d}
C {lab_pin.sym} 180 1600 0 0 {name=l122 lab=a2d}
C {lab_pin.sym} 220 1630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l124 lab=vss}
T {Mb23: A2 load diode} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=Mb24 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l125 lab=q}
C {lab_pin.sym} 880 1600 0 0 {name=l126 lab=a2d}
C {lab_pin.sym} 920 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l128 lab=vss}
T {Mb24: A2 load mirror} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=Ca2 w=25e-6 l=25e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1600 1630 0 0 {name=l130 lab=q}
T {Ca2: A2 dominant pole ~1 pF} 1640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1600 0 0 {name=Mq w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1630 0 0 {name=l131 lab=x}
C {lab_pin.sym} 2280 1600 0 0 {name=l132 lab=q}
C {lab_pin.sym} 2320 1570 0 0 {name=l133 lab=vqs}
C {lab_pin.sym} 2320 1600 0 0 {name=l134 lab=vdd}
T {Mq: carries vref/(3 Rx) = 15 uA; saturated (x ~0.33 V); L=2u for matching} 2340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=Mqs w=10u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l135 lab=vqs}
C {lab_pin.sym} 180 1800 0 0 {name=l136 lab=enb}
C {lab_pin.sym} 220 1770 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l138 lab=vdd}
T {Mqs: en=0 cuts Mq and Mq2 at their common source (pulling q up fights the A2 pair)} 240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=Mkd w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l139 lab=nk}
C {lab_pin.sym} 880 1800 0 0 {name=l140 lab=enb}
C {lab_pin.sym} 920 1830 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l142 lab=vss}
T {Mkd: en=0 holds the pump sinks off} 940 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=Rx w=0.5e-6 l=45.657e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l143 lab=x}
C {lab_pin.sym} 1600 1830 0 0 {name=l144 lab=vss}
T {Rx: the pump reference: rppd like Rp, so I_p R_p is corner-free (23.6 kohm)} 1640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1800 0 0 {name=Mq2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1830 0 0 {name=l145 lab=nk}
C {lab_pin.sym} 2280 1800 0 0 {name=l146 lab=q}
C {lab_pin.sym} 2320 1770 0 0 {name=l147 lab=vqs}
C {lab_pin.sym} 2320 1800 0 0 {name=l148 lab=vdd}
T {Mq2: copy of Mq into the NMOS diode} 2340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=Mk w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l149 lab=nk}
C {lab_pin.sym} 180 2000 0 0 {name=l150 lab=nk}
C {lab_pin.sym} 220 2030 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l152 lab=vss}
T {Mk: NMOS diode 15 uA; L=2u so the x5 copies match at 0.5..0.7 V} 240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=Mip w=4u l=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 0 {name=l153 lab=ip}
C {lab_pin.sym} 880 2000 0 0 {name=l154 lab=nk}
C {lab_pin.sym} 920 2030 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 920 2000 0 0 {name=l156 lab=vss}
T {Mip: x5 = 75 uA sunk from cp_p.ip} 940 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=Mii w=4u l=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l157 lab=ii}
C {lab_pin.sym} 1580 2000 0 0 {name=l158 lab=nk}
C {lab_pin.sym} 1620 2030 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l160 lab=vss}
T {Mii: x5 = 75 uA sunk from cp_i.ii} 1640 2040 0 0 0.2 0.2 {}

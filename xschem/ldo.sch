v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ldo: PMOS-pass regulator, vout = vref, error amp biased from ib (10 uA) and from the load (adaptive tail); Cc into d1 with Cr on d2 keeps the margin from 0.1 mA to full load} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vref}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vout}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {opin.sym} -400 200 0 0 {name=p6 lab=pgood}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Mb w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {Mb: ib diode: 10 uA in moderate inversion, L=1u so the tail copies match} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mt w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l5 lab=tl}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 920 30 0 0 {name=l7 lab=ts}
C {lab_pin.sym} 920 0 0 0 {name=l8 lab=vss}
T {Mt: fixed EA tail 1/4 of ib = 2.5 uA: alive at no load, small so that at light load the crossover (EA gm over Cc) stays below the output pole} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=Ms w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l9 lab=sn}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=g}
C {lab_pin.sym} 1620 -30 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=vin}
T {Ms: load sense, 1/880 of the pass: ~20 uA at 12 mA (1/220 drew 78 uA from vin for nothing but the tail's copy)} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=Msd w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 2280 0 0 0 {name=l14 lab=sn}
C {lab_pin.sym} 2320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l16 lab=vss}
T {Msd: sense diode, matched to Mta} 2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mta w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=tl}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=sn}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=ts}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=vss}
T {Mta: adaptive EA tail, 5x the sense (+110 uA at 12 mA): EA gm follows the pass gm, so the margin holds from 0.1 mA to full load} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=Mct w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l21 lab=ct}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 920 230 0 0 {name=l23 lab=ts}
C {lab_pin.sym} 920 200 0 0 {name=l24 lab=vss}
T {Mct: pgood comparator tail x1 = 10 uA} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Men w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l25 lab=ts}
C {lab_pin.sym} 1580 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1620 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l28 lab=vss}
T {Men: enable switch of the tails: ~10 mV drop at 90 uA} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M1 w=30u l=0.3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l29 lab=d1}
C {lab_pin.sym} 2280 200 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 2320 230 0 0 {name=l31 lab=tl}
C {lab_pin.sym} 2320 200 0 0 {name=l32 lab=vss}
T {M1: EA input on vref: wide, weak inversion, so tl sits high at 1.0 V in; 30u for less flicker on vout (40u lost the 10 MHz rejection hot)} 2340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M2 w=30u l=0.3u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 lab=d2}
C {lab_pin.sym} 180 400 0 0 {name=l34 lab=fb}
C {lab_pin.sym} 220 430 0 0 {name=l35 lab=tl}
C {lab_pin.sym} 220 400 0 0 {name=l36 lab=vss}
T {M2: EA input on fb (vout through Vfb), matched to M1} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M3 w=40u l=0.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 880 400 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 920 370 0 0 {name=l39 lab=vin}
C {lab_pin.sym} 920 400 0 0 {name=l40 lab=vin}
T {M3: diode load: pair drains at vin-Vsg keep the pair saturated at 1.14 V; L=0.6u: the g node's resistance (1 MHz rejection) and less flicker} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M4 w=40u l=0.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l41 lab=d2}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 1620 370 0 0 {name=l43 lab=vin}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=vin}
T {M4: diode load, matched to M3} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=M5 w=40u l=0.6u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 430 0 0 {name=l45 lab=n7}
C {lab_pin.sym} 2280 400 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 2320 370 0 0 {name=l47 lab=vin}
C {lab_pin.sym} 2320 400 0 0 {name=l48 lab=vin}
T {M5: x2 copy of the vref side into the NMOS mirror: x2 drive of the pass gate} 2340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M6 w=40u l=0.6u ng=8 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l49 lab=g}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=d2}
C {lab_pin.sym} 220 570 0 0 {name=l51 lab=vin}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vin}
T {M6: x2 copy of M2 side: pulls the pass gate up, from vin} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M7 w=12.8u l=1.6u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l53 lab=n7}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=n7}
C {lab_pin.sym} 920 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l56 lab=vss}
T {M7: NMOS mirror diode} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M8 w=12.8u l=1.6u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l57 lab=g}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=n7}
C {lab_pin.sym} 1620 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=l60 lab=vss}
T {M8: pulls the pass gate down; L=1.6u (2.7x M6): the gate follows vin more than vss, and n7 stays fast (2u cost the margin at fast)} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 600 0 0 {name=Mp w=10u l=0.13u ng=2 m=220 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 630 0 0 {name=l61 lab=vout}
C {lab_pin.sym} 2280 600 0 0 {name=l62 lab=g}
C {lab_pin.sym} 2320 570 0 0 {name=l63 lab=vin}
C {lab_pin.sym} 2320 600 0 0 {name=l64 lab=vin}
T {Mp: pass 2200u/0.13u: 12 mA at 0.19 V drop (slow) with Vsg ~0.55 V, 10 pct wider than 2000u for loop gain at slow (1 MHz rejection); least L for the gate cap} 2340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=Mpu w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l65 lab=g}
C {lab_pin.sym} 180 800 0 0 {name=l66 lab=en}
C {lab_pin.sym} 220 770 0 0 {name=l67 lab=vin}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=vin}
T {Mpu: en=0 pulls the pass gate to vin: pass off} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=Cout w=100e-6 l=100e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l69 lab=vout}
C {lab_pin.sym} 900 830 0 0 {name=l70 lab=vss}
T {Cout: output decap 15 pF MIM (100x100 um): carries the 50 MHz rejection where the loop has no gain} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=Mc1 w=3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l71 lab=c1}
C {lab_pin.sym} 1580 800 0 0 {name=l72 lab=vout}
C {lab_pin.sym} 1620 830 0 0 {name=l73 lab=ct}
C {lab_pin.sym} 1620 800 0 0 {name=l74 lab=vss}
T {Mc1: pgood input on vout, 1.5x Mc2: the offset trips pgood ~5 percent below vref} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=Mc2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l75 lab=c}
C {lab_pin.sym} 2280 800 0 0 {name=l76 lab=vref}
C {lab_pin.sym} 2320 830 0 0 {name=l77 lab=ct}
C {lab_pin.sym} 2320 800 0 0 {name=l78 lab=vss}
T {Mc2: pgood input on vref} 2340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=Mc3 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l79 lab=c1}
C {lab_pin.sym} 180 1000 0 0 {name=l80 lab=c1}
C {lab_pin.sym} 220 970 0 0 {name=l81 lab=vin}
C {lab_pin.sym} 220 1000 0 0 {name=l82 lab=vin}
T {Mc3: comparator mirror diode} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mc4 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l83 lab=c}
C {lab_pin.sym} 880 1000 0 0 {name=l84 lab=c1}
C {lab_pin.sym} 920 970 0 0 {name=l85 lab=vin}
C {lab_pin.sym} 920 1000 0 0 {name=l86 lab=vin}
T {Mc4: comparator mirror output} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Mcd w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l87 lab=c}
C {lab_pin.sym} 1580 1000 0 0 {name=l88 lab=enb}
C {lab_pin.sym} 1620 1030 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l90 lab=vss}
T {Mcd: en=0 forces pgood low} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=Mi1n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 2280 1000 0 0 {name=l92 lab=en}
C {lab_pin.sym} 2320 1030 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2320 1000 0 0 {name=l94 lab=vss}
T {Mi1n: en inverter, minimum} 2340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Mi1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 0 {name=l95 lab=enb}
C {lab_pin.sym} 180 1200 0 0 {name=l96 lab=en}
C {lab_pin.sym} 220 1170 0 0 {name=l97 lab=vin}
C {lab_pin.sym} 220 1200 0 0 {name=l98 lab=vin}
T {Mi1p: en inverter, minimum} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=Mi2n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l99 lab=cb}
C {lab_pin.sym} 880 1200 0 0 {name=l100 lab=c}
C {lab_pin.sym} 920 1230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l102 lab=vss}
T {Mi2n: comparator output inverter, minimum} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Mi2p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l103 lab=cb}
C {lab_pin.sym} 1580 1200 0 0 {name=l104 lab=c}
C {lab_pin.sym} 1620 1170 0 0 {name=l105 lab=vin}
C {lab_pin.sym} 1620 1200 0 0 {name=l106 lab=vin}
T {Mi2p: comparator output inverter, minimum} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=Mi3n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l107 lab=pgood}
C {lab_pin.sym} 2280 1200 0 0 {name=l108 lab=cb}
C {lab_pin.sym} 2320 1230 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2320 1200 0 0 {name=l110 lab=vss}
T {Mi3n: pgood driver, minimum} 2340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=Mi3p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l111 lab=pgood}
C {lab_pin.sym} 180 1400 0 0 {name=l112 lab=cb}
C {lab_pin.sym} 220 1370 0 0 {name=l113 lab=vin}
C {lab_pin.sym} 220 1400 0 0 {name=l114 lab=vin}
T {Mi3p: pgood driver, minimum} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=Cc w=30e-6 l=30e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l115 lab=vout}
C {lab_pin.sym} 900 1430 0 0 {name=l116 lab=d1}
T {Cc: 1.35 pF MIM, vout into the vref-side diode d1 (current-buffer Miller): vout up lowers M3's current, M5-M7-M8 pull g less; splits the gate and output poles at every load (margin at 0.1 mA)} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=Cr w=34e-6 l=34e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 0 {name=l117 lab=d2}
C {lab_pin.sym} 1600 1430 0 0 {name=l118 lab=vss}
T {Cr: 1.73 pF MIM, d2 to vss: d1 and d2 both follow vin, so Cc draws vin ripple from d1; the same pull on d2 makes it common mode, which the g node cancels (larger than Cc: cancels some pass ripple too, which sets the 10 MHz rejection)} 1640 1440 0 0 0.2 0.2 {}
C {vsource.sym} 2300 1400 0 0 {name=Vfb value=0}
C {lab_pin.sym} 2300 1370 0 0 {name=l119 lab=fb}
C {lab_pin.sym} 2300 1430 0 0 {name=l120 lab=vout}
T {Vfb: 0 V feedback tap (vout to M2's gate): the loop-gain bench injects its test voltage and current here (Tian's method)} 2340 1440 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vrefs: filtered divider of vdda, fast bypass, ready, vmid buffer on vddd, vbv replica} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vddd}
C {ipin.sym} -400 80 0 0 {name=p3 lab=fast}
C {opin.sym} -400 120 0 0 {name=p4 lab=vref}
C {opin.sym} -400 160 0 0 {name=p5 lab=vmid}
C {opin.sym} -400 200 0 0 {name=p6 lab=vbv}
C {opin.sym} -400 240 0 0 {name=p7 lab=ready}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=Ra w=0.5e-6 l=13.421e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=nr}
T {Ra: divider top: 1/6 of 240k, 5 uA keeps it quiet and small (40 kohm) } 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=Rb1 w=0.5e-6 l=0.568e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l3 lab=nr}
C {lab_pin.sym} 900 30 0 0 {name=l4 lab=n99}
T {Rb1: 1 percent of the vref tap: the ready threshold (2 kohm) } 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=Rb1b w=0.5e-6 l=0.568e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l5 lab=n99}
C {lab_pin.sym} 1600 30 0 0 {name=l6 lab=n98}
T {Rb1b: a further 1 percent: the threshold once ready (hysteresis) (2 kohm) } 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 0 0 0 {name=Rb2 w=0.5e-6 l=25.598e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l7 lab=n98}
C {lab_pin.sym} 2300 30 0 0 {name=l8 lab=nm}
T {Rb2: divider, down to the vdda/2 tap (76 kohm) } 2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=Rc w=0.5e-6 l=40.480e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l9 lab=nm}
C {lab_pin.sym} 200 230 0 0 {name=l10 lab=vss}
T {Rc: divider bottom: 1/2 of 240k (120 kohm) } 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 200 0 0 {name=Rf1 w=0.5e-6 l=744.015e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l11 lab=nr}
C {lab_pin.sym} 900 230 0 0 {name=l12 lab=vref}
T {Rf1: filter: with Cf1 the pole is ~7 kHz (<= 10 kHz at every corner) (2200 kohm) } 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=Cf1 w=82e-6 l=82e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 1600 230 0 0 {name=l14 lab=vss}
T {Cf1: filter cap 10 pF MIM: a MOS gate leaks ~0.1 uA into the filter resistor} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 200 0 0 {name=Rf2 w=0.5e-6 l=744.015e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 170 0 0 {name=l15 lab=nm}
C {lab_pin.sym} 2300 230 0 0 {name=l16 lab=vmf}
T {Rf2: filter of the vmid tap, as Rf1 (2200 kohm) } 2340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Cf2 w=82e-6 l=82e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l17 lab=vmf}
C {lab_pin.sym} 200 430 0 0 {name=l18 lab=vss}
T {Cf2: filter cap 10 pF MIM, as Cf1} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=Ra2 w=0.5e-6 l=7.512e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 900 430 0 0 {name=l20 lab=nrf}
T {Ra2: fast divider top, 1/10 of the main: tau ~0.1 us into 20 pF (4 kohm) } 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=Rb3 w=0.5e-6 l=15.297e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l21 lab=nrf}
C {lab_pin.sym} 1600 430 0 0 {name=l22 lab=nmf}
T {Rb3: fast divider middle (8 kohm) } 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 400 0 0 {name=Rc2 w=0.5e-6 l=23.081e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 370 0 0 {name=l23 lab=nmf}
C {lab_pin.sym} 2300 430 0 0 {name=l24 lab=nfs}
T {Rc2: fast divider bottom (12 kohm) } 2340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mfs w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l25 lab=nfs}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=fast}
C {lab_pin.sym} 220 630 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l28 lab=vss}
T {Mfs: fast divider footer: ~30 ohm, 0.1 percent of 24k} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Msw1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l29 lab=vref}
C {lab_pin.sym} 880 600 0 0 {name=l30 lab=fastb}
C {lab_pin.sym} 920 570 0 0 {name=l31 lab=nrf}
C {lab_pin.sym} 920 600 0 0 {name=l32 lab=vdda}
T {Msw1: bypass of Rf1 at 1.0 V (PMOS); L=0.5u keeps hot leakage into 1 Mohm low} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=Msw2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l33 lab=vmf}
C {lab_pin.sym} 1580 600 0 0 {name=l34 lab=fast}
C {lab_pin.sym} 1620 630 0 0 {name=l35 lab=nmf}
C {lab_pin.sym} 1620 600 0 0 {name=l36 lab=vss}
T {Msw2: bypass of Rf2 at 0.6 V (NMOS)} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=Mi1n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l37 lab=fastb}
C {lab_pin.sym} 2280 600 0 0 {name=l38 lab=fast}
C {lab_pin.sym} 2320 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2320 600 0 0 {name=l40 lab=vss}
T {Mi1n: fast inverter, minimum} 2340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=Mi1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l41 lab=fastb}
C {lab_pin.sym} 180 800 0 0 {name=l42 lab=fast}
C {lab_pin.sym} 220 770 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 220 800 0 0 {name=l44 lab=vdda}
T {Mi1p: fast inverter, minimum} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 800 0 0 {name=Rbias w=0.5e-6 l=118.275e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 770 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 900 830 0 0 {name=l46 lab=nb}
T {Rbias: self bias of the comparator: ~2 uA (350 kohm) } 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=Mb w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 1580 800 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 1620 830 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l50 lab=vss}
T {Mb: bias diode} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=Mrt w=2u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l51 lab=rt}
C {lab_pin.sym} 2280 800 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 2320 830 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2320 800 0 0 {name=l54 lab=vss}
T {Mrt: comparator tail ~4 uA} 2340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=Mr1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l55 lab=r1}
C {lab_pin.sym} 180 1000 0 0 {name=l56 lab=vref}
C {lab_pin.sym} 220 1030 0 0 {name=l57 lab=rt}
C {lab_pin.sym} 220 1000 0 0 {name=l58 lab=vss}
T {Mr1: comparator input on vref} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=Mr2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l59 lab=rc}
C {lab_pin.sym} 880 1000 0 0 {name=l60 lab=nth}
C {lab_pin.sym} 920 1030 0 0 {name=l61 lab=rt}
C {lab_pin.sym} 920 1000 0 0 {name=l62 lab=vss}
T {Mr2: comparator input on the threshold tap} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=Mr3 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l63 lab=r1}
C {lab_pin.sym} 1580 1000 0 0 {name=l64 lab=r1}
C {lab_pin.sym} 1620 970 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1620 1000 0 0 {name=l66 lab=vdda}
T {Mr3: comparator mirror diode} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=Mr4 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1030 0 0 {name=l67 lab=rc}
C {lab_pin.sym} 2280 1000 0 0 {name=l68 lab=r1}
C {lab_pin.sym} 2320 970 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 2320 1000 0 0 {name=l70 lab=vdda}
T {Mr4: comparator mirror output: rc high when vref > tap} 2340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mi2n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l71 lab=rcb}
C {lab_pin.sym} 180 1200 0 0 {name=l72 lab=rc}
C {lab_pin.sym} 220 1230 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l74 lab=vss}
T {Mi2n: inverter, minimum} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mi2p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l75 lab=rcb}
C {lab_pin.sym} 880 1200 0 0 {name=l76 lab=rc}
C {lab_pin.sym} 920 1170 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 920 1200 0 0 {name=l78 lab=vdda}
T {Mi2p: inverter, minimum} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Mth1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l79 lab=nth}
C {lab_pin.sym} 1580 1200 0 0 {name=l80 lab=ready}
C {lab_pin.sym} 1620 1170 0 0 {name=l81 lab=n99}
C {lab_pin.sym} 1620 1200 0 0 {name=l82 lab=vdda}
T {Mth1: threshold 0.99 while not ready (PMOS: the taps sit at ~1 V)} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1200 0 0 {name=Mth2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1230 0 0 {name=l83 lab=nth}
C {lab_pin.sym} 2280 1200 0 0 {name=l84 lab=rcb}
C {lab_pin.sym} 2320 1170 0 0 {name=l85 lab=n98}
C {lab_pin.sym} 2320 1200 0 0 {name=l86 lab=vdda}
T {Mth2: threshold 0.98 once ready: 1 percent hysteresis against vdda ripple} 2340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=Mi3n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l87 lab=ready}
C {lab_pin.sym} 180 1400 0 0 {name=l88 lab=rcb}
C {lab_pin.sym} 220 1430 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l90 lab=vss}
T {Mi3n: ready driver, minimum} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=Mi3p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l91 lab=ready}
C {lab_pin.sym} 880 1400 0 0 {name=l92 lab=rcb}
C {lab_pin.sym} 920 1370 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} 920 1400 0 0 {name=l94 lab=vdda}
T {Mi3p: ready driver, minimum} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 1400 0 0 {name=Rbm w=0.5e-6 l=50.627e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1370 0 0 {name=l95 lab=vddd}
C {lab_pin.sym} 1600 1430 0 0 {name=l96 lab=nbm}
T {Rbm: self bias of the vmid buffer ~4 uA (150 kohm) } 1640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=Mbm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 0 {name=l97 lab=nbm}
C {lab_pin.sym} 2280 1400 0 0 {name=l98 lab=nbm}
C {lab_pin.sym} 2320 1430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2320 1400 0 0 {name=l100 lab=vss}
T {Mbm: bias diode} 2340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=Mmt w=4u l=1u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l101 lab=mt}
C {lab_pin.sym} 180 1600 0 0 {name=l102 lab=nbm}
C {lab_pin.sym} 220 1630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l104 lab=vss}
T {Mmt: tail x40 ~160 uA: output resistance ~0.5 kohm and +-80 uA of drive for the mean of the Rp current} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=Mm1 w=40u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l105 lab=m1}
C {lab_pin.sym} 880 1600 0 0 {name=l106 lab=vmf}
C {lab_pin.sym} 920 1630 0 0 {name=l107 lab=mt}
C {lab_pin.sym} 920 1600 0 0 {name=l108 lab=vss}
T {Mm1: input on vmf: wide for gm and a high tail node at 0.6 V in} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=Mm2 w=40u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l109 lab=vmid}
C {lab_pin.sym} 1580 1600 0 0 {name=l110 lab=vmid}
C {lab_pin.sym} 1620 1630 0 0 {name=l111 lab=mt}
C {lab_pin.sym} 1620 1600 0 0 {name=l112 lab=vss}
T {Mm2: feedback input, matched to Mm1} 1640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1600 0 0 {name=Mm3 w=80u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1630 0 0 {name=l113 lab=m1}
C {lab_pin.sym} 2280 1600 0 0 {name=l114 lab=m1}
C {lab_pin.sym} 2320 1570 0 0 {name=l115 lab=vddd}
C {lab_pin.sym} 2320 1600 0 0 {name=l116 lab=vddd}
T {Mm3: mirror diode: wide so its drain sits near vmid (no systematic offset), long for gain} 2340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=Mm4 w=80u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l117 lab=vmid}
C {lab_pin.sym} 180 1800 0 0 {name=l118 lab=m1}
C {lab_pin.sym} 220 1770 0 0 {name=l119 lab=vddd}
C {lab_pin.sym} 220 1800 0 0 {name=l120 lab=vddd}
T {Mm4: mirror output drives vmid, matched to Mm3} 240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=Cm w=20u l=10u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 880 1800 0 0 {name=l122 lab=vmid}
C {lab_pin.sym} 920 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l124 lab=vss}
T {Cm: vmid decap ~20 pF: a 75 fC pump kick moves vmid < 4 mV; dominant pole of the buffer} 940 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 1800 0 0 {name=Rv1 w=0.5e-6 l=101.363e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 1600 1830 0 0 {name=l126 lab=nvf}
T {Rv1: vbv supply filter with Cv: ~50 kHz (300 kohm) } 1640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1800 0 0 {name=Cv w=20u l=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2280 1800 0 0 {name=l128 lab=nvf}
C {lab_pin.sym} 2320 1830 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2320 1800 0 0 {name=l130 lab=vss}
T {Cv: vbv supply filter cap ~10 pF} 2340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=Msw3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 0 {name=l131 lab=nvf}
C {lab_pin.sym} 180 2000 0 0 {name=l132 lab=fastb}
C {lab_pin.sym} 220 1970 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 220 2000 0 0 {name=l134 lab=vdda}
T {Msw3: fast bypass of Rv1 at start-up} 240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 2000 0 0 {name=Rv2 w=0.5e-6 l=507.248e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1970 0 0 {name=l135 lab=nvf}
C {lab_pin.sym} 900 2030 0 0 {name=l136 lab=vbv}
T {Rv2: sets the replica current ~0.1 uA; divides the ripple with 1/gm (1500 kohm) } 940 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 2000 0 0 {name=Mrep w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l137 lab=vbv}
C {lab_pin.sym} 1580 2000 0 0 {name=l138 lab=vbv}
C {lab_pin.sym} 1620 2030 0 0 {name=l139 lab=vmid}
C {lab_pin.sym} 1620 2000 0 0 {name=l140 lab=vss}
T {Mrep: varactor replica: same device and L=0.3u, W/L=1 at ~0.1 uA: the constant-current threshold} 1640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 2000 0 0 {name=Cvb w=26e-6 l=26e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2300 1970 0 0 {name=l141 lab=vbv}
C {lab_pin.sym} 2300 2030 0 0 {name=l142 lab=vss}
T {Cvb: vbv decap 1 pF MIM (no gate leakage on this 0.1 uA node): pole ~0.5 MHz} 2340 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2200 0 0 {name=Msw4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2230 0 0 {name=l143 lab=nbp}
C {lab_pin.sym} 180 2200 0 0 {name=l144 lab=fastb}
C {lab_pin.sym} 220 2170 0 0 {name=l145 lab=nvf}
C {lab_pin.sym} 220 2200 0 0 {name=l146 lab=vdda}
T {Msw4: fast: joins Rv3 across Rv2} 240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 2200 0 0 {name=Rv3 w=0.5e-6 l=67.539e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2170 0 0 {name=l147 lab=nbp}
C {lab_pin.sym} 900 2230 0 0 {name=l148 lab=vbv}
T {Rv3: start-up path: ~1.5 uA charges Cvb in ~0.3 us (200 kohm) } 940 2240 0 0 0.2 0.2 {}

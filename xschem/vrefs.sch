v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vrefs: filtered divider of vdda, fast bypass, ready, buffered vref (vdda), vmid buffer on vddd, vbv replica} -400 -200 0 0 0.3 0.3 {}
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
T {Ra: divider top: 1/6 of 240k, 5 uA keeps it quiet and small (40 kohm)} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=Rb1 w=0.5e-6 l=1.246e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l3 lab=nr}
C {lab_pin.sym} 900 30 0 0 {name=l4 lab=n99}
T {Rb1: 2 percent of the vref tap: the ready threshold; at 1 percent the buffer's offset and mismatch left vrb under it in some draws at fast and slow_cold (4 kohm)} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=Rb1b w=0.5e-6 l=0.568e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l5 lab=n99}
C {lab_pin.sym} 1600 30 0 0 {name=l6 lab=n98}
T {Rb1b: a further 1 percent: the threshold once ready (hysteresis) (2 kohm)} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 0 0 0 {name=Rb2 w=0.5e-6 l=24.920e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l7 lab=n98}
C {lab_pin.sym} 2300 30 0 0 {name=l8 lab=nm}
T {Rb2: divider, down to the vdda/2 tap (74 kohm: Rb1's 2 kohm more come out of it)} 2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=Rc w=0.5e-6 l=40.480e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l9 lab=nm}
C {lab_pin.sym} 200 230 0 0 {name=l10 lab=vss}
T {Rc: divider bottom: 1/2 of 240k (120 kohm)} 240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 200 0 0 {name=Rf1 w=0.5e-6 l=744.015e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l11 lab=nr}
C {lab_pin.sym} 900 230 0 0 {name=l12 lab=vrf}
T {Rf1: filter: with Cf1 the pole is ~7 kHz (<= 10 kHz at every corner) (2200 kohm)} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=Cf1 w=82e-6 l=82e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l13 lab=vrf}
C {lab_pin.sym} 1600 230 0 0 {name=l14 lab=vss}
T {Cf1: filter cap 10 pF MIM: no gate on vrf but the buffer input (leaks pA, not the loads)} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 200 0 0 {name=Rf2 w=0.5e-6 l=744.015e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 170 0 0 {name=l15 lab=nm}
C {lab_pin.sym} 2300 230 0 0 {name=l16 lab=vmf}
T {Rf2: filter of the vmid tap, as Rf1 (2200 kohm)} 2340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=Cf2 w=82e-6 l=82e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l17 lab=vmf}
C {lab_pin.sym} 200 430 0 0 {name=l18 lab=vss}
T {Cf2: filter cap 10 pF MIM, as Cf1} 240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=Ra2 w=0.5e-6 l=7.512e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 900 430 0 0 {name=l20 lab=nrf}
T {Ra2: fast divider top, 1/10 of the main: tau ~0.1 us into 20 pF (4 kohm)} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=Rb3 w=0.5e-6 l=15.297e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l21 lab=nrf}
C {lab_pin.sym} 1600 430 0 0 {name=l22 lab=nmf}
T {Rb3: fast divider middle (8 kohm)} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 400 0 0 {name=Rc2 w=0.5e-6 l=22.808e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 370 0 0 {name=l23 lab=nmf}
C {lab_pin.sym} 2300 430 0 0 {name=l24 lab=nfs}
T {Rc2: fast divider bottom (11.86 kohm: 140 ohm short of half, so vmid while fast, with Mfs's drop and Mrep2's current on its buffer, equals vmid after it: vbv, which cannot follow a step once fast ends, then sits at its final bias)} 2340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mfs w=20u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l25 lab=nfs}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=fast}
C {lab_pin.sym} 220 630 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l28 lab=vss}
T {Mfs: footer of both fast dividers: ~30 ohm, 4.5 mV at the 150 uA they draw while fast} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Msw1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l29 lab=vrf}
C {lab_pin.sym} 880 600 0 0 {name=l30 lab=fastb}
C {lab_pin.sym} 920 570 0 0 {name=l31 lab=nrf}
C {lab_pin.sym} 920 600 0 0 {name=l32 lab=vdda}
T {Msw1: bypass of Rf1 at 1.0 V (PMOS); L=0.5u keeps hot leakage into 2.2 Mohm low} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=Ra3 w=0.5e-6 l=3.620e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 1600 630 0 0 {name=l34 lab=nrv}
T {Ra3: vref fast divider top: 5/6 tap of 12k, ~1.7 kohm source: tau ~40 ns into Cv (2 kohm)} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 600 0 0 {name=Rb5 w=0.5e-6 l=19.189e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 570 0 0 {name=l35 lab=nrv}
C {lab_pin.sym} 2300 630 0 0 {name=l36 lab=nfs}
T {Rb5: vref fast divider bottom (a separate divider, so Cv does not load nrf and the vmf bypass) (10 kohm)} 2340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=Msw5 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 180 800 0 0 {name=l38 lab=fastb}
C {lab_pin.sym} 220 770 0 0 {name=l39 lab=nrv}
C {lab_pin.sym} 220 800 0 0 {name=l40 lab=vdda}
T {Msw5: fast: drives vref and its RC from its own divider while the buffer input settles} 240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=Msw2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l41 lab=vmf}
C {lab_pin.sym} 880 800 0 0 {name=l42 lab=fast}
C {lab_pin.sym} 920 830 0 0 {name=l43 lab=nmf}
C {lab_pin.sym} 920 800 0 0 {name=l44 lab=vss}
T {Msw2: bypass of Rf2 at 0.6 V (NMOS)} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=Mi1n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l45 lab=fastb}
C {lab_pin.sym} 1580 800 0 0 {name=l46 lab=fast}
C {lab_pin.sym} 1620 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l48 lab=vss}
T {Mi1n: fast inverter, minimum} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 800 0 0 {name=Mi1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 830 0 0 {name=l49 lab=fastb}
C {lab_pin.sym} 2280 800 0 0 {name=l50 lab=fast}
C {lab_pin.sym} 2320 770 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 2320 800 0 0 {name=l52 lab=vdda}
T {Mi1p: fast inverter, minimum} 2340 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 1000 0 0 {name=Rbias w=0.5e-6 l=118.275e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 200 1030 0 0 {name=l54 lab=nb}
T {Rbias: self bias of the comparator and the vref buffer: ~2 uA (350 kohm)} 240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=Mb w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 880 1000 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 920 1030 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l58 lab=vss}
T {Mb: bias diode} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Mrt w=2u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l59 lab=rt}
C {lab_pin.sym} 1580 1000 0 0 {name=l60 lab=nb}
C {lab_pin.sym} 1620 1030 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1620 1000 0 0 {name=l62 lab=vss}
T {Mrt: comparator tail ~4 uA} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=Mr1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 0 {name=l63 lab=r1}
C {lab_pin.sym} 2280 1000 0 0 {name=l64 lab=vrb}
C {lab_pin.sym} 2320 1030 0 0 {name=l65 lab=rt}
C {lab_pin.sym} 2320 1000 0 0 {name=l66 lab=vss}
T {Mr1: comparator input on the buffer output vrb: vref less the constant gate-leak drop of Cv in Ro} 2340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mr2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l67 lab=rc}
C {lab_pin.sym} 180 1200 0 0 {name=l68 lab=nth}
C {lab_pin.sym} 220 1230 0 0 {name=l69 lab=rt}
C {lab_pin.sym} 220 1200 0 0 {name=l70 lab=vss}
T {Mr2: comparator input on the threshold tap} 240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mr3 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l71 lab=r1}
C {lab_pin.sym} 880 1200 0 0 {name=l72 lab=r1}
C {lab_pin.sym} 920 1170 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 920 1200 0 0 {name=l74 lab=vdda}
T {Mr3: comparator mirror diode} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Mr4 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l75 lab=rc}
C {lab_pin.sym} 1580 1200 0 0 {name=l76 lab=r1}
C {lab_pin.sym} 1620 1170 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1620 1200 0 0 {name=l78 lab=vdda}
T {Mr4: comparator mirror output: rc high when vref > tap} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=Mc2s w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l79 lab=rcb}
C {lab_pin.sym} 2280 1200 0 0 {name=l80 lab=nb}
C {lab_pin.sym} 2320 1230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2320 1200 0 0 {name=l82 lab=vss}
T {Mc2s: second stage's load, as Mb: the diode's current is half the tail, so Mc2 trips where rc equals r1} 2340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=Mc2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l83 lab=rcb}
C {lab_pin.sym} 180 1400 0 0 {name=l84 lab=rc}
C {lab_pin.sym} 220 1370 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 220 1400 0 0 {name=l86 lab=vdda}
T {Mc2: second stage, as Mr3: the pair's balance, not rc's low level (its source, vrb less V_GS), sets the threshold; an inverter here tripped 4 to 10 percent below it} 240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=Mth1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l87 lab=nth}
C {lab_pin.sym} 880 1400 0 0 {name=l88 lab=ready}
C {lab_pin.sym} 920 1370 0 0 {name=l89 lab=n99}
C {lab_pin.sym} 920 1400 0 0 {name=l90 lab=vdda}
T {Mth1: threshold 0.98 while not ready (PMOS: the taps sit at ~1 V)} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=Mth2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1430 0 0 {name=l91 lab=nth}
C {lab_pin.sym} 1580 1400 0 0 {name=l92 lab=rcb}
C {lab_pin.sym} 1620 1370 0 0 {name=l93 lab=n98}
C {lab_pin.sym} 1620 1400 0 0 {name=l94 lab=vdda}
T {Mth2: threshold 0.97 once ready: 1 percent hysteresis against vdda ripple} 1640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=Mi3n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 0 {name=l95 lab=ready}
C {lab_pin.sym} 2280 1400 0 0 {name=l96 lab=rcb}
C {lab_pin.sym} 2320 1430 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 2320 1400 0 0 {name=l98 lab=vss}
T {Mi3n: ready driver, minimum} 2340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=Mi3p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l99 lab=ready}
C {lab_pin.sym} 180 1600 0 0 {name=l100 lab=rcb}
C {lab_pin.sym} 220 1570 0 0 {name=l101 lab=vdda}
C {lab_pin.sym} 220 1600 0 0 {name=l102 lab=vdda}
T {Mi3p: ready driver, minimum} 240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=Mvt w=2u l=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l103 lab=vt}
C {lab_pin.sym} 880 1600 0 0 {name=l104 lab=nb}
C {lab_pin.sym} 920 1630 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l106 lab=vss}
T {Mvt: buffer tail: 10 x the ~2.5 uA diode, ~25 uA (gm for the load regulation)} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=Mv1 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l107 lab=v1}
C {lab_pin.sym} 1580 1600 0 0 {name=l108 lab=vrf}
C {lab_pin.sym} 1620 1630 0 0 {name=l109 lab=vt}
C {lab_pin.sym} 1620 1600 0 0 {name=l110 lab=vss}
T {Mv1: buffer input on vrf: W/L=2 keeps V_GS above the mirror |V_GS| (headroom of the diode side); 8 um2 of gate leaks ~1 nA less than the loads did} 1640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=Mv2 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 0 {name=l111 lab=vrb}
C {lab_pin.sym} 2280 1600 0 0 {name=l112 lab=vrb}
C {lab_pin.sym} 2320 1630 0 0 {name=l113 lab=vt}
C {lab_pin.sym} 2320 1600 0 0 {name=l114 lab=vss}
T {Mv2: buffer feedback input, matched to Mv1} 2340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=Mv3 w=80u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l115 lab=v1}
C {lab_pin.sym} 180 1800 0 0 {name=l116 lab=v1}
C {lab_pin.sym} 220 1770 0 0 {name=l117 lab=vdda}
C {lab_pin.sym} 220 1800 0 0 {name=l118 lab=vdda}
T {Mv3: mirror diode: W/L=40 for low |V_GS| and V_dsat (vrb sits 0.19 V below vdda at slow), L=2u for gain} 240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=Mv4 w=92u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 0 {name=l119 lab=vrb}
C {lab_pin.sym} 880 1800 0 0 {name=l120 lab=v1}
C {lab_pin.sym} 920 1770 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 920 1800 0 0 {name=l122 lab=vdda}
T {Mv4: mirror output, 15 pct wider than Mv3: cancels the systematic offset of its low V_SD (~5 mV left at corners)} 940 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=Cb w=20u l=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l124 lab=vrb}
C {lab_pin.sym} 1620 1830 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l126 lab=vss}
T {Cb: buffer output cap ~5.6 pF (MOS, driven node): the dominant pole, unity gain 1.4 to 4 MHz} 1640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 1800 0 0 {name=Ro w=0.5e-6 l=19.189e-6 body=vss model=rppd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1770 0 0 {name=l127 lab=vrb}
C {lab_pin.sym} 2300 1830 0 0 {name=l128 lab=vref}
T {Ro: output R: with Cv a ~0.5 MHz pole on the buffer ripple; 300 nA drops 3 mV (0.3 pct) (10 kohm)} 2340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=Cv w=20u l=10u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 180 2000 0 0 {name=l130 lab=vref}
C {lab_pin.sym} 220 2030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l132 lab=vss}
T {Cv: vref decap ~33 pF (MOS, driven node: its gate leaks 0.14 to 0.8 uA, 1.4 to 8 mV in Ro, not in the filter)} 240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2000 0 0 {name=Cw1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l133 lab=vref}
C {lab_pin.sym} 900 2030 0 0 {name=l134 lab=vss}
T {Cw1: wire load of vref: ~300 um to ldo_v, ldo_d, bias_cgm, outbuf} 940 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 2000 0 0 {name=Rbm w=0.5e-6 l=50.627e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l135 lab=vddd}
C {lab_pin.sym} 1600 2030 0 0 {name=l136 lab=nbm}
T {Rbm: self bias of the vmid buffer ~4 uA (150 kohm)} 1640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2000 0 0 {name=Mbm w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1970 0 0 {name=l137 lab=nbm}
C {lab_pin.sym} 2280 2000 0 0 {name=l138 lab=nbm}
C {lab_pin.sym} 2320 2030 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2320 2000 0 0 {name=l140 lab=vss}
T {Mbm: bias diode} 2340 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=Mmt w=4u l=1u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 0 {name=l141 lab=mt}
C {lab_pin.sym} 180 2200 0 0 {name=l142 lab=nbm}
C {lab_pin.sym} 220 2230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 220 2200 0 0 {name=l144 lab=vss}
T {Mmt: tail x40 ~160 uA: output resistance ~0.5 kohm and +-80 uA of drive for the mean of the Rp current} 240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=Mm1 w=40u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=l145 lab=m1}
C {lab_pin.sym} 880 2200 0 0 {name=l146 lab=vmf}
C {lab_pin.sym} 920 2230 0 0 {name=l147 lab=mt}
C {lab_pin.sym} 920 2200 0 0 {name=l148 lab=vss}
T {Mm1: input on vmf: W/L for gm at 80 uA, small gate area for little leakage into Rf2} 940 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2200 0 0 {name=Mm2 w=40u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 0 {name=l149 lab=vmid}
C {lab_pin.sym} 1580 2200 0 0 {name=l150 lab=vmid}
C {lab_pin.sym} 1620 2230 0 0 {name=l151 lab=mt}
C {lab_pin.sym} 1620 2200 0 0 {name=l152 lab=vss}
T {Mm2: feedback input, matched to Mm1} 1640 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2200 0 0 {name=Mm3 w=80u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2230 0 0 {name=l153 lab=m1}
C {lab_pin.sym} 2280 2200 0 0 {name=l154 lab=m1}
C {lab_pin.sym} 2320 2170 0 0 {name=l155 lab=vddd}
C {lab_pin.sym} 2320 2200 0 0 {name=l156 lab=vddd}
T {Mm3: mirror diode: wide so its drain sits near vmid (no systematic offset), long for gain} 2340 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=Mm4 w=88u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 0 {name=l157 lab=vmid}
C {lab_pin.sym} 180 2400 0 0 {name=l158 lab=m1}
C {lab_pin.sym} 220 2370 0 0 {name=l159 lab=vddd}
C {lab_pin.sym} 220 2400 0 0 {name=l160 lab=vddd}
T {Mm4: mirror output, 10 pct wider than Mm3: cancels the 5 mV systematic offset of its V_SD (m1 sits ~0.1 V below vmid)} 240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=Cm w=20u l=10u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 880 2400 0 0 {name=l162 lab=vmid}
C {lab_pin.sym} 920 2430 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l164 lab=vss}
T {Cm: vmid decap ~28 pF, the buffer's dominant pole: against vddd's ripple above its unity gain (through Mm4) it keeps vmid 45 dB below vdda at 50 MHz, slow (20 pF: 0.0073 V/V); 40 pF delays vmid at cold start, so vbv, which follows it through Rv3's 2.5 uA, misses its final bias by 10 mV when fast ends} 940 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2400 0 0 {name=Cw2 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l165 lab=vmid}
C {lab_pin.sym} 1600 2430 0 0 {name=l166 lab=vss}
T {Cw2: wire load of vmid: ~300 um to cp_p, cp_i and the VCO} 1640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 2400 0 0 {name=Rv1 w=0.5e-6 l=33.716e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 2370 0 0 {name=l167 lab=vdda}
C {lab_pin.sym} 2300 2430 0 0 {name=l168 lab=nvf}
T {Rv1: vbv supply filter with Cvf: ~60 kHz; small, so that nvf bypassed at start-up sits within 30 mV of its final level (100 kohm)} 2340 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2600 0 0 {name=Cvf w=20u l=10u ng=1 m=36 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 180 2600 0 0 {name=l170 lab=nvf}
C {lab_pin.sym} 220 2630 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 220 2600 0 0 {name=l172 lab=vss}
T {Cvf: vbv supply filter cap ~30 pF, thick-oxide MOS (4.2 fF/um2): the thin-oxide one leaked 0.2 to 0.4 uA at 1.1 V, twice the replica's current, and moved nvf 0.1 to 0.15 V with the corner} 240 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=Msw3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2630 0 0 {name=l173 lab=nvf}
C {lab_pin.sym} 880 2600 0 0 {name=l174 lab=fastb}
C {lab_pin.sym} 920 2570 0 0 {name=l175 lab=vdda}
C {lab_pin.sym} 920 2600 0 0 {name=l176 lab=vdda}
T {Msw3: fast bypass of Rv1 at start-up} 940 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 2600 0 0 {name=Rv2 w=0.5e-6 l=197e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2570 0 0 {name=l177 lab=nvf}
C {lab_pin.sym} 1600 2630 0 0 {name=l178 lab=vbv}
T {Rv2: sets the replica current ~0.3 uA; divides the ripple with 1/gm (580 kohm: vbv - vmid = 0.392 V at tt)} 1640 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2300 2600 0 0 {name=Mrep w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2320 2570 0 0 {name=l179 lab=vbv}
C {lab_pin.sym} 2280 2600 0 0 {name=l180 lab=vbv}
C {lab_pin.sym} 2320 2630 0 0 {name=l181 lab=vmid}
C {lab_pin.sym} 2320 2600 0 0 {name=l182 lab=vss}
T {Mrep: varactor replica: same device and L=0.3u, W/L=1 at ~0.3 uA: 1 uA per um of width, the varactors' design point (2u/0.3u at 2 uA); 0.1 uA sat 40 mV low} 2340 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2800 0 0 {name=Cvb w=26e-6 l=26e-6 m=3 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 2770 0 0 {name=l183 lab=vbv}
C {lab_pin.sym} 200 2830 0 0 {name=l184 lab=vss}
T {Cvb: vbv decap 3 pF MIM (no gate leakage on this 0.3 uA node): with Cvf it keeps vbv's path from vdda below 0.0055 V/V at 1 MHz (2 pF: 0.0064 at fast)} 240 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=Msw4 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2830 0 0 {name=l185 lab=nbp}
C {lab_pin.sym} 880 2800 0 0 {name=l186 lab=fastb}
C {lab_pin.sym} 920 2770 0 0 {name=l187 lab=vdda}
C {lab_pin.sym} 920 2800 0 0 {name=l188 lab=vdda}
T {Msw4: fast: Rv3 from vdda to vbv; 4u wide, ~1 kohm, 4 pct of Rv3, so the replicas' current density holds} 940 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 2800 0 0 {name=Rv3 w=0.5e-6 l=16.858e-6 body=vss model=rhigh spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2770 0 0 {name=l189 lab=nbp}
C {lab_pin.sym} 1600 2830 0 0 {name=l190 lab=vbv}
T {Rv3: start-up path while fast (50 kohm, ~4 uA): charges vbv and the gates behind the bypass switches; the tank's step to vddv lifts the varactor gates above their final value, and the replicas pull them down; rhigh like Rv1 and Rv2, 16 replicas sharing it as Mrep alone shares Rv2 (matched by simulation); more current lifts vmid through its buffer's ~0.8 kohm, and vmid drops back when fast ends} 1640 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2300 2800 0 0 {name=Mrep2 w=0.3u l=0.3u ng=1 m=16 model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2320 2770 0 0 {name=l191 lab=vbv}
C {lab_pin.sym} 2280 2800 0 0 {name=l192 lab=vbv}
C {lab_pin.sym} 2320 2830 0 0 {name=l193 lab=nr2}
C {lab_pin.sym} 2320 2800 0 0 {name=l194 lab=vss}
T {Mrep2: 16 more replicas, on only while fast: Rv3's current flows near Mrep's own density (1/gm ~ 9 kohm); one more than that needs, as their current lifts vmid ~3 mV through its buffer: the gates' bias over vmid is then its final value when fast ends and the tank's step on the gates drains fast (one replica with 1.5 uA sat 90 mV high and took microseconds to come down)} 2340 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3000 0 0 {name=Msw6 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l195 lab=nr2}
C {lab_pin.sym} 180 3000 0 0 {name=l196 lab=fast}
C {lab_pin.sym} 220 3030 0 0 {name=l197 lab=vmid}
C {lab_pin.sym} 220 3000 0 0 {name=l198 lab=vss}
T {Msw6: fast: Mrep2's source to vmid, 10u: ~0.4 kohm, 2 mV at 4 uA, small beside Mrep2's 1/gm; open, Mrep2 carries nothing} 240 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 3000 0 0 {name=Cth w=18e-6 l=18e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l199 lab=nth}
C {lab_pin.sym} 900 3030 0 0 {name=l200 lab=vdda}
T {Cth: 0.5 pF MIM: holds nth while both threshold switches are half off (ready's edge through Mth1's gate lifted it, and the comparator rang at 4 ns at ss, -40 C; 0.1 pF is the least that held); to vdda, so that nth rises with it at power-up and ready starts low} 940 3040 0 0 0.2 0.2 {}

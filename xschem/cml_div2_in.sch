v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in}
C {opin.sym} -400 80 0 0 {name=p3 lab=op}
C {opin.sym} -400 120 0 0 {name=p4 lab=on}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vddd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {MB: bias diode for the 50 uA of ib: each 20u clock device mirrors it x10 at DC; the VCO's swing, not this bias, sets the latch current (class AB), so the clocks overlap less} 30 40 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RBP w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=ckp}
T {RBP: ~20 kOhm: re-biases ckp at the diode's V_GS; with ~330 fF the high-pass sits near 25 MHz} 230 40 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RBN w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=ckn}
T {RBN: same for ckn} 430 40 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vss}
T {CB: ~100 fF: holds the bias node quiet against the clock's common-mode feedthrough} 630 40 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CCP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=ip}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=ckp}
T {CCP: 14x14 um (~294 fF), ~5x the two 20u clock gates: ~80 % of the VCO's swing reaches them (12x12 lost 6 GHz at 0.3 V peak, slow)} 830 40 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CCN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=in}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=ckn}
T {CCN: same for in} 1030 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MC1T l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=ckp}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=s1t}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=vss}
T {MC1T: master track clock switch/source (tail-less: it is the tail); 20u gives ~1.5 mA a latch with the VCO's swing: the current that charges 40 fF by 0.3 V in ~10 ps} 30 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MC1H l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l19 lab=ckn}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=s1h}
C {lab_pin.sym} 220 230 0 0 {name=l22 lab=vss}
T {MC1H: master hold clock switch/source, as MC1T} 230 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M1TA l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l23 lab=on}
C {lab_pin.sym} 420 200 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=mn}
C {lab_pin.sym} 420 230 0 0 {name=l26 lab=s1t}
T {M1TA: master input pair, 8u: steers the latch current with the other latch's ~0.35 V swing; smaller than #2's 10u to cut the load on the outputs} 430 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M1TB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l27 lab=op}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=mp}
C {lab_pin.sym} 620 230 0 0 {name=l30 lab=s1t}
T {M1TB: master input pair (divide-by-2 feedback: on -> mp)} 630 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M1HA l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l31 lab=mp}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=mn}
C {lab_pin.sym} 820 230 0 0 {name=l34 lab=s1h}
T {M1HA: master regeneration pair, 8u: gm x R > 1 at slow (6u never regenerated from a balanced start at slow)} 830 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M1HB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l35 lab=mn}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1020 170 0 0 {name=l37 lab=mp}
C {lab_pin.sym} 1020 230 0 0 {name=l38 lab=s1h}
T {M1HB: master regeneration pair} 1030 240 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1P w=1e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l39 lab=vddd}
C {lab_pin.sym} 0 430 0 0 {name=l40 lab=mp}
T {R1P: rppd 1u x 1.9u, ~0.56 kOhm load: the hold pair's gm R stays above 1 with bcs resistors at ss, 125 C (1.6u lost its swing above 9 GHz there); still 11 GHz at slow; ~0.1-0.2 V a side for #2} 30 440 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R1N w=1e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l41 lab=vddd}
C {lab_pin.sym} 200 430 0 0 {name=l42 lab=mn}
T {R1N: load, as R1P} 230 440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MC2T l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l43 lab=ckn}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 420 370 0 0 {name=l45 lab=s2t}
C {lab_pin.sym} 420 430 0 0 {name=l46 lab=vss}
T {MC2T: slave track clock switch/source, as MC1T} 430 440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MC2H l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l47 lab=ckp}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 620 370 0 0 {name=l49 lab=s2h}
C {lab_pin.sym} 620 430 0 0 {name=l50 lab=vss}
T {MC2H: slave hold clock switch/source, as MC1T} 630 440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M2TA l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l51 lab=mp}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 820 370 0 0 {name=l53 lab=on}
C {lab_pin.sym} 820 430 0 0 {name=l54 lab=s2t}
T {M2TA: slave input pair, as M1TA} 830 440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M2TB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l55 lab=mn}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1020 370 0 0 {name=l57 lab=op}
C {lab_pin.sym} 1020 430 0 0 {name=l58 lab=s2t}
T {M2TB: slave input pair} 1030 440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M2HA l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l59 lab=op}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=on}
C {lab_pin.sym} 20 630 0 0 {name=l62 lab=s2h}
T {M2HA: slave regeneration pair, as M1HA} 30 640 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M2HB l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l63 lab=on}
C {lab_pin.sym} 220 600 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 220 570 0 0 {name=l65 lab=op}
C {lab_pin.sym} 220 630 0 0 {name=l66 lab=s2h}
T {M2HB: slave regeneration pair} 230 640 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R2P w=1e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l67 lab=vddd}
C {lab_pin.sym} 400 630 0 0 {name=l68 lab=op}
T {R2P: load, as R1P} 430 640 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R2N w=1e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l69 lab=vddd}
C {lab_pin.sym} 600 630 0 0 {name=l70 lab=on}
T {R2N: load, as R1P} 630 640 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l71 lab=op}
C {lab_pin.sym} 800 630 0 0 {name=l72 lab=vss}
T {CW1: wire load: op runs ~30 um to the next stage} 830 640 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l73 lab=on}
C {lab_pin.sym} 1000 630 0 0 {name=l74 lab=vss}
T {CW2: wire load: on runs ~30 um to the next stage} 1030 640 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l75 lab=ckp}
C {lab_pin.sym} 0 830 0 0 {name=l76 lab=vss}
T {CW3: wire load: ~10 um from the coupling cap to both clock gates} 30 840 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l77 lab=ckn}
C {lab_pin.sym} 200 830 0 0 {name=l78 lab=vss}
T {CW4: wire load: ~10 um from the coupling cap to both clock gates} 230 840 0 0 0.12 0.12 {}
T {cml_div2_in: the first CML /2, the VCO's 8 GHz in (R3-1): its own sizing, to divide to 1.1x the VCO's highest reachable frequency at every corner. ip, in AC-coupled; op rises and falls after (ip - in) falls (the slave tracks while ckn is high).} -400 -160 0 0 0.2 0.2 {}

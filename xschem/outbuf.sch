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
C {opin.sym} -400 200 0 0 {name=p6 lab=vb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vddv}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ip}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: 10u/0.13u (4 fingers): steers the tail fully at 0.45 V peak input; about 20 fF on the VCO per side (12u: 24 fF)} 80 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=dp}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {M2: 10u/0.13u, equal to M1} 80 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M3 l=0.5u w=4u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {M3: 4u/0.5u x50: 2.2 mA from 50 uA (x50 less its lower Vds); L=0.5u for output resistance; tail node 0.18-0.22 V at tt, 0.16-0.18 V at slow} 80 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=ib}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {M4: 4u/0.5u: the diode that takes ib (50 uA), unit of M3; wide for a low Vdsat under the pair} 80 470 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R1 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l17 lab=vddv}
C {lab_pin.sym} 0 670 0 0 {name=l18 lab=dn}
T {R1: rppd 2u x 2.3u (about 330 ohm): the gate then swings 0.53-0.55 V p-p with the VCO's 0.4 V peak through 100 ohm (265 ohm gave ~0.48 V; 400 ohm only +0.02 V: the steering, not R, limits it); every mV of swing is on-overdrive at the top input once the off margin is set (R3-5); dn's low (~0.36 V) stays above the tail node; 2u wide for 2.2 mA} 80 630 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2 w=2u l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l19 lab=vddv}
C {lab_pin.sym} 0 830 0 0 {name=l20 lab=dp}
T {R2: equal to R1} 80 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C1 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l21 lab=op}
C {lab_pin.sym} 0 990 0 0 {name=l22 lab=dp}
T {C1: MIM 300 fF: 18x the switch gate (13 fF) and wire, passes 0.95 of the swing; bottom plate on the driven side} 80 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=C2 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l23 lab=on}
C {lab_pin.sym} 0 1150 0 0 {name=l24 lab=dn}
T {C2: equal to C1} 80 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=R3 w=0.5u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l25 lab=op}
C {lab_pin.sym} 0 1310 0 0 {name=l26 lab=vb}
T {R3: rppd 0.5u x 2.6u (about 1.5 kOhm): with C1 and the gate a 0.35 GHz high-pass; biases the gate at vb} 80 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=R4 w=0.5u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l27 lab=on}
C {lab_pin.sym} 0 1470 0 0 {name=l28 lab=vb}
T {R4: equal to R3} 80 1430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C8 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l29 lab=vb}
C {lab_pin.sym} 0 1630 0 0 {name=l30 lab=vss}
T {C8: MIM 1 pF: returns the gates' 2f current here (0.5 pF was needed against +-17 mV at 16 GHz); with RF a 320 kHz low-pass, so vddv's ripple on the replica's divider (0.2 V/V) reaches vb 0.2 x 0.3 at 1 MHz and less above} 80 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l31 lab=ip}
C {lab_pin.sym} 0 1790 0 0 {name=l32 lab=vss}
T {C3: wire from the VCO, about 30 um} 80 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1920 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l33 lab=in}
C {lab_pin.sym} 0 1950 0 0 {name=l34 lab=vss}
T {C4: wire from the VCO, about 30 um} 80 1910 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l35 lab=op}
C {lab_pin.sym} 0 2110 0 0 {name=l36 lab=vss}
T {C5: wire to the sampler, about 40 um} 80 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2240 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 2210 0 0 {name=l37 lab=on}
C {lab_pin.sym} 0 2270 0 0 {name=l38 lab=vss}
T {C6: wire to the sampler, about 40 um} 80 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 0 2430 0 0 {name=l40 lab=vss}
T {C7: wire from bias_cgm, about 200 um} 80 2390 0 0 0.15 0.15 {}
T {outbuf: CML buffer on vddv, resistor loads, AC-coupled outputs biased at vb (DR-7). ip high -> op high. vb comes from a replica of the sampling switch (R3-5, R3-18): vb = vlo + V_T(vlo) + I5 x RH, so the gate's low level vb - swing/2 sits (swing/2 - I5 x RH) ~ 0.2 V below the switch's V_T above the lowest input vlo = 0.2 V, where the switch is hardest to turn off; RH's drop tracks the swing (both rppd x ib). vb is an output: a monitor.} -400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=M5 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l100 lab=pg}
C {lab_pin.sym} -20 2560 0 0 {name=l101 lab=ib}
C {lab_pin.sym} 20 2590 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 20 2560 0 0 {name=l103 lab=vss}
T {M5: 0.8u/0.5u, M4's unit scaled (0.62u gave 6 uA: narrow-width effect): 7.7 uA (0.1 uA x W/L of the switch: the constant-current V_T of MR) into the PMOS mirror} 80 2550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=MP5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 0 {name=l104 lab=pg}
C {lab_pin.sym} -20 2720 0 0 {name=l105 lab=pg}
C {lab_pin.sym} 20 2690 0 0 {name=l106 lab=vddv}
C {lab_pin.sym} 20 2720 0 0 {name=l107 lab=vddv}
T {MP5: 2u/1u PMOS diode on vddv: long for matching; V_SG ~0.45 V} 80 2710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MP6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 0 {name=l108 lab=vr}
C {lab_pin.sym} -20 2880 0 0 {name=l109 lab=pg}
C {lab_pin.sym} 20 2850 0 0 {name=l110 lab=vddv}
C {lab_pin.sym} 20 2880 0 0 {name=l111 lab=vddv}
T {MP6: copies the 7.7 uA into the replica; its drain at ~0.76 V leaves it ~0.24 V, saturated} 80 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 3040 0 0 {name=RH w=0.5u l=30u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3010 0 0 {name=l112 lab=vr}
C {lab_pin.sym} 0 3070 0 0 {name=l113 lab=g}
T {RH: rppd 0.5u x 30u (~16 kOhm): 7.7 uA x 16 kOhm ~ 0.12 V; with MR's saturated V_GS (~50 mV under the switch's V_T at V_DS = 0) the gate's low sits ~0.18-0.22 V under the switch's V_T above 0.2 V: 33 dB hold isolation at 100 MHz at slow (40 um: 185 mV, 26 dB). rppd x ib, like the swing} 80 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MR l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l114 lab=g}
C {lab_pin.sym} -20 3200 0 0 {name=l115 lab=g}
C {lab_pin.sym} 20 3230 0 0 {name=l116 lab=vlo}
C {lab_pin.sym} 20 3200 0 0 {name=l117 lab=vss}
T {MR: replica of the sampler's switch (10u/0.13u, 2 fingers, body at vss), diode-connected on vlo: its V_GS at 0.1 uA x W/L is the switch's V_T above the lowest input} 80 3190 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 3360 0 0 {name=RA w=0.5u l=36u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3330 0 0 {name=l118 lab=vddv}
C {lab_pin.sym} 0 3390 0 0 {name=l119 lab=vlo}
T {RA: rppd 0.5u x 36u (~18.8 kOhm), with RB: vlo = 0.2 V, the lowest sampled input, with MR's 7.7 uA in it (divider 50 uA, 3.2 kOhm: 25 mV of the 7.7 uA)} 80 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 3520 0 0 {name=RB w=0.5u l=7.7u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3490 0 0 {name=l120 lab=vlo}
C {lab_pin.sym} 0 3550 0 0 {name=l121 lab=vss}
T {RB: rppd 0.5u x 7.7u (~4 kOhm), the divider's lower leg} 80 3510 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 3680 0 0 {name=RF w=0.5u l=184u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3650 0 0 {name=l122 lab=vr}
C {lab_pin.sym} 0 3710 0 0 {name=l123 lab=vb}
T {RF: rhigh 0.5u x 184u (~0.5 MOhm): with C8 a 320 kHz low-pass between the replica and vb; vb draws only gate leakage (pA)} 80 3670 0 0 0.15 0.15 {}

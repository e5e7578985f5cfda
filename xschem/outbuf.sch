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
C {ipin.sym} -400 200 0 0 {name=p6 lab=vb}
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
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R1 w=2u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l17 lab=vddv}
C {lab_pin.sym} 0 670 0 0 {name=l18 lab=dn}
T {R1: rppd 2u x 1.8u (about 265 ohm): I*R about 0.58 V, the most that keeps dn above the tail node; 2u wide for 2.2 mA} 80 630 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2 w=2u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l19 lab=vddv}
C {lab_pin.sym} 0 830 0 0 {name=l20 lab=dp}
T {R2: equal to R1} 80 790 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=C1 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l21 lab=op}
C {lab_pin.sym} 0 990 0 0 {name=l22 lab=dp}
T {C1: MIM 200 fF: 12x the switch gate (13 fF) and wire, passes 0.92 of the swing; bottom plate on the driven side} 80 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1120 0 0 {name=C2 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l23 lab=on}
C {lab_pin.sym} 0 1150 0 0 {name=l24 lab=dn}
T {C2: equal to C1} 80 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=R3 w=0.5u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1250 0 0 {name=l25 lab=op}
C {lab_pin.sym} 0 1310 0 0 {name=l26 lab=vb}
T {R3: rppd 0.5u x 2.6u (about 1.5 kOhm): with C1 and the gate a 0.5 GHz high-pass; biases the gate at vb} 80 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=R4 w=0.5u l=2.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l27 lab=on}
C {lab_pin.sym} 0 1470 0 0 {name=l28 lab=vb}
T {R4: equal to R3} 80 1430 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C8 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l29 lab=vb}
C {lab_pin.sym} 0 1630 0 0 {name=l30 lab=vss}
T {C8: MIM 0.5 pF: returns the gates' 2f current here, not along vref (without it vb rides +-17 mV at 16 GHz from 10 kOhm)} 80 1590 0 0 0.15 0.15 {}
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
T {outbuf: CML buffer on vddv, resistor loads, AC-coupled outputs biased at vb (DR-7). ip high -> op high.} -400 -100 0 0 0.2 0.2 {}

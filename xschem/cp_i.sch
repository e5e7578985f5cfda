v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cp_i: current-steering integral pump on vdda, I_i = ii = 75 uA onto Cint 20 pF, UP matched to DN at the present vi (DR-9)} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=up}
C {ipin.sym} -600 60 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 120 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 180 0 0 {name=p4 lab=dnb}
C {ipin.sym} -600 240 0 0 {name=p5 lab=en}
C {ipin.sym} -600 300 0 0 {name=p6 lab=hold}
C {iopin.sym} -600 360 0 0 {name=p7 lab=vi}
C {ipin.sym} -600 420 0 0 {name=p8 lab=vmid}
C {iopin.sym} -600 480 0 0 {name=p9 lab=ii}
C {iopin.sym} -600 540 0 0 {name=p10 lab=vdda}
C {iopin.sym} -600 600 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ii}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=a0}
T {MP0: unit PMOS source: L = 1 um for output resistance and match, W for V_dsat ~0.1 V at 75 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPC0 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vdda}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=a0}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=ii}
T {MPC0: cascode of the diode branch: a0 sits where the output source sits} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ii}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vdda}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=a1}
T {MP1: unit copy: 75 uA into the NMOS diode} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPC1 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vcp}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=a1}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=nd}
T {MPC1: its cascode} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN0 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=nd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=b0}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=vss}
T {MN0: unit NMOS sink: L = 1 um, V_dsat ~0.1 V at 75 uA} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNC0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=nd}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=b0}
T {MNC0: cascode of the diode branch} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=ii}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 20 330 0 0 {name=l28 lab=vcn}
T {MP2: 1/8 unit: 9 uA into the vcn diode} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNB l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=vcn}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vcn}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=vss}
T {MNB: narrow long diode: vcn = V_GS(sink) + ~0.2 V} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN2 l=1u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l33 lab=nd}
C {lab_pin.sym} 820 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=vcp}
C {lab_pin.sym} 820 330 0 0 {name=l36 lab=vss}
T {MN2: 1/8 unit: 9 uA out of the vcp diode} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=vdda}
C {lab_pin.sym} 1220 270 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 1220 330 0 0 {name=l40 lab=vcp}
T {MPB: narrow long diode: vcp = vdda - V_SG(source) - ~0.15 V, the source stays saturated at vi = 0.9 V} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPS l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=ii}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1620 330 0 0 {name=l44 lab=a2}
T {MPS: I_i = 75 uA, the same unit as the diode} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPCS l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=vcp}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vdda}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=a2}
C {lab_pin.sym} 2020 330 0 0 {name=l48 lab=cu}
T {MPCS: cascode: vi moves the source's V_DS by ro/(gm*ro) only (DR-6)} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNS l=1u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=nd}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=b2}
C {lab_pin.sym} 20 630 0 0 {name=l52 lab=vss}
T {MNS: fixed 0.7 of the sink: DN can be trimmed down to 0.7 at least} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=vn}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=b2}
C {lab_pin.sym} 420 630 0 0 {name=l56 lab=vss}
T {MNT: trimmed part, 0.3 unit at vn ~0.6 V: the middle of the OTA output range at every vi} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNCS l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=vcn}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=cd}
C {lab_pin.sym} 820 630 0 0 {name=l60 lab=b2}
T {MNCS: cascode of the sink} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MSUo l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=gup}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=cu}
C {lab_pin.sym} 1220 630 0 0 {name=l64 lab=vi}
T {MSUo: UP switch: wide, so it drops < 20 mV at vi = 0.9 V with the gate at 0; off at 1.0 V} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MSUd l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l65 lab=gud}
C {lab_pin.sym} 1620 600 0 0 {name=l66 lab=vdda}
C {lab_pin.sym} 1620 570 0 0 {name=l67 lab=cu}
C {lab_pin.sym} 1620 630 0 0 {name=l68 lab=r}
T {MSUd: UP dump switch, as MSUo} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MSDo l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l69 lab=gdn}
C {lab_pin.sym} 2020 600 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2020 570 0 0 {name=l71 lab=vi}
C {lab_pin.sym} 2020 630 0 0 {name=l72 lab=cd}
T {MSDo: DN switch: 75 uA at V_GS ~0.45 V with a 1.0 V gate} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MSDd l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=gdd}
C {lab_pin.sym} 20 900 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 20 870 0 0 {name=l75 lab=r}
C {lab_pin.sym} 20 930 0 0 {name=l76 lab=cd}
T {MSDd: DN dump switch, as MSDo} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CDR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l77 lab=r}
C {lab_pin.sym} 400 930 0 0 {name=l78 lab=vss}
T {CDR: 2 pF on the dump node r: the loop's second integrator; one switching kick moves it < 3 mV} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MOT l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l79 lab=nd}
C {lab_pin.sym} 820 900 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=tn}
C {lab_pin.sym} 820 930 0 0 {name=l82 lab=vss}
T {MOT: NMOS pair tail: about 1 uA} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MOA l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l83 lab=r}
C {lab_pin.sym} 1220 900 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=xa}
C {lab_pin.sym} 1220 930 0 0 {name=l86 lab=tn}
T {MOA: NMOS pair, weak inversion, L = 2 um: gm ~15 uS; works for vi above ~0.45 V} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MOB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l87 lab=vi}
C {lab_pin.sym} 1620 900 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=xb}
C {lab_pin.sym} 1620 930 0 0 {name=l90 lab=tn}
T {MOB: NMOS pair, other side} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MLA l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l91 lab=xa}
C {lab_pin.sym} 2020 900 0 0 {name=l92 lab=vdda}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} 2020 930 0 0 {name=l94 lab=xa}
T {MLA: PMOS diode load of the NMOS pair} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MLB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l95 lab=xb}
C {lab_pin.sym} 20 1200 0 0 {name=l96 lab=vdda}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 20 1230 0 0 {name=l98 lab=xb}
T {MLB: PMOS diode load, other side} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MXA l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l99 lab=xa}
C {lab_pin.sym} 420 1200 0 0 {name=l100 lab=vdda}
C {lab_pin.sym} 420 1170 0 0 {name=l101 lab=vdda}
C {lab_pin.sym} 420 1230 0 0 {name=l102 lab=vn}
T {MXA: sources I(r side) into vn; L = 2 um for output resistance} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MXB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l103 lab=xb}
C {lab_pin.sym} 820 1200 0 0 {name=l104 lab=vdda}
C {lab_pin.sym} 820 1170 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 820 1230 0 0 {name=l106 lab=m}
T {MXB: copies I(vi side) into the NMOS diode MDM} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MDM l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l107 lab=m}
C {lab_pin.sym} 1220 1200 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=m}
C {lab_pin.sym} 1220 1230 0 0 {name=l110 lab=vss}
T {MDM: NMOS diode for the vi-side current} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MXM l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l111 lab=m}
C {lab_pin.sym} 1620 1200 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1620 1170 0 0 {name=l113 lab=vn}
C {lab_pin.sym} 1620 1230 0 0 {name=l114 lab=vss}
T {MXM: sinks I(vi side) from vn} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MOT2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l115 lab=ii}
C {lab_pin.sym} 2020 1200 0 0 {name=l116 lab=vdda}
C {lab_pin.sym} 2020 1170 0 0 {name=l117 lab=vdda}
C {lab_pin.sym} 2020 1230 0 0 {name=l118 lab=tp}
T {MOT2: PMOS pair tail: about 1 uA} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MOC l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l119 lab=r}
C {lab_pin.sym} 20 1500 0 0 {name=l120 lab=vdda}
C {lab_pin.sym} 20 1470 0 0 {name=l121 lab=tp}
C {lab_pin.sym} 20 1530 0 0 {name=l122 lab=ya}
T {MOC: PMOS pair, weak inversion, L = 2 um: works for vi below ~0.6 V} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MOD l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l123 lab=vi}
C {lab_pin.sym} 420 1500 0 0 {name=l124 lab=vdda}
C {lab_pin.sym} 420 1470 0 0 {name=l125 lab=tp}
C {lab_pin.sym} 420 1530 0 0 {name=l126 lab=yb}
T {MOD: PMOS pair, other side} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MLC l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l127 lab=ya}
C {lab_pin.sym} 820 1500 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 820 1470 0 0 {name=l129 lab=ya}
C {lab_pin.sym} 820 1530 0 0 {name=l130 lab=vss}
T {MLC: NMOS diode load of the PMOS pair} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MLD l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l131 lab=yb}
C {lab_pin.sym} 1220 1500 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l133 lab=yb}
C {lab_pin.sym} 1220 1530 0 0 {name=l134 lab=vss}
T {MLD: NMOS diode load, other side} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MYC l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l135 lab=ya}
C {lab_pin.sym} 1620 1500 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 1620 1470 0 0 {name=l137 lab=vn}
C {lab_pin.sym} 1620 1530 0 0 {name=l138 lab=vss}
T {MYC: sinks I(r side) from vn} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MYD l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l139 lab=yb}
C {lab_pin.sym} 2020 1500 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 2020 1470 0 0 {name=l141 lab=q}
C {lab_pin.sym} 2020 1530 0 0 {name=l142 lab=vss}
T {MYD: copies I(vi side) into the PMOS diode MQ} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MQ l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l143 lab=q}
C {lab_pin.sym} 20 1800 0 0 {name=l144 lab=vdda}
C {lab_pin.sym} 20 1770 0 0 {name=l145 lab=vdda}
C {lab_pin.sym} 20 1830 0 0 {name=l146 lab=q}
T {MQ: PMOS diode for the vi-side current} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MYQ l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l147 lab=q}
C {lab_pin.sym} 420 1800 0 0 {name=l148 lab=vdda}
C {lab_pin.sym} 420 1770 0 0 {name=l149 lab=vdda}
C {lab_pin.sym} 420 1830 0 0 {name=l150 lab=vn}
T {MYQ: sources I(vi side) into vn} 440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RZ w=0.5u l=194u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l151 lab=vn}
C {lab_pin.sym} 800 1830 0 0 {name=l152 lab=vz}
T {RZ: Rz 100 kOhm: the zero (0.8 MHz) below the loop's ~3 MHz crossing} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l153 lab=vz}
C {lab_pin.sym} 1200 1830 0 0 {name=l154 lab=vss}
T {CC: Cc 2 pF: the loop's first integrator} 1240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MENp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l155 lab=en}
C {lab_pin.sym} 1620 1800 0 0 {name=l156 lab=vdda}
C {lab_pin.sym} 1620 1770 0 0 {name=l157 lab=vdda}
C {lab_pin.sym} 1620 1830 0 0 {name=l158 lab=enb}
T {MENp: enb for the gates below; en is a vdda-level static control} 1640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MENn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l159 lab=en}
C {lab_pin.sym} 2020 1800 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 2020 1770 0 0 {name=l161 lab=enb}
C {lab_pin.sym} 2020 1830 0 0 {name=l162 lab=vss}
T {MENn: enb for the gates below; en is a vdda-level static control} 2040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MTU1n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l163 lab=en}
C {lab_pin.sym} 20 2100 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 20 2070 0 0 {name=l165 lab=gup}
C {lab_pin.sym} 20 2130 0 0 {name=l166 lab=upb}
T {MTU1n: passes the detector level while en = 1; wide: the switch's gate follows the driver within the pulse} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MTU1p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l167 lab=enb}
C {lab_pin.sym} 420 2100 0 0 {name=l168 lab=vdda}
C {lab_pin.sym} 420 2070 0 0 {name=l169 lab=upb}
C {lab_pin.sym} 420 2130 0 0 {name=l170 lab=gup}
T {MTU1p: passes the detector level while en = 1; wide: the switch's gate follows the driver within the pulse} 440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MKU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l171 lab=en}
C {lab_pin.sym} 820 2100 0 0 {name=l172 lab=vdda}
C {lab_pin.sym} 820 2070 0 0 {name=l173 lab=vdda}
C {lab_pin.sym} 820 2130 0 0 {name=l174 lab=gup}
T {MKU1: en = 0: parks this gate at vdda} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MTU2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2100 0 0 {name=l175 lab=en}
C {lab_pin.sym} 1220 2100 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1220 2070 0 0 {name=l177 lab=gud}
C {lab_pin.sym} 1220 2130 0 0 {name=l178 lab=up}
T {MTU2n: passes the detector level while en = 1; wide: the switch's gate follows the driver within the pulse} 1240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MTU2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2100 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 1620 2100 0 0 {name=l180 lab=vdda}
C {lab_pin.sym} 1620 2070 0 0 {name=l181 lab=up}
C {lab_pin.sym} 1620 2130 0 0 {name=l182 lab=gud}
T {MTU2p: passes the detector level while en = 1; wide: the switch's gate follows the driver within the pulse} 1640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MKU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2100 0 0 {name=l183 lab=enb}
C {lab_pin.sym} 2020 2100 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 2020 2070 0 0 {name=l185 lab=gud}
C {lab_pin.sym} 2020 2130 0 0 {name=l186 lab=vss}
T {MKU2: en = 0: parks this gate at vss} 2040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MTD1n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l187 lab=en}
C {lab_pin.sym} 20 2400 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 20 2370 0 0 {name=l189 lab=gdn}
C {lab_pin.sym} 20 2430 0 0 {name=l190 lab=dn}
T {MTD1n: passes the detector level while en = 1; wide: the switch's gate follows the driver within the pulse} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=MTD1p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2400 0 0 {name=l191 lab=enb}
C {lab_pin.sym} 420 2400 0 0 {name=l192 lab=vdda}
C {lab_pin.sym} 420 2370 0 0 {name=l193 lab=dn}
C {lab_pin.sym} 420 2430 0 0 {name=l194 lab=gdn}
T {MTD1p: passes the detector level while en = 1; wide: the switch's gate follows the driver within the pulse} 440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MKD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l195 lab=enb}
C {lab_pin.sym} 820 2400 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 820 2370 0 0 {name=l197 lab=gdn}
C {lab_pin.sym} 820 2430 0 0 {name=l198 lab=vss}
T {MKD1: en = 0: parks this gate at vss} 840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MTD2n l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=l199 lab=en}
C {lab_pin.sym} 1220 2400 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 1220 2370 0 0 {name=l201 lab=gdd}
C {lab_pin.sym} 1220 2430 0 0 {name=l202 lab=dnb}
T {MTD2n: passes the detector level while en = 1; wide: the switch's gate follows the driver within the pulse} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MTD2p l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l203 lab=enb}
C {lab_pin.sym} 1620 2400 0 0 {name=l204 lab=vdda}
C {lab_pin.sym} 1620 2370 0 0 {name=l205 lab=dnb}
C {lab_pin.sym} 1620 2430 0 0 {name=l206 lab=gdd}
T {MTD2p: passes the detector level while en = 1; wide: the switch's gate follows the driver within the pulse} 1640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=MKD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2400 0 0 {name=l207 lab=en}
C {lab_pin.sym} 2020 2400 0 0 {name=l208 lab=vdda}
C {lab_pin.sym} 2020 2370 0 0 {name=l209 lab=vdda}
C {lab_pin.sym} 2020 2430 0 0 {name=l210 lab=gdd}
T {MKD2: en = 0: parks this gate at vdda} 2040 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MHOp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l211 lab=hold}
C {lab_pin.sym} 20 2700 0 0 {name=l212 lab=vdda}
C {lab_pin.sym} 20 2670 0 0 {name=l213 lab=vdda}
C {lab_pin.sym} 20 2730 0 0 {name=l214 lab=holdb}
T {MHOp: holdb for the tie gate} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MHOn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2700 0 0 {name=l215 lab=hold}
C {lab_pin.sym} 420 2700 0 0 {name=l216 lab=vss}
C {lab_pin.sym} 420 2670 0 0 {name=l217 lab=holdb}
C {lab_pin.sym} 420 2730 0 0 {name=l218 lab=vss}
T {MHOn: holdb for the tie gate} 440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=MTHn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2700 0 0 {name=l219 lab=hold}
C {lab_pin.sym} 820 2700 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 820 2670 0 0 {name=l221 lab=vmid}
C {lab_pin.sym} 820 2730 0 0 {name=l222 lab=vi}
T {MTHn: ties vi to vmid: ~300 Ohm, Cint settles in 30 ns} 840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=MTHp l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2700 0 0 {name=l223 lab=holdb}
C {lab_pin.sym} 1220 2700 0 0 {name=l224 lab=vdda}
C {lab_pin.sym} 1220 2670 0 0 {name=l225 lab=vi}
C {lab_pin.sym} 1220 2730 0 0 {name=l226 lab=vmid}
T {MTHp: ties vi to vmid: ~300 Ohm, Cint settles in 30 ns} 1240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2700 0 0 {name=CINT model=cap_cmim w=57.7u l=57.7u m=4 spiceprefix=X}
C {lab_pin.sym} 1600 2670 0 0 {name=l227 lab=vi}
C {lab_pin.sym} 1600 2730 0 0 {name=l228 lab=vss}
T {CINT: Cint 20 pF: 4 MIM plates of 5 pF (57.7 um square)} 1640 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2700 0 0 {name=CCU model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2670 0 0 {name=l229 lab=vcp}
C {lab_pin.sym} 2000 2730 0 0 {name=l230 lab=vdda}
T {CCU: 100 fF: holds the cascode gate against the switching kick} 2040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CCD model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l231 lab=vcn}
C {lab_pin.sym} 0 3030 0 0 {name=l232 lab=vss}
T {CCD: 100 fF: holds the cascode gate against the switching kick} 40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3000 0 0 {name=CWI model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 2970 0 0 {name=l233 lab=vi}
C {lab_pin.sym} 400 3030 0 0 {name=l234 lab=vss}
T {CWI: vi wire to the integral varactors and viwin: ~200 um at 0.1 fF/um} 440 3040 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cp_p: current-steering proportional pump on vdda, I_p = 10 x ip = 0.75 mA into Rp 2.5 kOhm (rppd) to vmid and Cr 2 pF} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=up}
C {ipin.sym} -600 60 0 0 {name=p2 lab=upb}
C {ipin.sym} -600 120 0 0 {name=p3 lab=dn}
C {ipin.sym} -600 180 0 0 {name=p4 lab=dnb}
C {ipin.sym} -600 240 0 0 {name=p5 lab=en}
C {iopin.sym} -600 300 0 0 {name=p6 lab=vp}
C {ipin.sym} -600 360 0 0 {name=p7 lab=vmid}
C {iopin.sym} -600 420 0 0 {name=p8 lab=ip}
C {iopin.sym} -600 480 0 0 {name=p9 lab=vdda}
C {iopin.sym} -600 540 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ip}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=a0}
T {MP0: unit PMOS source, 75 uA at V_SG ~0.55 V, V_dsat ~0.1 V; the output is 10 of it} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPC0 l=0.13u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vdda}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=a0}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=ip}
T {MPC0: cascode of the diode branch: a0 sits where the output sources sit} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ip}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN0 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=nd}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=b0}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=vss}
T {MN0: unit NMOS sink, 75 uA at V_GS ~0.42 V; the output is 10 of it} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNC0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=vcn}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=nd}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=b0}
T {MNC0: cascode of the diode branch} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=ip}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 20 330 0 0 {name=l28 lab=vcn}
T {MP2: 1/8 unit: 9 uA into the vcn diode} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNB l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l29 lab=vcn}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l31 lab=vcn}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=vss}
T {MNB: narrow long diode: vcn = V_GS(sink) + ~0.2 V, keeps the sinks saturated} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN2 l=0.5u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {MPB: narrow long diode: vcp = vdda - V_SG(source) - ~0.2 V} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPS l=0.5u w=40u ng=4 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l41 lab=ip}
C {lab_pin.sym} 1620 300 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 1620 270 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1620 330 0 0 {name=l44 lab=a2}
T {MPS: 10 units: I_p = 0.75 mA} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MPCS l=0.13u w=20u ng=2 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=vcp}
C {lab_pin.sym} 2020 300 0 0 {name=l46 lab=vdda}
C {lab_pin.sym} 2020 270 0 0 {name=l47 lab=a2}
C {lab_pin.sym} 2020 330 0 0 {name=l48 lab=cu}
T {MPCS: 10 cascode units: the source's output resistance x gm*ro (DR-6)} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNS l=0.5u w=10u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=nd}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=b2}
C {lab_pin.sym} 20 630 0 0 {name=l52 lab=vss}
T {MNS: 10 units: 0.75 mA} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNCS l=0.13u w=10u ng=2 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=vcn}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l55 lab=cd}
C {lab_pin.sym} 420 630 0 0 {name=l56 lab=b2}
T {MNCS: 10 cascode units} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MSUo l=0.13u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=gup}
C {lab_pin.sym} 820 600 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=cu}
C {lab_pin.sym} 820 630 0 0 {name=l60 lab=vp}
T {MSUo: UP switch: 0.75 mA at V_SG ~0.5 V with the gate at 0; off with the gate at 1.0 V} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MSUd l=0.13u w=30u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=gud}
C {lab_pin.sym} 1220 600 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 1220 570 0 0 {name=l63 lab=cu}
C {lab_pin.sym} 1220 630 0 0 {name=l64 lab=vmr}
T {MSUd: UP dump switch, as MSUo; dumps into vmr, the pump's own copy of vmid, so the idle current never enters vmid (DR-6)} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MSDo l=0.13u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l65 lab=gdn}
C {lab_pin.sym} 1620 600 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1620 570 0 0 {name=l67 lab=vp}
C {lab_pin.sym} 1620 630 0 0 {name=l68 lab=cd}
T {MSDo: DN switch: 0.75 mA at V_GS ~0.55 V, so cd stays above the cascode's need with a 1.0 V gate} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MSDd l=0.13u w=30u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l69 lab=gdd}
C {lab_pin.sym} 2020 600 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2020 570 0 0 {name=l71 lab=vmr}
C {lab_pin.sym} 2020 630 0 0 {name=l72 lab=cd}
T {MSDd: DN dump switch, as MSDo; from vmr, as MSUd} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MENp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l73 lab=en}
C {lab_pin.sym} 20 900 0 0 {name=l74 lab=vdda}
C {lab_pin.sym} 20 870 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 20 930 0 0 {name=l76 lab=enb}
T {MENp: enb for the gates below; en is a vdda-level static control} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MENn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l77 lab=en}
C {lab_pin.sym} 420 900 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 420 870 0 0 {name=l79 lab=enb}
C {lab_pin.sym} 420 930 0 0 {name=l80 lab=vss}
T {MENn: enb for the gates below; en is a vdda-level static control} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MTU1n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l81 lab=en}
C {lab_pin.sym} 820 900 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 820 870 0 0 {name=l83 lab=gup}
C {lab_pin.sym} 820 930 0 0 {name=l84 lab=upb}
T {MTU1n: passes the detector level while en = 1; wide: the 30 um switch's gate follows the driver within the pulse} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MTU1p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l85 lab=enb}
C {lab_pin.sym} 1220 900 0 0 {name=l86 lab=vdda}
C {lab_pin.sym} 1220 870 0 0 {name=l87 lab=upb}
C {lab_pin.sym} 1220 930 0 0 {name=l88 lab=gup}
T {MTU1p: passes the detector level while en = 1; wide: the 30 um switch's gate follows the driver within the pulse} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MKU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l89 lab=en}
C {lab_pin.sym} 1620 900 0 0 {name=l90 lab=vdda}
C {lab_pin.sym} 1620 870 0 0 {name=l91 lab=vdda}
C {lab_pin.sym} 1620 930 0 0 {name=l92 lab=gup}
T {MKU1: en = 0: parks this gate at vdda} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MTU2n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l93 lab=en}
C {lab_pin.sym} 2020 900 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2020 870 0 0 {name=l95 lab=gud}
C {lab_pin.sym} 2020 930 0 0 {name=l96 lab=up}
T {MTU2n: passes the detector level while en = 1; wide: the 30 um switch's gate follows the driver within the pulse} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MTU2p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l97 lab=enb}
C {lab_pin.sym} 20 1200 0 0 {name=l98 lab=vdda}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=up}
C {lab_pin.sym} 20 1230 0 0 {name=l100 lab=gud}
T {MTU2p: passes the detector level while en = 1; wide: the 30 um switch's gate follows the driver within the pulse} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MKU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l101 lab=enb}
C {lab_pin.sym} 420 1200 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 420 1170 0 0 {name=l103 lab=gud}
C {lab_pin.sym} 420 1230 0 0 {name=l104 lab=vss}
T {MKU2: en = 0: parks this gate at vss} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MTD1n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l105 lab=en}
C {lab_pin.sym} 820 1200 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 820 1170 0 0 {name=l107 lab=gdn}
C {lab_pin.sym} 820 1230 0 0 {name=l108 lab=dn}
T {MTD1n: passes the detector level while en = 1; wide: the 30 um switch's gate follows the driver within the pulse} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MTD1p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 1220 1200 0 0 {name=l110 lab=vdda}
C {lab_pin.sym} 1220 1170 0 0 {name=l111 lab=dn}
C {lab_pin.sym} 1220 1230 0 0 {name=l112 lab=gdn}
T {MTD1p: passes the detector level while en = 1; wide: the 30 um switch's gate follows the driver within the pulse} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MKD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l113 lab=enb}
C {lab_pin.sym} 1620 1200 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1620 1170 0 0 {name=l115 lab=gdn}
C {lab_pin.sym} 1620 1230 0 0 {name=l116 lab=vss}
T {MKD1: en = 0: parks this gate at vss} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MTD2n l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l117 lab=en}
C {lab_pin.sym} 2020 1200 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2020 1170 0 0 {name=l119 lab=gdd}
C {lab_pin.sym} 2020 1230 0 0 {name=l120 lab=dnb}
T {MTD2n: passes the detector level while en = 1; wide: the 30 um switch's gate follows the driver within the pulse} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MTD2p l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l121 lab=enb}
C {lab_pin.sym} 20 1500 0 0 {name=l122 lab=vdda}
C {lab_pin.sym} 20 1470 0 0 {name=l123 lab=dnb}
C {lab_pin.sym} 20 1530 0 0 {name=l124 lab=gdd}
T {MTD2p: passes the detector level while en = 1; wide: the 30 um switch's gate follows the driver within the pulse} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MKD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l125 lab=en}
C {lab_pin.sym} 420 1500 0 0 {name=l126 lab=vdda}
C {lab_pin.sym} 420 1470 0 0 {name=l127 lab=vdda}
C {lab_pin.sym} 420 1530 0 0 {name=l128 lab=gdd}
T {MKD2: en = 0: parks this gate at vdda} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RP w=2u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1470 0 0 {name=l129 lab=vp}
C {lab_pin.sym} 800 1530 0 0 {name=l130 lab=vmid}
T {RP: Rp 2.5 kOhm: 19 squares of 2 um rppd, the material of the bias's R, so I_p*R_p is corner-free} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l131 lab=vp}
C {lab_pin.sym} 1200 1530 0 0 {name=l132 lab=vss}
T {CR: Cr 2.0 pF: ripple pole 1/(2 pi Rp Cr) = 32 MHz} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=CCU model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l133 lab=vcp}
C {lab_pin.sym} 1600 1530 0 0 {name=l134 lab=vdda}
T {CCU: 100 fF: holds the cascode gate against the switching kick} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=CCD model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l135 lab=vcn}
C {lab_pin.sym} 2000 1530 0 0 {name=l136 lab=vss}
T {CCD: 100 fF: holds the cascode gate against the switching kick} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CWP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l137 lab=vp}
C {lab_pin.sym} 0 1830 0 0 {name=l138 lab=vss}
T {CWP: vp wire to the proportional varactors: ~150 um at 0.1 fF/um} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MRT l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l139 lab=nd}
C {lab_pin.sym} 20 2100 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 20 2070 0 0 {name=l141 lab=rt}
C {lab_pin.sym} 20 2130 0 0 {name=l142 lab=vss}
T {MRT: vmr buffer tail, one sink unit (75 uA): vmr takes up to +-75 uA, the idle UP-DN difference (21 uA/V of vdda at tt) and its mismatch} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MR1 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l143 lab=vmid}
C {lab_pin.sym} 420 2100 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 420 2070 0 0 {name=l145 lab=rx}
C {lab_pin.sym} 420 2130 0 0 {name=l146 lab=rt}
T {MR1: input on vmid, gate only (vmid gives no current): W/L=40 for gm ~0.7 mS at 37 uA; its V_GS leaves the tail ~0.2 V} 440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MR2 l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l147 lab=vmr}
C {lab_pin.sym} 820 2100 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 820 2070 0 0 {name=l149 lab=vmr}
C {lab_pin.sym} 820 2130 0 0 {name=l150 lab=rt}
T {MR2: feedback input on vmr, matched to MR1: unity gain, vmr = vmid within a few mV (vmr need only stay near vp)} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MR3 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2100 0 0 {name=l151 lab=rx}
C {lab_pin.sym} 1220 2100 0 0 {name=l152 lab=vdda}
C {lab_pin.sym} 1220 2070 0 0 {name=l153 lab=vdda}
C {lab_pin.sym} 1220 2130 0 0 {name=l154 lab=rx}
T {MR3: mirror diode: rx sits ~0.45 V below vdda, MR1 keeps ~0.5 V of V_DS} 1240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=MR4 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2100 0 0 {name=l155 lab=rx}
C {lab_pin.sym} 1620 2100 0 0 {name=l156 lab=vdda}
C {lab_pin.sym} 1620 2070 0 0 {name=l157 lab=vdda}
C {lab_pin.sym} 1620 2130 0 0 {name=l158 lab=vmr}
T {MR4: mirror output into vmr, as MR3} 1640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=CMR l=10u w=20u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2100 0 0 {name=l159 lab=vmr}
C {lab_pin.sym} 2020 2100 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 2020 2070 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 2020 2130 0 0 {name=l162 lab=vss}
T {CMR: vmr decap ~10 pF (MOS): the buffer's dominant pole (~10 MHz unity gain); a 0.75 mA dump step for a 0.25 ns reset pulse moves vmr < 20 mV} 2040 2140 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vddd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ip}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gp}
T {CCP: ~40 fF coupling cap, ~4x the inverter gate: most of the 0.4 Vpp CML swing reaches it} 30 40 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=gn}
T {CCN: same on in (balanced load on the CML stage)} 230 40 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RFP w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=ap}
T {RFP: ~20 kOhm feedback: biases gp at the inverter's trip point; high-pass ~200 MHz} 430 40 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RFN w=0.5e-6 l=6.66e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=an}
T {RFN: same for the dummy} 630 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=ap}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=vss}
T {MNA: first inverter, biased at its trip point: gain ~5 at 2 GHz} 830 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=vddd}
C {lab_pin.sym} 1020 -30 0 0 {name=l15 lab=vddd}
C {lab_pin.sym} 1020 30 0 0 {name=l16 lab=ap}
T {MPA: first inverter PMOS: 2x the NMOS for a mid-rail trip point} 1030 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 20 200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=an}
C {lab_pin.sym} 20 230 0 0 {name=l20 lab=vss}
T {MND: dummy of MNA on in} 30 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l21 lab=gn}
C {lab_pin.sym} 220 200 0 0 {name=l22 lab=vddd}
C {lab_pin.sym} 220 170 0 0 {name=l23 lab=vddd}
C {lab_pin.sym} 220 230 0 0 {name=l24 lab=an}
T {MPD: dummy of MPA on in} 230 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l25 lab=ap}
C {lab_pin.sym} 420 200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=bp}
C {lab_pin.sym} 420 230 0 0 {name=l28 lab=vss}
T {MNB: second inverter: squares the edges to the rail} 430 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=ap}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=vddd}
C {lab_pin.sym} 620 170 0 0 {name=l31 lab=vddd}
C {lab_pin.sym} 620 230 0 0 {name=l32 lab=bp}
T {MPB: second inverter PMOS} 630 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l33 lab=an}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 170 0 0 {name=l35 lab=be}
C {lab_pin.sym} 820 230 0 0 {name=l36 lab=vss}
T {MNE: dummy second inverter: gives an the same load as ap} 830 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l37 lab=an}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=vddd}
C {lab_pin.sym} 1020 170 0 0 {name=l39 lab=vddd}
C {lab_pin.sym} 1020 230 0 0 {name=l40 lab=be}
T {MPE: dummy second inverter PMOS} 1030 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=bp}
C {lab_pin.sym} 20 400 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 370 0 0 {name=l43 lab=out}
C {lab_pin.sym} 20 430 0 0 {name=l44 lab=vss}
T {MNC: output inverter: drives the first TSPC's clock (~8 fF with wire) in ~20 ps} 30 440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l45 lab=bp}
C {lab_pin.sym} 220 400 0 0 {name=l46 lab=vddd}
C {lab_pin.sym} 220 370 0 0 {name=l47 lab=vddd}
C {lab_pin.sym} 220 430 0 0 {name=l48 lab=out}
T {MPC: output inverter PMOS} 230 440 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l49 lab=out}
C {lab_pin.sym} 400 430 0 0 {name=l50 lab=vss}
T {CW1: wire load: out runs ~20 um to the first TSPC divider} 430 440 0 0 0.12 0.12 {}

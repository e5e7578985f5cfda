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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ip}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=qn}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=t}
T {M3: preamp pair: gain ~5 with RL3; 4u, the load cml_div2 is sized for} 30 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=qp}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=t}
T {M4: preamp pair, as M3} 230 40 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RT2 w=1e-6 l=2.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=t}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {RT2: 590 Ohm preamp tail: ~0.2 mA with the sources at ~0.12 V (no bias port)} 430 40 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RL3 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=vddd}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=qn}
T {RL3: 3 kOhm preamp load: 0.6 V swing, gain ~5: qn's edge follows its input's slope times the gain} 630 40 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RL4 w=1e-6 l=11.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=qp}
T {RL4: preamp load, as RL3} 830 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=qp}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 1020 30 0 0 {name=l18 lab=s}
T {M1: mirror-stage pair: the preamp's ~0.6 V differential steers its ~0.35 mA fully} 1030 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=qn}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=a}
C {lab_pin.sym} 20 230 0 0 {name=l22 lab=s}
T {M2: mirror-stage pair, as M1} 30 240 0 0 0.12 0.12 {}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RT w=1e-6 l=0.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l23 lab=s}
C {lab_pin.sym} 200 230 0 0 {name=l24 lab=vss}
T {RT: 300 Ohm tail: ~0.35 mA with the pair's sources at ~0.1 V (no bias port)} 230 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l25 lab=x}
C {lab_pin.sym} 420 200 0 0 {name=l26 lab=vddd}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=vddd}
C {lab_pin.sym} 420 230 0 0 {name=l28 lab=x}
T {MP1: mirror diode: wide, so x stays above ~0.2 V at the peak current} 430 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=x}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=vddd}
C {lab_pin.sym} 620 170 0 0 {name=l31 lab=vddd}
C {lab_pin.sym} 620 230 0 0 {name=l32 lab=a}
T {MP2: mirror output: a swings near rail to rail with the pair's current} 630 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l33 lab=a}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 820 170 0 0 {name=l35 lab=b}
C {lab_pin.sym} 820 230 0 0 {name=l36 lab=vss}
T {MN3: first inverter: squares a; NMOS-heavy so its trip (~0.42 V) sits at the middle of a's swing (~0.1-0.87 V at slow)} 830 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l37 lab=a}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=vddd}
C {lab_pin.sym} 1020 170 0 0 {name=l39 lab=vddd}
C {lab_pin.sym} 1020 230 0 0 {name=l40 lab=b}
T {MP3: first inverter PMOS, weaker than the NMOS to lower the trip point} 1030 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=b}
C {lab_pin.sym} 20 400 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 20 370 0 0 {name=l43 lab=out}
C {lab_pin.sym} 20 430 0 0 {name=l44 lab=vss}
T {MNC: output inverter: drives the first TSPC's clock (~8 fF with wire) in ~20 ps} 30 440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l45 lab=b}
C {lab_pin.sym} 220 400 0 0 {name=l46 lab=vddd}
C {lab_pin.sym} 220 370 0 0 {name=l47 lab=vddd}
C {lab_pin.sym} 220 430 0 0 {name=l48 lab=out}
T {MPC: output inverter PMOS} 230 440 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l49 lab=out}
C {lab_pin.sym} 400 430 0 0 {name=l50 lab=vss}
T {CW1: wire load: out runs ~20 um to the first TSPC divider} 430 440 0 0 0.12 0.12 {}

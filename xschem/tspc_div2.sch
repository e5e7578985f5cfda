v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=q}
C {opin.sym} -400 80 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=z}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=a}
T {MP1: stage 1 input PMOS, stacked with MP2: 2u so x rises in the low clock half at 2.5 GHz, slow, 0.95 V} 30 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=a}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=x}
T {MP2: stage 1 clock PMOS, same width as MP1 (series pair)} 230 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=z}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=vss}
T {MN1: stage 1 input NMOS: x only needs to fall while clk is low; small, it loads z} 430 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=clk}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=y}
T {MP3: stage 2 precharge: y high within the low clock half} 630 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=x}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=y}
C {lab_pin.sym} 820 30 0 0 {name=l20 lab=b}
T {MN2: stage 2 evaluate, stacked with MN3: y falls within the high half} 830 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1020 30 0 0 {name=l24 lab=vss}
T {MN3: stage 2 clock foot, same as MN2} 1030 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=y}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l28 lab=z}
T {MP4: stage 3 pull-up of the state node z, sized for the wider output inverter} 30 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 220 200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 220 170 0 0 {name=l31 lab=z}
C {lab_pin.sym} 220 230 0 0 {name=l32 lab=c}
T {MN4: stage 3 clock NMOS, stacked with MN5: z falls within the high half} 230 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l33 lab=y}
C {lab_pin.sym} 420 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=c}
C {lab_pin.sym} 420 230 0 0 {name=l36 lab=vss}
T {MN5: stage 3 NMOS, same as MN4} 430 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l37 lab=z}
C {lab_pin.sym} 620 200 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 620 170 0 0 {name=l39 lab=q}
C {lab_pin.sym} 620 230 0 0 {name=l40 lab=vss}
T {MN6: output inverter: buffers the dynamic z from the next stage's clock load (~9 fF); 2u for a steep q} 630 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l41 lab=z}
C {lab_pin.sym} 820 200 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 820 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 230 0 0 {name=l44 lab=q}
T {MP6: output inverter PMOS, 2x the NMOS for equal edges} 830 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l45 lab=q}
C {lab_pin.sym} 1020 200 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1020 170 0 0 {name=l47 lab=qb}
C {lab_pin.sym} 1020 230 0 0 {name=l48 lab=vss}
T {MN7: complement inverter: qb is a light load (lockwin, logic)} 1030 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l49 lab=q}
C {lab_pin.sym} 20 400 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l52 lab=qb}
T {MP7: complement inverter PMOS} 30 440 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l53 lab=q}
C {lab_pin.sym} 200 430 0 0 {name=l54 lab=vss}
T {CW1: wire load: q runs ~20 um to the next stage} 230 440 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 400 430 0 0 {name=l56 lab=vss}
T {CW2: wire load: qb runs ~20 um} 430 440 0 0 0.12 0.12 {}

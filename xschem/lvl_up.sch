v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vddd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vddd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vddd}
T {MPI: input inverter on vddd makes inb; 1u against MNI's 0.5u for a mid-rail trip} 30 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {MNI: input inverter NMOS; small, it loads the status source (TSPC, viwin, lockwin) by ~2 fF} 230 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {MN1: pulls a down with only vddd on its gate: 4x MP1 so it wins against the latch at slow (1.0 V against 1.14 V)} 430 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ab}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {MN2: pulls ab down when in is low, as MN1} 630 40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=a}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ab}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdda}
T {MP1: cross-coupled load on vdda; narrow so the NMOS overcome it} 30 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l21 lab=ab}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=a}
C {lab_pin.sym} 220 170 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=vdda}
T {MP2: cross-coupled load, as MP1} 230 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=ab}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=off}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
T {MN3: holds ab low (so out low) while vddd is off and in, inb are both 0; 2x MP2 to win its latch} 430 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=off}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=vddd}
C {lab_pin.sym} 620 170 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=vdda}
T {MP4: off = vdda while vddd is 0 V; long and weak: with vddd up its V_SG is 0.14-0.26 V (leaks nA)} 630 240 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=off}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=vddd}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {MN4: off = 0 once vddd is up; strong against MP4} 30 440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPO l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l37 lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l38 lab=a}
C {lab_pin.sym} 220 370 0 0 {name=l39 lab=vdda}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=vdda}
T {MPO: output inverter on vdda: out = not a = in; drives the logic's input and wire (~15 fF) in ~30 ps} 230 440 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNO l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=out}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=a}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vss}
T {MNO: output inverter NMOS, half of MPO} 430 440 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=out}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=vss}
T {CW1: wire load: out runs ~100 um to the logic} 30 640 0 0 0.12 0.12 {}
T {lvl_up: status signal from vddd (1.0 V) to vdda (1.14-1.26 V) levels for the logic; out = in. While vddd is 0 V (cold start) MP4 and MN3 hold out low, never floating.} -400 -160 0 0 0.2 0.2 {}

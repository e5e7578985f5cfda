v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {M1: 4u/0.13u, twice M2 for a threshold near mid-rail; only 6 um of gate on the outside driver} 80 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=x}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {M2: 2u/0.13u, sharpens a slow outside edge into x (about 15 fF) in 20 ps} 80 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=x}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=out}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {M3: 8u/0.13u, fan-out 2 from stage 1: rises 20 fF (PFD input + wire) in about 20 ps} 80 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=out}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=x}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {M4: 4u/0.13u, half of M3 for equal rise and fall} 80 470 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l17 lab=in}
C {lab_pin.sym} 0 670 0 0 {name=l18 lab=vss}
T {C1: wire from the reference pad, about 200 um} 80 630 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l19 lab=out}
C {lab_pin.sym} 0 830 0 0 {name=l20 lab=vss}
T {C2: wire to the load, about 50 um} 80 790 0 0 0.15 0.15 {}
T {refbuf_a: two-inverter receiver of the outside CMOS reference, on vdda (1.2 V), never gated: the logic clock's receiver (DR-1)} -400 -100 0 0 0.2 0.2 {}

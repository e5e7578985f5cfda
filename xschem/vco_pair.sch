v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {NMOS cross-coupled pair of the VCO (the area-efficient LC VCO paper, section II-C)} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=tail}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=outn}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=tail}
T {M1: 96u/0.13u in 48 fingers of 2 um: gm ~22 mS at 2.7 mA, the most gm/Id the tail node's capacitance allows} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=tail}
T {M2: the same as M1 (matched pair); drawn as 24 two-finger units interleaved with M1's, ABBA/BAAB in 4 rows (layout/vco_pair.tcl)} 440 40 0 0 0.15 0.15 {}
T {No wire loads here: the layout carries its own wiring (build/extracted/vco_pair.merged.spice, as the benches simulate it); the wiring outside the drawn cells is added at the level above} -400 100 0 0 0.15 0.15 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VCO tail current source x100 of ib, with its 2*f0 noise-shorting capacitor (DR-3)} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=x}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=ib}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {M1: diode of 2 units 4u/0.4u: takes ib = 50 uA, long L for matching and low flicker} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.4u w=4u ng=1 m=200 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=vss}
T {M2: 200 units: x100 mirror, 5 mA tail, wide so it stays saturated at the ~0.4 V at x} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {C1: 36u square MIM (~1.9 pF): shorts the source's noise at 2*f0 (|Z| ~ 5 ohm at 16 GHz)} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=x}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
T {C2: wire load, ~30 um from the source to the tail coil} 1240 40 0 0 0.15 0.15 {}

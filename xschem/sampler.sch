v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vin}
C {opin.sym} -400 80 0 0 {name=p3 lab=vhold}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vhold}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: 10u/0.13u (2 fingers): the kit switch of the data converter; 13 fF of gate at vb, 230 ohm on at 1.25 V (sampler deck)} 80 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C1 model=cap_cmim w=11.55u l=11.55u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=vhold}
C {lab_pin.sym} 0 190 0 0 {name=l6 lab=vss}
T {C1: MIM 11.55 um square, 200 fF: the hold capacitor} 80 150 0 0 0.15 0.15 {}
T {sampler: the load of outbuf, a kit NMOS switch and its hold capacitor} -400 -100 0 0 0.2 0.2 {}

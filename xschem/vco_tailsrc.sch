v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {VCO tail current source x100 of ib: 2*f0 noise-shorting capacitor (DR-3), RC on the mirror gate (R3-8) bypassed by byp} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=x}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=ib}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=byp}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {M1: diode of 2 units 4u/0.4u: takes ib = 50 uA, long L for matching and low flicker} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=RF w=0.5u l=540u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=g}
T {RF: rhigh 0.5u x 540u, ~1.6 MOhm: with ~6 pF on g the corner is ~17 kHz <= 100 kHz, so ib's noise and M1's flicker reach the tail x100 only below it (R3-8); its own noise in the tail, gm^2 4kT/(R w^2 C^2), falls with R C^2} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CF model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=g}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=vss}
T {CF: 45u square MIM (3.0 pF) beside M2's ~3 pF gate: the filter's C does not rest on the gate capacitance alone, and C^2 sets RF's own noise at 1 MHz} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l9 lab=byp}
C {lab_pin.sym} 1220 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l12 lab=g}
T {MS: bypass NMOS 1u/0.13u across RF, closed while byp is high: g at ~0.4 V leaves ~0.3 V overdrive, ~2 kOhm, ~15 ns on 6 pF (R3-14); open at V_GS = -0.4 V} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 l=0.4u w=4u ng=1 m=200 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=g}
C {lab_pin.sym} 1620 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=x}
C {lab_pin.sym} 1620 30 0 0 {name=l16 lab=vss}
T {M2: 200 units: x100 mirror, 5 mA tail, wide so it stays saturated at the ~0.4 V at x} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=vss}
T {C1: 36u square MIM (~1.9 pF): shorts the source's noise at 2*f0 (|Z| ~ 5 ohm at 16 GHz)} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l19 lab=x}
C {lab_pin.sym} 0 230 0 0 {name=l20 lab=vss}
T {C2: wire load, ~30 um from the source to the tail coil} 40 240 0 0 0.15 0.15 {}

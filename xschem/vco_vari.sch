v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MOS varactors of the integral path; gate bias of ~11 MOhm on ~6 pF, bypassed at start-up by byp} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=vi}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=vbv}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=byp}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=32u l=32u m=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gP}
T {CCP: coupling MIM drawn as four 32u squares in parallel (6.16 pF; one 64u square was 6.15 pF, Magic's cap_cmim stops at 30u), ~35x the varactors' C: the gate's noise voltage at 1 MHz, 4kT/(R w^2 C^2), falls with C^2 (R3-7), and the gate takes nearly the whole tank swing, which widens the C-V step over vi (vco-ki)} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 0 0 0 {name=MVP l=0.3u w=2u ng=1 m=22 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=gP}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vi}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vi}
T {MVP: 22 x 2u/0.3u varactor, source and drain on vi: K_i ~ 580 MHz/V mean over 0.3-0.9 V; the large coupling capacitor lets the whole tank swing onto the gate, which widens the C-V step over vi (vco-ki, attempt 3)} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RSP w=0.5u l=9u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=gP}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=mP}
T {RSP: rppd 0.5u x 9u, 5 kOhm from the gate to mP: keeps the gate's RF swing off the bypass switch (m's ~65 fF is ~300 Ohm at 8 GHz, so ~20 mV remain there) and adds little noise (R_s w^2 C_m^2 << 1/RBP at 1 MHz)} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RBP w=0.5u l=38.08u model=rhigh body=vss b=95 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=mP}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=vbv}
T {RBP: rhigh 0.5u x 3.72 mm drawn as 96 stripes of 38.08u (b=95; the model's length (b+1) l + b (2 w_eff/kappa + ps) is 3.72 mm), 11 MOhm: RC ~ 69 us on the gate's ~6.3 pF puts the resistors' noise at 1 MHz > 6 dB below the tank's at every corner (R3-7, measured by bench/vco.py noise_figures; the cold corner is the tight one); fold it in layout} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MBP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l11 lab=bypn}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=vbv}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=vbv}
C {lab_pin.sym} 1620 30 0 0 {name=l14 lab=mP}
T {MBP: bypass PMOS 4u/0.5u across RBP: ~4 kOhm closed (gate at 0, V_GS = -vbv), so the gate settles in < 0.5 us; open at V_GS = 0 (gate at vbv) with V_DS ~ 0 at m, which sees little RF: no rectified leakage; L = 0.5u keeps its off conductance (hot) far below 1/RB{side}; |V_GS|, |V_GD| <= 1.2 V} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CCN model=cap_cmim w=32u l=32u m=4 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 2000 30 0 0 {name=l16 lab=gN}
T {CCN: coupling MIM drawn as four 32u squares in parallel (6.16 pF; one 64u square was 6.15 pF, Magic's cap_cmim stops at 30u), ~35x the varactors' C: the gate's noise voltage at 1 MHz, 4kT/(R w^2 C^2), falls with C^2 (R3-7), and the gate takes nearly the whole tank swing, which widens the C-V step over vi (vco-ki)} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 200 0 0 {name=MVN l=0.3u w=2u ng=1 m=22 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=gN}
C {lab_pin.sym} 20 200 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vi}
C {lab_pin.sym} 20 230 0 0 {name=l20 lab=vi}
T {MVN: 22 x 2u/0.3u varactor, source and drain on vi: K_i ~ 580 MHz/V mean over 0.3-0.9 V; the large coupling capacitor lets the whole tank swing onto the gate, which widens the C-V step over vi (vco-ki, attempt 3)} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RSN w=0.5u l=9u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=gN}
C {lab_pin.sym} 400 230 0 0 {name=l22 lab=mN}
T {RSN: rppd 0.5u x 9u, 5 kOhm from the gate to mN: keeps the gate's RF swing off the bypass switch (m's ~65 fF is ~300 Ohm at 8 GHz, so ~20 mV remain there) and adds little noise (R_s w^2 C_m^2 << 1/RBN at 1 MHz)} 440 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RBN w=0.5u l=38.08u model=rhigh body=vss b=95 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l23 lab=mN}
C {lab_pin.sym} 800 230 0 0 {name=l24 lab=vbv}
T {RBN: rhigh 0.5u x 3.72 mm drawn as 96 stripes of 38.08u (b=95; the model's length (b+1) l + b (2 w_eff/kappa + ps) is 3.72 mm), 11 MOhm: RC ~ 69 us on the gate's ~6.3 pF puts the resistors' noise at 1 MHz > 6 dB below the tank's at every corner (R3-7, measured by bench/vco.py noise_figures; the cold corner is the tight one); fold it in layout} 840 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MBN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l25 lab=bypn}
C {lab_pin.sym} 1220 200 0 0 {name=l26 lab=vbv}
C {lab_pin.sym} 1220 170 0 0 {name=l27 lab=vbv}
C {lab_pin.sym} 1220 230 0 0 {name=l28 lab=mN}
T {MBN: bypass PMOS 4u/0.5u across RBN: ~4 kOhm closed (gate at 0, V_GS = -vbv), so the gate settles in < 0.5 us; open at V_GS = 0 (gate at vbv) with V_DS ~ 0 at m, which sees little RF: no rectified leakage; L = 0.5u keeps its off conductance (hot) far below 1/RB{side}; |V_GS|, |V_GD| <= 1.2 V} 1240 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MIP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l29 lab=byp}
C {lab_pin.sym} 1620 200 0 0 {name=l30 lab=vbv}
C {lab_pin.sym} 1620 170 0 0 {name=l31 lab=vbv}
C {lab_pin.sym} 1620 230 0 0 {name=l32 lab=bypn}
T {MIP: inverter on vbv (the cell has no supply): bypn = vbv while byp is low, so the bypass PMOS sit at V_GS = 0; 0.5u/0.5u, static, drives two small gates} 1640 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MIN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l33 lab=byp}
C {lab_pin.sym} 2020 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2020 170 0 0 {name=l35 lab=bypn}
C {lab_pin.sym} 2020 230 0 0 {name=l36 lab=vss}
T {MIN: pulls bypn to 0 while byp is high (vdda): bypass PMOS closed at V_GS = -vbv} 2040 240 0 0 0.15 0.15 {}

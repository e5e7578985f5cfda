v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {MOS varactors of the integral path} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=vi}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=vbv}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gP}
T {CCP: 22u square coupling MIM, ~3x the varactor's Cmax so the tank sees most of its swing} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 0 0 0 {name=MVP l=0.3u w=2u ng=1 m=28 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=gP}
C {lab_pin.sym} 420 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vi}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vi}
T {MVP: 28 x 2u/0.3u varactor: band span >= +1.5 % at vi = 0.9 V (K_i ~ 540 MHz/V mean)} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RP w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=gP}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=vbv}
T {RP: rhigh ~27 kOhm: biases the varactor gate at vbv, >> 1/(w Cc) of ~40 Ohm} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCN model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=gN}
T {CCN: 22u square coupling MIM, ~3x the varactor's Cmax so the tank sees most of its swing} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 0 0 0 {name=MVN l=0.3u w=2u ng=1 m=28 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l11 lab=gN}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=vi}
C {lab_pin.sym} 1620 30 0 0 {name=l14 lab=vi}
T {MVN: 28 x 2u/0.3u varactor: band span >= +1.5 % at vi = 0.9 V (K_i ~ 540 MHz/V mean)} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=RN w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l15 lab=gN}
C {lab_pin.sym} 2000 30 0 0 {name=l16 lab=vbv}
T {RN: rhigh ~27 kOhm: biases the varactor gate at vbv, >> 1/(w Cc) of ~40 Ohm} 2040 40 0 0 0.15 0.15 {}

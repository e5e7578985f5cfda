* divider: the PLL's divide-by-32 feedback (fb = ip/32, 250 MHz at 8 GHz) and the band-search
* tap (fb/4, 62.5 MHz), all on vddd.
*   ip, in   VCO outputs (common mode vddv = 1.0 V, ~0.4 V peak a side); AC-coupled inside each CML /2
*   ib1, ib2 50 uA each from bias_cgm, sourced into the diode of each CML stage
.subckt divider ip in fb tap ib1 ib2 vddd vss
* CML /2 #1: 8 GHz in, 4 GHz out (d2p, d2n); its own cell, sized for 1.1x the VCO's reach (R3-1)
xc1 ip in d2p d2n ib1 vddd vss cml_div2_in
* CML /2 #2: 4 GHz in, 2 GHz out (d4p, d4n), AC-coupled to #1's outputs
xc2 d2p d2n d4p d4n ib2 vddd vss cml_div2
* CML to rail-to-rail CMOS, 2 GHz
xcc d4p d4n d4 vddd vss cml2cmos
* three TSPC /2: 2 GHz -> 1 GHz -> 500 MHz -> 250 MHz = fb
xt1 d4 d8 d8b vddd vss tspc_div2
xt2 d8 d16 d16b vddd vss tspc_div2
xt3 d16 fb fbb vddd vss tspc_div2
* tap: two more TSPC /2 from fb, 125 MHz then 62.5 MHz
xt4 fb d64 d64b vddd vss tspc_div2
xt5 d64 tap tapb vddd vss tspc_div2
.ends divider

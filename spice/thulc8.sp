* thulc8: the whole PLL, hand-written above its leaf cells (architecture: Block diagram).
* Ports: the outside reference and supply, the logic's controls (0 / vdda levels) and its
* status inputs; the sampler's input and hold nodes. The logic itself (SystemVerilog) is not
* instantiated here: in the transistor loop bench its outputs are sources.
.subckt thulc8 ref vdda vss
+ b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0
+ en_bias fast byp en_ldo_v en_ldo_d en_cp hold_vi
+ clk tap phase_ok vi_lo vi_hi pgood_v pgood_d refs_ready
+ sin shold
* bias: constant-gm currents for the tails and regulators; pump currents as vref/R
xbias vdda vss en_bias vref ib_vco ib_d1 ib_d2 ib_ob ib_lv ib_ld ip ii bias_cgm
* references: filtered vref for both regulators, vmid (Rp's return) and vbv (varactor bias)
xrefs vdda vddd fast vref vmid vbv refs_ready vss vrefs
* regulators: vddv for the VCO core and output buffer, vddd for dividers, detector and windows
xldov vdda vref vddv ib_lv en_ldo_v pgood_v vss ldo
xldod vdda vref vddd ib_ld en_ldo_d pgood_d vss ldo
* oscillator (spice/vco.sp) and the /32 divider with its /4 tap (spice/divider.sp)
xvco outp outn vp vi vbv b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 ib_vco byp vddv vss vco
xdiv outp outn fb tap_d ib_d1 ib_d2 vddd vss divider
* the tap reaches the logic at vdda levels, and stays low while vddd is off (R3-6)
xlutap tap_d tap vddd vdda vss lvl_up
* reference receivers: refbuf on vddd for the detector, refbuf_a on vdda for the logic clock,
* which a TSPC /2 on vdda makes (design review DR-1: never from vddd, never gated)
xrb ref refd vddd vss refbuf
xrba ref refa vdda vss refbuf_a
xclk refa clk clkb vdda vss tspc_div2
* detector, pumps and loop filter (Rp, Cr inside cp_p; Cint inside cp_i)
xpfd refd fb up upb dn dnb vddd vss pfd
xcpp up upb dn dnb en_cp vp vmid ip vdda vss cp_p
xcpi up upb dn dnb en_cp hold_vi vi vmid ii vdda vss cp_i
* status for the logic: vi window (centring, drift) and the lock window
xviw vi vddd vss vi_lo_d vi_hi_d viwin
xlw up dn refd phase_ok_d vddd vss lockwin
* their outputs are vddd levels: shifted to vdda for the logic (design review R3-6), low while vddd is off
xluok phase_ok_d phase_ok vddd vdda vss lvl_up
xlulo vi_lo_d vi_lo vddd vdda vss lvl_up
xluhi vi_hi_d vi_hi vddd vdda vss lvl_up
* output buffer, AC-coupled to the sampling switches (DR-7), whose gates it biases from a replica
* of the switch, not from vref (R3-5, R3-18; sgvb is that bias, a monitor); one sampler a side
xob outp outn sgp sgn ib_ob sgvb vddv vss outbuf
xsp sgp sin shold vss sampler
xsn sgn sin sholdn vss sampler
.ends thulc8

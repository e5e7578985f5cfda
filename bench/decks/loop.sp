thulc8 transistor loop: the whole PLL at the corner, started near lock
* Sources only: the 1.2 V supply, the 250 MHz reference (the behavioural loop's stimulus), and
* the logic's outputs held as a locked loop holds them (every block enabled, vi not held, the
* pumps enabled). The band code, the tail code and the starting vi are the bench's choice from
* the VCO's curve measured at this corner; bench/loop.py sets them (the last .param wins).
* Start: the reference's first edge comes at tref0 and the pumps are enabled at tcp0, after
* it; before that the VCO and divider run free with vp at vmid and vi held on Cint.
.param code=64 tcode=16 fref=250e6 tref0=1n tcp0=2n
vdda vdda 0 {vdd}
vrefin ref 0 pulse(0 {vdd} {tref0} 20p 20p {0.5/fref-20p} {1/fref})
* bank and tail codes at vdda levels, bit k = floor(code/2^k) mod 2
vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vt4 t4 0 {vdd*(floor(tcode/16)-2*floor(tcode/32))}
vt3 t3 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
vt2 t2 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
vt1 t1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
vt0 t0 0 {vdd*(tcode-2*floor(tcode/2))}
* the logic's enables as in the locked state
ven_bias en_bias 0 {vdd}
vfast fast 0 0
vbyp byp 0 0
ven_ldo_v en_ldo_v 0 {vdd}
ven_ldo_d en_ldo_d 0 {vdd}
ven_cp en_cp 0 pulse(0 {vdd} {tcp0} 50p 50p 1 2)
vhold hold_vi 0 0
* the data converter's input at the sampler: a quiet mid-level
vsin sin 0 0.3
xtop ref vdda 0 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0
+ en_bias fast byp en_ldo_v en_ldo_d en_cp hold_vi
+ clk tap phase_ok vi_lo vi_hi pgood_v pgood_d refs_ready sin shold thulc8

thulc8 transistor loop: the whole PLL at the corner, started in lock
* Run 2 of the architecture's loop runs (design review R3-3, R3-15): every block as transistors
* (spice/thulc8.sp), the coils as pi models; sources for the supply, the reference and the
* logic's outputs held as a locked loop holds them. bench/loop.py sets the band code, the tail
* code and vi (bisected on this same deck with the reference held low and the pumps off, so
* that the VCO runs at 32 f_ref with its regulator, references, bias and loads), and the
* reference's first edge tref0 on a feedback edge of that run (the last .param wins).
* Start: before tref0 the VCO and divider run free with vp at vmid and vi held on C_int; the
* pumps are enabled at tcp0, after the first reference edge. The reference edge moves by dstep1
* after n1 edges and by dstep2 more after n2 more.
.param code=64 tcode=16 fref=250e6 tref0=1n tcp0=2n hold=0 refon=1
.param n1=1 dstep1=0 n2=1 dstep2=0
vdda vdda 0 {vdd}
* reference: a 1.2 V square of 80 ps edges from a 50 Ohm generator, its first rising edge
* crossing half-way at tref0 (never, when tref0 lies beyond the run); n1 edges, then n2 edges moved
* by dstep1, then the rest moved by dstep1 + dstep2 (PULSE sources in series, each stopped after
* its count). PULSE corners are breakpoints, so the time step lands on every reference edge.
vgen1 refg refg2 pulse(0 {vdd} {tref0-40p} 80p 80p {0.5/fref-80p} {1/fref} {n1})
vgen2 refg2 refg3 pulse(0 {vdd} {tref0-40p+n1/fref+dstep1} 80p 80p {0.5/fref-80p} {1/fref} {n2})
vgen3 refg3 0 pulse(0 {vdd} {tref0-40p+(n1+n2)/fref+dstep1+dstep2} 80p 80p {0.5/fref-80p} {1/fref})
* refon=0: the generator into a 50 Ohm dummy, nothing at the pin (the same breakpoints, so the
* same time steps as a run with the reference)
rgen refg ref {refon ? 50 : 1e12}
rdum refg 0 {refon ? 1e12 : 50}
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
* hold=1: vi held, as during the band search
vhold hold_vi 0 {hold*vdd}
* the data converter's input at the sampler: a quiet mid-level
vsin sin 0 0.3
xtop ref vdda 0 b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0
+ en_bias fast byp en_ldo_v en_ldo_d en_cp hold_vi
+ clk tap phase_ok vi_lo vi_hi pgood_v pgood_d refs_ready sin shold thulc8

vco_tank: the tank's parallel resistance Rp (differential) at its resonance, pair biased but open loop
* The VCO with its pair's gates held at vddv by ideal sources (the pair conducts its DC tail
* current but gives no feedback) and a differential 1 A AC current into outp/outn: |Z| at its peak
* is Rp, the loss the pair's gm must beat (start-up: gm > 2/Rp, the paper's eq. (1)).
* bench/vco.py rewrites the .param line marked "knobs".
.param code=64 vival=0.6 vpval=0.6 vbvval=1.0 vddvval=1.0 tailcode=8 fstart=5e9 fstop=12e9
* knobs
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}
.param t0={floor(tailcode/1)-2*floor(tailcode/2)} t1={floor(tailcode/2)-2*floor(tailcode/4)}
.param t2={floor(tailcode/4)-2*floor(tailcode/8)} t3={floor(tailcode/8)-2*floor(tailcode/16)}
.param t4={floor(tailcode/16)-2*floor(tailcode/32)}

* the VCO's cells as spice/vco.sp has them, with the pair opened at its gates
xlm outp outn vddv coil_main
xm1 outp gq tail 0 sg13_lv_nmos w=96u l=0.13u ng=48 m=1
xm2 outn gq tail 0 sg13_lv_nmos w=96u l=0.13u ng=48 m=1
vgq gq 0 {vddvval}
cwp outp 0 10f
cwn outn 0 10f
xlt x tail coil_tail
xtb tail t4 t3 t2 t1 t0 vddv 0 vco_tailbank
* byp = 0: the bypass open, as in operation (the DC point is the same either way)
xts x ib 0 0 vco_tailsrc
xbank outp outn b6 b5 b4 b3 b2 b1 b0 vddv 0 vco_bank
xvp outp outn vp vbv 0 0 vco_varp
xvi outp outn vi vbv 0 0 vco_vari
* the next stages a side (the divider's first CML /2 with the rest of its chain, outbuf with its
* samplers) as their large-signal equivalent at the tank's frequency and swing: capacitance cld
* and loss rld, measured on the cells at the corner by vco_load.sp (bench/vco.py writes them;
* the defaults are tt's). rld returns to the coil's centre tap, so it carries no DC.
.param cld=84.4f rld=3.09k
cldp outp 0 {cld}
cldn outn 0 {cld}
rldp outp vddv {rld}
rldn outn vddv {rld}

vddv vddv 0 {vddvval}
vp vp 0 {vpval}
vi vi 0 {vival}
vbv vbv 0 {vbvval}
iib 0 ib 50u
vb0 b0 0 {b0*vdd}
vb1 b1 0 {b1*vdd}
vb2 b2 0 {b2*vdd}
vb3 b3 0 {b3*vdd}
vb4 b4 0 {b4*vdd}
vb5 b5 0 {b5*vdd}
vb6 b6 0 {b6*vdd}
vt0 t0 0 {t0*vdd}
vt1 t1 0 {t1*vdd}
vt2 t2 0 {t2*vdd}
vt3 t3 0 {t3*vdd}
vt4 t4 0 {t4*vdd}
iacp 0 outp dc 0 ac 1
iacn outn 0 dc 0 ac 1

.ac lin 1401 {fstart} {fstop}
.control
set num_threads=1
run
let z = mag(v(outp) - v(outn))
meas ac vco_rp_ohm max z

echo "vco_rp_ohm = $&vco_rp_ohm"
* the pair's small-signal gm (each device) at its DC bias
op
let gmp = @n.xm1.nsg13_lv_nmos[gm]
let gmp = gmp*1e3
echo "vco_gm_ms = $&gmp"
let gdsp = @n.xm1.nsg13_lv_nmos[gds]*1e3
echo "vco_gds_ms = $&gdsp"
let idp = @n.xm1.nsg13_lv_nmos[ids]*1e3
echo "vco_id_ma = $&idp"
.endc
.end

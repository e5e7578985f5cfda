vco_tailres: the tail node's resonance against the tail-bank code (target 2*f0)
* The VCO's cells as spice/vco.sp has them, the pair itself (its gates cross-coupled), at its DC
* point, and an AC current into the tail node: the peak of |Z(tail)| is the tail filter's
* resonance. Each tail code 0..31 is one AC run, printed as vco_tailres_hz_CODE = frequency of the
* peak. The pair ties the tail to the main tank's common mode, so the two resonate as one; a peak
* at either end of the 10-26 GHz sweep has left the filter's range.
.param code=64 vival=0.6 vpval=0.6 vbvval=1.0 vddvval=1.0
* knobs
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

xlm outp outn vddv coil_main
xpair outp outn tail 0 vco_pair
xwp outp 0 cparasitic C=10f
xwn outn 0 cparasitic C=10f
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
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
iact 0 tail dc 0 ac 1

.control
set num_threads=1
let vl = 1.2
let k = 0
while k < 32
  let c = k
  let t0v = vl*(c - 2*floor(c/2))
  let c = floor(c/2)
  let t1v = vl*(c - 2*floor(c/2))
  let c = floor(c/2)
  let t2v = vl*(c - 2*floor(c/2))
  let c = floor(c/2)
  let t3v = vl*(c - 2*floor(c/2))
  let c = floor(c/2)
  let t4v = vl*(c - 2*floor(c/2))
  alter vt0 dc = $&t0v
  alter vt1 dc = $&t1v
  alter vt2 dc = $&t2v
  alter vt3 dc = $&t3v
  alter vt4 dc = $&t4v
  ac lin 641 10e9 26e9
  let zt = mag(v(tail))
  * the frequency of the largest |Z|: mean of frequency over the points at the maximum
  let zmx = vecmax(zt)
  let atmx = zt ge zmx
  let fres = mean(real(frequency)*atmx)*length(zt)/mean(atmx)/length(zt)
  echo "vco_tailres_hz_$&k = $&fres"
  destroy
  let k = k + 1
end
.endc
.end

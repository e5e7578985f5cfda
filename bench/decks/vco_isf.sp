vco_isf: impulse sensitivity of the tank and tail nodes from small charge kicks in one transient
* The VCO's cells one by one, as spice/vco.sp connects them, so that the tail node can be kicked and
* each varactor set has its own vbv source. One band code, vi and vp; bench/vco.py rewrites the
* .param line marked "knobs" (t0 is the period that bench/vco.py measured at this band).
* A kick is a 4 ps current pulse of charge qk. They come every (mk + 1/nk) periods, so kick k lands
* k/nk of a period later in the cycle than kick 0: nk kicks walk once through the cycle.
* Runs, all from the same operating point and with the same breakpoints:
*   0  kicks of zero charge (the reference);  1  kicks into outp;  2  kicks of 2 qk into the tail node.
* Each run prints the rising zero crossings of outp - outn after tstart - 4 t0 ("isf_zc run n dt_fs");
* bench/vco.py turns the differences into phase steps, kick by kick (isf_steps()). The reference
* also prints outp, outn and tail at 16 points of one cycle ("isf_pt") for vco_pnoise.sp.
* Then two short runs, with vbv of one varactor set raised by dvbv, and the reference at vbv print
* the frequencies ("isf_fvbv") for each set's df/dvbv: the gates' frequency sensitivity, through which
* the noise of their bias resistors acts.
.param code=64 vival=0.6 vpval=0.6 vbvval=1.0 vddvval=1.0 tailcode=0 t0=125p nk=16 mk=8 tstart=4n qk=4f dvbv=0.02
* knobs
* bit k of a code, 0 or 1 (the band code's b0..b6 and the tail code's t0..t4)
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.param per={(mk + 1/nk)*t0}
.param ka=0 kt=0 ia={qk/4p}

* the VCO as spice/vco.sp has it (byp = 0: the bypass open, as in operation)
xlm outp outn vddv coil_main
xpair outp outn tail 0 vco_pair
xlt x tail coil_tail
xtb tail t4 t3 t2 t1 t0 vddv 0 vco_tailbank
xts x ib 0 0 vco_tailsrc
xbank outp outn b6 b5 b4 b3 b2 b1 b0 vddv 0 vco_bank
xvp outp outn vp vbvp 0 0 vco_varp
xvi outp outn vi vbvi 0 0 vco_vari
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
vbvp vbvp 0 {vbvval}
vbvi vbvi 0 {vbvval}
iib 0 ib 50u
vb0 b0 0 {bit(code, 0)*vdd}
vb1 b1 0 {bit(code, 1)*vdd}
vb2 b2 0 {bit(code, 2)*vdd}
vb3 b3 0 {bit(code, 3)*vdd}
vb4 b4 0 {bit(code, 4)*vdd}
vb5 b5 0 {bit(code, 5)*vdd}
vb6 b6 0 {bit(code, 6)*vdd}
vt0 t0 0 {bit(tailcode, 0)*vdd}
vt1 t1 0 {bit(tailcode, 1)*vdd}
vt2 t2 0 {bit(tailcode, 2)*vdd}
vt3 t3 0 {bit(tailcode, 3)*vdd}
vt4 t4 0 {bit(tailcode, 4)*vdd}

* start: 50 fC into outp at 10 ps (1 mA for 50 ps), ~30 mV
istart 0 outp pulse(0 1m 10p 10p 10p 40p)
* the kicks: 1 ps edges, 3 ps flat, charge ia * 4 ps = qk; ka, kt scale them (0 in the reference)
ikp 0 outp pulse(0 {ka*ia} {tstart} 1p 1p 3p {per})
ikt 0 tail pulse(0 {kt*ia} {tstart} 1p 1p 3p {per})
.options method=trap

.control
set num_threads=1
* control knobs: the same values as t0, nk, mk, tstart, vbvval, dvbv of the .param line
* (bench/vco.py writes both; names unlike the deck's nodes, whose vectors would shadow them)
let tper = 125e-12
let nkick = 16
let mkick = 8
let tstart = 4e-9
let vbv0 = 1.0
let dvbv = 0.02
let per = (mkick + 1/nkick)*tper
let tend = tstart + nkick*per + 3*tper
let nzc = nkick*mkick + 6
let tfrom = tstart - 4*tper
* run 0: reference (kicks of zero charge); run 1: kicks into outp; run 2: into the tail (2 qk)
let r = 0
while r < 3
  if r = 1
    alterparam ka = 1
  end
  if r = 2
    alterparam ka = 0
    alterparam kt = 2
  end
  reset
  tran 2p $&tend 0 2p
  let vd = v(outp) - v(outn)
  let n = 1
  while n <= nzc
    meas tran zc when vd=0 rise=$&n td=$&tfrom
    * printed as the offset in fs from tfrom + (n - 1) tper (echo keeps 6 digits)
    let dzc = (zc - tfrom - (n - 1)*tper)*1e15
    echo "isf_zc $&r $&n $&dzc"
    let n = n + 1
  end
  if r = 0
    * the frequency at vbv for the gates' sensitivity below, over the window of its runs (kicks of
    * zero charge here, as there: the same start and time steps)
    meas tran ta when vd=0 rise=1 td=3.5n
    meas tran tb when vd=0 rise=9 td=3.5n
    let dfk = (8/(tb - ta) - 1/tper)/1e3
    echo "isf_fvbv 0 $&dfk"
    * the tank and tail voltages at 16 points of one cycle, for the frozen-point .noise
    * (vco_pnoise.sp); the cycle starts at the first rising crossing of outp - outn after tfrom
    meas tran tc when vd=0 rise=1 td=$&tfrom
    let dtc = (tc - tfrom)*1e15
    echo "isf_tc $&dtc"
    let k = 0
    while k < 16
      let tk = tc + k*tper/16
      meas tran vpk find v(outp) at=$&tk
      meas tran vnk find v(outn) at=$&tk
      meas tran vtk find v(tail) at=$&tk
      echo "isf_pt $&k $&vpk $&vnk $&vtk"
      let k = k + 1
    end
  end
  destroy
  let r = r + 1
end
* the gates' frequency sensitivity: vbv of one set raised by dvbv from the start (its DC point);
* s = 0, at vbv, is the reference run's (above)
alterparam kt = 0
reset
let vbvhi = vbv0 + dvbv
let s = 1
while s < 3
  if s = 1
    alter vbvp dc = $&vbvhi
  end
  if s = 2
    alter vbvp dc = $&vbv0
    alter vbvi dc = $&vbvhi
  end
  tran 2p 5n 0 2p
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=3.5n
  meas tran tb when vd=0 rise=9 td=3.5n
  let f = 8/(tb - ta)
  * printed in kHz from 1/tper (echo keeps 6 digits); bench/vco.py takes the differences
  let dfk = (f - 1/tper)/1e3
  echo "isf_fvbv $&s $&dfk"
  destroy
  let s = s + 1
end
.endc
.end

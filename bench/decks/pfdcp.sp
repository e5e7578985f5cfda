pfdcp: detector, pumps, loop filter, bias and references with the VCO's gain, one mismatch sample
* Read by bench/pfdcp.py, which turns what this deck prints into spur_dbc, static_phase_ps and
* cp_offset_ps_per_v. The sample is the header's (.option seed, the kit's *_mismatch sections).
*
* The chip's own drivers make the detector's edges (review R3-4): the outside 1.2 V reference
* (80 ps edges, 50 ohm) through refbuf on vddd, and fb from the last TSPC /2 of the divider,
* clocked at 500 MHz (60 ps edges, 50 ohm), loaded by the tap's TSPC as on the chip.
* Pumps, their filters (Rp, Cr in cp_p; Cint in cp_i), bias_cgm and vrefs are transistors;
* lockwin loads UP, DN and the buffered reference, viwin and the VCO's varactors load vi and vp.
*
* vp and vi are held by sources at their locked DC levels (vp at vmid, vi at 0.3, 0.6, 0.9 V): a
* held node's source current is the current that the node's impedance would turn into its ripple
* (Norton), so the ripple at f_ref is that current's f_ref component times the node impedance,
* measured here by AC at f_ref with the VCO and viwin in place. vi's source current over one
* reference cycle is the integral pump's net charge; the static phase is where it is zero.
*
* Knobs: bench/pfdcp.py rewrites the .param line marked "knobs" (the vdda the run takes, for the
* offset per volt of vdda; the phase shifts of the two transient runs at each vi).
.param vdda_v={vdd} sha=-20p shb=20p fref=250e6
* knobs
.param tref=1n tcyc={1/fref}

* ---- supplies: vdda outside (1.2 V +-5 %), vddd and vddv from the regulators (ideal here)
vvdda vdda 0 {vdda_v}
vvddd vddd 0 1.0
vvddv vddv 0 1.0
* the sequencer's levels in lock: bias and pumps enabled, refs filtered, hold off, bypass open
ven en 0 {vdda_v}
vfast fast 0 0
vhold hold 0 0
vbyp byp 0 0

* ---- bias and references (transistors): pump currents ip, ii as vref/R; vmid, vbv
xbias vdda 0 en vref ib_vco ib_d1 ib_d2 ib_ob ib_lv ib_ld ip ii bias_cgm
* the other bias outputs into their loads' diode level (about 0.6 V below vdda, as a PMOS diode)
vbl ibl 0 {vdda_v - 0.6}
rb1 ib_d1 ibl 1k
rb2 ib_d2 ibl 1k
rb3 ib_ob ibl 1k
rb4 ib_lv ibl 1k
rb5 ib_ld ibl 1k
xrefs vdda vddd fast vref vmid vbv ready 0 vrefs

* ---- drivers: reference receiver (and refbuf_a, the other load on the pin), fb from a TSPC /2
vrefin refin 0 pulse(0 {vdda_v} {tref} 80p 80p {tcyc/2-80p} {tcyc})
rref refin ref 50
xrb ref refd vddd 0 refbuf
xrba ref refa vdda 0 refbuf_a
* fb's TSPC: clocked at 2 f_ref; its clock is shifted by sh (alter in .control) to set the phase
vck ckin 0 pulse(0 1.0 {tref} 60p 60p {tcyc/4-60p} {tcyc/2})
rck ckin ck 50
xfd ck fb fbb vddd 0 tspc_div2
* z high at the start: fb rises at the first clock edge, then every second one
.ic v(xfd.z)=1.0
* the tap's TSPC, fb's other load on the chip
xtap fb tp tpb vddd 0 tspc_div2

* ---- detector, pumps with their filters, windows
xpfd refd fb up upb dn dnb vddd 0 pfd
xcpp up upb dn dnb en vp vmid ip vdda 0 cp_p
xcpi up upb dn dnb en hold vi vmid ii vdda 0 cp_i
xlw up dn refd phase_ok vddd 0 lockwin
xviw vi vddd 0 vi_lo vi_hi viwin
* vp and vi held at their locked levels (vp re-set to vmid's operating point in .control)
vvp vp 0 0.6
vvi vi 0 0.6

* ---- the VCO, for its gain and as the load of vp and vi. Its tail current comes through rib,
* opened (1 Tohm) during the transients so that the tank stays at rest; bank code by bisection.
rib ib_vco ibv 1
xvco outp outn vp vi vbv b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 ibv byp vddv 0 vco
* the divider's and the output buffer's inputs, ~20 fF a side
cldp outp 0 20f
cldn outn 0 20f
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
* 1 A differential AC current into the tank: its resonance is where Im(Y) = 0
iacp 0 outp dc 0 ac 0
iacn outn 0 dc 0 ac 0

.options method=trap
.control
set num_threads=1
* Values kept across analyses live in the const plot (each analysis makes a new current plot);
* their names start with p_ so that no node's vector of the current plot hides them.
setplot const
let p_vv = 0
let p_lo = 0
let p_hi = 0
let p_fa = 0
let p_fref = 250e6
let p_tcyc = 1/p_fref
let p_w = 2*pi*p_fref
let p_vdda = @vvdda[dc]
let p_vm = 0
let p_band = 0
let p_wbit = 64
let p_k = 0
let p_dv = 0.025
let p_sh = vector(2)
let p_sh[0] = -20e-12
let p_sh[1] = 20e-12
* the measured cycle: the fifth reference cycle, from 0.5 ns before its edge; the fourth before it
let p_t0 = 4*p_tcyc + 1e-9 - 0.5e-9
let p_t1 = p_t0 + p_tcyc
let p_tp = p_t0 - p_tcyc

* ---- 1. operating point: vp held where vmid sits
op
let const.p_vm = v(vmid)
alter vvp dc = $&p_vm
echo "vmid_v = $&p_vm"
let vbvop = v(vbv)
echo "vbv_v = $&vbvop"

* ---- 2. node admittances at f_ref (1 V AC on the holding source: Y = -I)
alter @vvp[acmag] = 1
ac lin 1 $&p_fref $&p_fref
let yp = -i(vvp)
let yp_re = real(yp)
let yp_im = imag(yp)
echo "yvp_re = $&yp_re"
echo "yvp_im = $&yp_im"
alter @vvp[acmag] = 0
alter @vvi[acmag] = 1
foreach tag 03 06 09
 let vv = $tag/10
 alter vvi dc = $&vv
 ac lin 1 $&p_fref $&p_fref
 let yi = -i(vvi)
 let yi_re = real(yi)
 let yi_im = imag(yi)
 echo "yvi_re_$tag = $&yi_re"
 echo "yvi_im_$tag = $&yi_im"
end
alter @vvi[acmag] = 0

* ---- 3. the VCO's gain: the tank's resonance (Im Y = 0), pair biased, against vp and vi
alter @iacp[acmag] = 1
alter @iacn[acmag] = 1
* band: the largest code whose resonance at vi = 0.6 V is still at or above 8 GHz, MSB first
alter vvi dc = 0.6
foreach b 6 5 4 3 2 1 0
 alter vb$b dc = $&p_vdda
 ac lin 101 6e9 11e9
 let bt = imag(1/(v(outp) - v(outn)))
 meas ac fres when bt=0
 if fres < 8e9
  alter vb$b dc = 0
 else
  let const.p_band = p_band + p_wbit
 end
 let const.p_wbit = p_wbit/2
end
echo "vco_code = $&p_band"
* gains: central differences of 2 p_dv, the resonance read in 4 MHz steps near 8 GHz
foreach tag 03 06 09
 let const.p_vv = $tag/10
 alter vvi dc = $&p_vv
 foreach node vvp vvi
  if $node eq vvp
   let const.p_lo = p_vm - p_dv
   let const.p_hi = p_vm + p_dv
  else
   let const.p_lo = p_vv - p_dv
   let const.p_hi = p_vv + p_dv
  end
  alter $node dc = $&p_lo
  ac lin 301 7.4e9 8.6e9
  let bt = imag(1/(v(outp) - v(outn)))
  meas ac fa when bt=0
  let const.p_fa = fa
  alter $node dc = $&p_hi
  ac lin 301 7.4e9 8.6e9
  let bt = imag(1/(v(outp) - v(outn)))
  meas ac fb when bt=0
  let kk = (fb - p_fa)/(2*p_dv)
  let f0 = (fb + p_fa)/2
  echo "k_hz_per_v_$node$tag = $&kk"
  echo "fres_hz_$node$tag = $&f0"
 end
 alter vvp dc = $&p_vm
 alter vvi dc = $&p_vv
end
alter @iacp[acmag] = 0
alter @iacn[acmag] = 0

* ---- 4. transients: at each vi two phases; the fifth reference cycle is measured (the fourth
* too, to show that it has settled). The VCO's tail is opened so that the tank stays at rest.
alter rib 1e12
foreach tag 03 06 09
 let vv = $tag/10
 alter vvi dc = $&vv
 let const.p_k = 0
 foreach ph a b
  let tck = 1e-9 + p_sh[p_k]
  alter @vck[pulse] = [ 0 1.0 $&tck 60p 60p 0.94n 2n ]
  tran 10p 20.6n
  meas tran tr when v(refd)=0.5 rise=1 td=$&p_t0
  meas tran tf when v(fb)=0.5 rise=1 td=$&p_t0
  let phi = (tf - tr)*1e12
  echo "phi_ps_$tag$ph = $&phi"
  meas tran qi integ i(vvi) from=$&p_t0 to=$&p_t1
  meas tran qprev integ i(vvi) from=$&p_tp to=$&p_t0
  let qfc = qi*1e15
  let qpfc = qprev*1e15
  echo "qi_fc_$tag$ph = $&qfc"
  echo "qi_prev_fc_$tag$ph = $&qpfc"
  foreach node vvp vvi
   let c = i($node)*cos(p_w*time)
   let s = -i($node)*sin(p_w*time)
   meas tran a1 integ c from=$&p_t0 to=$&p_t1
   meas tran b1 integ s from=$&p_t0 to=$&p_t1
   let ire = 2*a1/p_tcyc*1e6
   let iim = 2*b1/p_tcyc*1e6
   echo "i1_re_ua_$node$tag$ph = $&ire"
   echo "i1_im_ua_$node$tag$ph = $&iim"
  end
  let const.p_k = p_k + 1
 end
end
.endc
.end

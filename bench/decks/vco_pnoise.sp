vco_pnoise: the VCO's noise currents at frozen points of its cycle, weighted by the impulse sensitivity
* The VCO's cells one by one, as spice/vco.sp connects them (byp = 0: bypass open, as in operation).
* At each of 16 points k of one cycle (from vco_isf.sp's reference run) sources hold outp, outn and
* the tail node at their voltages there; every other node finds its operating point. The noise
* currents into those sources, weighted by each node's impulse sensitivity h (rad/pC, vco_isf.sp),
* sum in y = hp*i(vfp) + hn*i(vfn) + ht*i(vft): its density, squared and averaged over the cycle, is
* the white part of d(phase)/dt (Hajimiri and Lee: Gamma_rms^2 i^2 / q_max^2, h = Gamma/q_max), read
* at f0, and at 2 f0 for the devices behind the tail node, whose h repeats twice a cycle; at the low
* offsets the pair's and the tail's flicker enter through the cycle's mean of h (bench/vco.py groups
* the printed devices by source and signs each point). Then, at the DC point (outp = outn = vddv,
* tail at its mean): the varactor gates' noise voltage, the tail current's noise with its filter in
* and bypassed, the filter's transfer from ib to the tail current (its corner, R3-8) and the gates'
* filter of vbv. ib comes from a 1:1 PMOS mirror of bias_cgm's output unit (4u/1u x 5) on vdda, so
* that ib's own noise is there. bench/vco.py rewrites the .param line and the control knobs.
.param code=64 vival=0.6 vpval=0.6 vbvval=1.0 vddvval=1.0 tailcode=0
* knobs
* bit k of a code, 0 or 1 (the band code's b0..b6 and the tail code's t0..t4)
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

xlm outp outn vddv coil_main
xpair outp outn tail 0 vco_pair
xlt x tail coil_tail
xtb tail t4 t3 t2 t1 t0 vddv 0 vco_tailbank
* the tail source's output through a sense source (the tail current for the filter's transfer)
xts xs ib bypt 0 vco_tailsrc
vsx xs x 0
hsx ysx 0 vsx 1
vbypt bypt 0 0
xbank outp outn b6 b5 b4 b3 b2 b1 b0 vddv 0 vco_bank
xvp outp outn vp vbv 0 0 vco_varp
xvi outp outn vi vbv 0 0 vco_vari
* the next stages a side as their large-signal equivalent at the tank's frequency and swing, as in
* vco_tran.sp (cld, rld: vco_load.sp's at the corner, written by bench/vco.py; the defaults are tt's);
* here rldp and rldn's thermal noise stands for the cells' loss noise (bench/vco.py's 'load' source)
.param cld=84.4f rld=3.09k
cldp outp 0 {cld}
cldn outn 0 {cld}
rldp outp vddv {rld}
rldn outn vddv {rld}

* ib = 50 uA from a PMOS mirror like bias_cgm's output; iac drives the filter's transfer
vdda vdda 0 {vdd}
iref ibr 0 50u
xmr ibr ibr vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=5
xmo ib ibr vdda vdda sg13_lv_pmos w=4u l=1u ng=1 m=5
iac 0 ib dc 0 ac 0

vddv vddv 0 {vddvval}
vp vp 0 {vpval}
vi vi 0 {vival}
vbv vbv 0 dc {vbvval} ac 0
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

* the frozen point: tank and tail held; y sums their currents weighted by h in rad/pC, so that
* d(phase)/dt = 1e12 * y rad/s
vfp outp 0 1.0
vfn outn 0 1.0
vft tail 0 0.4
hyp y m1 vfp 1
hyn m1 m2 vfn 1
hyt m2 0 vft 1
* .noise wants an input source; this one is not connected to the VCO
vin nin 0 dc 0 ac 1
rin nin 0 1

.control
set num_threads=1
* control knobs (bench/vco.py writes them): the carrier f0, the 16 points' voltages (V) and
* impulse sensitivities (rad/pC, the gains of hyp, hyn, hyt), the tail node's mean voltage
compose vpv values 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0
compose vnv values 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0
compose vtv values 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4
compose hpv values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose hnv values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose htv values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let fzero = 8e9
let vtdc = 0.4
let vddvdc = 1.0
let vbyph = 1.2
* offsets for the low-frequency (flicker) part and the gates' noise
compose flo values 1e4 1e5 1e6 1e7
let k = 0
while k < 16
  let a = vpv[k]
  alter vfp dc = $&a
  let a = vnv[k]
  alter vfn dc = $&a
  let a = vtv[k]
  alter vft dc = $&a
  let ga = hpv[k]
  let gb = hnv[k]
  let gc = htv[k]
  alter hyp gain = $&ga
  alter hyn gain = $&gb
  alter hyt gain = $&gc
  echo "pn_gains $&k $&ga $&gb $&gc"
  * the white part at the carrier (m = 1): every device; and at 2 f0 (m = 2), where the tail node's
  * sensitivity lives (bench/vco.py reads the devices behind the tail node there)
  let m = 1
  while m <= 2
    let fw = m*fzero
    noise v(y) vin lin 1 $&fw $&fw 1
    setplot noise1
    echo "pn_point $&k $&fw"
    print all
    destroy all
    let m = m + 1
  end
  * the flicker part at the offsets: the pair and the tail source (the devices with DC current)
  let j = 0
  while j < 4
    let fl = flo[j]
    noise v(y) vin lin 1 $&fl $&fl 1
    setplot noise1
    echo "pn_point $&k $&fl"
    print onoise_n.xpair.xm1.nsg13_lv_nmos onoise_n.xpair.xm2.nsg13_lv_nmos
    print onoise_n.xts.xm1.nsg13_lv_nmos onoise_n.xts.xm2.nsg13_lv_nmos onoise_n.xts.xms.nsg13_lv_nmos
    print onoise_n.xts.xrf.nr1 onoise_n.xmr.nsg13_lv_pmos onoise_n.xmo.nsg13_lv_pmos
    destroy all
    let j = j + 1
  end
  let k = k + 1
end
* at the DC point: the varactor gates' noise voltage (P side; N is its mirror image), and R3-8: the
* tail current's noise density with the mirror-gate filter in (byp low) and bypassed (byp high, as
* at start-up: ib's and the diode's noise copied x100 without it)
alter vfp dc = $&vddvdc
alter vfn dc = $&vddvdc
alter vft dc = $&vtdc
let j = 0
while j < 4
  let fl = flo[j]
  noise v(xvp.gp) vin lin 1 $&fl $&fl 1
  setplot noise1
  echo "pn_gate varp $&fl"
  print all
  destroy all
  noise v(xvi.gp) vin lin 1 $&fl $&fl 1
  setplot noise1
  echo "pn_gate vari $&fl"
  print all
  destroy all
  alter vbypt dc = 0
  noise v(ysx) vin lin 1 $&fl $&fl 1
  setplot noise1
  let a = onoise_spectrum
  echo "pn_tailnoise open $&fl $&a"
  destroy all
  alter vbypt dc = $&vbyph
  noise v(ysx) vin lin 1 $&fl $&fl 1
  setplot noise1
  let a = onoise_spectrum
  echo "pn_tailnoise closed $&fl $&a"
  destroy all
  let j = j + 1
end
alter vbypt dc = 0
* the tail filter's transfer from ib to the tail current (R3-8): its -3 dB corner
alter iac acmag = 1
ac dec 20 1e2 1e8
let h = mag(i(vsx))
let h0 = h[0]
let h3 = h0/sqrt(2)
meas ac fcorner when h=$&h3 fall=1
let fck = fcorner/1e3
echo "pn_tail_corner_khz $&fck"
echo "pn_tail_gain $&h0"
destroy all
* the varactor gates' filter of vbv (RB on the gate's capacitance): its -3 dB corner, for the
* model's vbv path (df/dvbv holds below it only)
alter iac acmag = 0
alter vbv acmag = 1
ac dec 20 10 1e7
let hp = mag(v(xvp.gp))
let hi = mag(v(xvi.gp))
let hp3 = hp[0]/sqrt(2)
let hi3 = hi[0]/sqrt(2)
meas ac fvp when hp=$&hp3 fall=1
meas ac fvi when hi=$&hi3 fall=1
let fvpk = fvp/1e3
let fvik = fvi/1e3
echo "pn_vbv_corner varp $&fvpk"
echo "pn_vbv_corner vari $&fvik"
destroy all
.endc
.end

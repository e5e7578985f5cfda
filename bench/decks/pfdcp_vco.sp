pfdcp_vco: the VCO's gains K_p and K_i at vi = 0.3, 0.6, 0.9 V from one short oscillating run
* bench/pfdcp.py rewrites the .param line marked "knobs" with what the pump deck's operating point
* gave for this sample (vmid, vbv, the tail's bias current from bias_cgm); the VCO's own devices
* are drawn here from the same seed.
*
* Band: the largest code whose small-signal tank resonance at vi = 0.6 V is still at or above
* 8 GHz (MSB first, AC of the tank with the pair biased; Im Y = 0). The gains are not taken from
* that AC: the varactors' small-signal slope is up to 3 times their slope under the tank's swing.
* They come from the oscillation itself: after the start (3.5 ns), vp makes a triangle of
* +-dv about vmid at vi = 0.3, 0.6 and 0.9 V, and vi ramps slowly from 0.25 to 0.95 V; each cycle's
* frequency against the vp and vi of its middle gives K_p and K_i (bench/pfdcp.py fits them).
.param vmid_v=0.6 vbv_v=0.95 ib_ua=50 dv=0.05
* knobs
* the schedule (ns): start at vi = 0.3; vp triangle; vi to 0.25; ramp to 0.6; vp triangle; ramp
* to 0.95; back to 0.9; vp triangle. Ramps of vi at 0.125 V/ns, 5 ps steps: 25 a cycle.
.param ta=3.5n tb={ta+1.2n} tc={tb+0.3n} td={tc+2.8n} te={td+1.2n} tf={te+2.8n} tg={tf+0.3n}
.param th={tg+1.2n}

xvco outp outn vp vi vbv b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 ib byp vddv 0 vco
* the divider's and the output buffer's inputs, ~20 fF a side
cldp outp 0 20f
cldn outn 0 20f
vvddv vddv 0 1.0
vbyp byp 0 0
vvbv vbv 0 {vbv_v}
iib 0 ib {ib_ua*1e-6}
* the codes' high level (vdda) and the run's length, read in .control
vcode hi 0 {vdd}
vlen len 0 {th}
* vp: triangles of +-dv about vmid at vi = 0.3, 0.6, 0.9 V
vvp vp 0 pwl(0 {vmid_v} {ta} {vmid_v} {ta+0.3n} {vmid_v+dv} {ta+0.9n} {vmid_v-dv} {tb} {vmid_v}
+ {td} {vmid_v} {td+0.3n} {vmid_v+dv} {td+0.9n} {vmid_v-dv} {te} {vmid_v}
+ {tg} {vmid_v} {tg+0.3n} {vmid_v+dv} {tg+0.9n} {vmid_v-dv} {th} {vmid_v})
* vi: 0.3 V, then down to 0.25 V and up at 0.125 V/ns with a pause at 0.6 V, then 0.9 V
vvi vis 0 pwl(0 0.3 {tb} 0.3 {tc} 0.25 {td} 0.6 {te} 0.6 {tf} 0.95 {tg} 0.9 {th} 0.9)
* vi's offset: 0.3 V while the band is chosen (at vi = 0.6 V), 0 in the oscillating run
vsel vi vis 0
* bank code (set in .control), tail code 0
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
* 1 A differential AC current into the tank (band choice only)
iacp 0 outp dc 0 ac 1
iacn outn 0 dc 0 ac 1
* kick the tank: 50 fC into outp at 10 ps, so that it starts from a small swing
ikick 0 outp pulse(0 1m 10p 10p 10p 40p)
.options method=trap

.control
set num_threads=1
setplot const
let p_band = 0
let p_wbit = 64
let p_vdd = @vcode[dc]
let p_th = @vlen[dc]
alter vsel dc = 0.3
foreach b 6 5 4 3 2 1 0
 alter vb$b dc = $&p_vdd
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
alter vsel dc = 0
tran 5p $&p_th 0 5p
let vd = v(outp) - v(outn)
wrdata pfdcp_vco.dat vd v(vp) v(vi)
meas tran vmx max v(outp) from=3n to=3.5n
meas tran vmn min v(outp) from=3n to=3.5n
let swing = (vmx - vmn)/2
echo "vco_swing_v = $&swing"
.endc
.end

outbuf_noise: jitter that the output buffer adds at the sampling edge (noise at the crossing / slew)
* The sampling edge is the gate's crossing of vb, where the buffer is balanced: its noise there is
* the noise of the balanced bias point (.noise), turned into time by the gate's slew at the crossing.
vvddv vddv 0 1.0
vvdda vdda 0 {vdd}
iib vdda ib 50u
vip ipd vddv sin(0 0.4 8g 0 0 0)
vin ind vddv sin(0 0.4 8g 0 0 180)
* through 100 Ohm a side: half the tank's differential Rp, the VCO's source impedance
rip ipd ip 100
rin ind in 100
x1 ip in op on ib vb vddv 0 outbuf
vsig vsig 0 0.3
xs1 op vsig h1 0 sampler
xs2 on vsig h2 0 sampler
* the same buffer held at its balanced point (the crossing) for .noise
vvddv2 vddv2 0 1.0
vacp ip2 vddv2 dc 0 ac 0.5
vacn in2 vddv2 dc 0 ac 0.5 180
iib2 vdda ib2 50u
x2 ip2 in2 op2 on2 ib2 vb2 vddv2 0 outbuf
xs3 op2 vsig h3 0 sampler
xs4 on2 vsig h4 0 sampler
.options method=trap
.control
set num_threads=1
op
let vbop = v(vb)
let vlo = vbop - 0.01
let vhi = vbop + 0.01
set vlo_v = $&vlo
set vhi_v = $&vhi
tran 1p 8n 0 1p
* slew at the crossing of vb from the crossings of vb -+ 10 mV
meas tran tab trig v(op) val=$vlo_v rise=1 td=6.95n targ v(op) val=$vhi_v rise=1 td=6.95n
let slew = 0.02/tab
let outbuf_slew_mv_per_ps = slew*1e-9
print outbuf_slew_mv_per_ps
set slew_v = $&slew
* the gate's noise from 10 kHz to 100 GHz (its RC ends near 20 GHz)
noise v(op2) vacp dec 20 10k 100g
setplot noise1
* in-band part: 10 kHz to 100 MHz offset, on each side of the carrier
let f = frequency
let s = onoise_spectrum^2
let n = length(f)
let k = 1
let vband = 0
let vall = 0
while k < n
  let df = f[k] - f[k-1]
  let sm = (s[k] + s[k-1])/2
  let vall = vall + sm*df
  if f[k] <= 100e6
    let vband = vband + sm*df
  end
  let k = k + 1
end
* per edge: all of the gate's noise; in 10 kHz-100 MHz: the noise there plus the white part
* folded into the band by sampling at 8 GHz (share 2*100 MHz / 8 GHz)
let outbuf_jit_edge_fs = sqrt(vall)/$slew_v*1e15
let outbuf_jit_band_fs = sqrt(vband + vall*2*100e6/8e9)/$slew_v*1e15
let outbuf_vn_nv_rthz_1mhz = onoise_spectrum[40]*1e9
print f[40]
print outbuf_jit_edge_fs outbuf_jit_band_fs outbuf_vn_nv_rthz_1mhz
.endc
.end

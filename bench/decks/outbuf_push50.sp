outbuf_push50: sampling-edge shift for a 50 MHz tone on vddv (the AC coupling's worst tone in 1-50 MHz)
* vddv = 1.0 V + 10 mV peak at 50 MHz; the VCO's centre tap rides it, and so does outbuf's own vb
* (its replica's divider, 0.2 V/V, filtered at 320 kHz). The sampling edge is read where the gate
* crosses vb's value at vddv = 1.0 V (the operating point).
vvddv vddv 0 sin(1.0 10m 50meg 4n 0 0)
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
.options method=trap
.control
set num_threads=1
op
let vbop = v(vb)
set vb_v = $&vbop
* the tone starts at 4 ns; its first period carries the coupling's start-up, so the second (24-44 ns) is read
* 125 steps a VCO cycle: within 0.3 % of the figure at 250
tran 1p 44.1n 0 1p
* the input measured from its own centre tap
let vdi = v(ip) - v(vddv)
* shift of each rising crossing of vb against the input's rising crossing of its centre (vddv)
* near 24 ns + k/8 GHz; trig/targ keep the difference in full precision
let k = 0
let smax = -1
let smin = 1
while k < 160
  let tk = 24e-9 + k*125e-12
  let tw = tk - 40e-12
  let s = 1
  meas tran s trig vdi val=0 rise=1 td=$&tw targ v(op) val=$vb_v rise=1 td=$&tw
  if abs(s) > 30e-12
    echo Error: no crossing of vb within 30 ps of the input edge after $&tw
  end
  if s > smax
    let smax = s
  end
  if s < smin
    let smin = s
  end
  let k = k + 1
end
let outbuf_push50_fs_per_mv = (smax - smin)/2*1e15/10
print outbuf_push50_fs_per_mv
.endc
.end

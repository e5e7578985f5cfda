noise_outbuf: the sampling edge's noise, outbuf and the sampler's gate, over the gate's slew at vb
* As in the chip: the VCO's outputs (centre at vddv = 1.0 V, 0.45 V peak a side, 8 GHz) through
* the tank's ~140 ohm a side; vb from outbuf's own replica of the switch (R3-18); one sampler on each output,
* the converter's input at 0.3 V (middle of 0.2-0.4 V). vddv ideal (its noise is noise_vddv's).
* x1 runs the transient: the gate's slew where it crosses vb, the sampling instant. x2 is the same
* buffer held at its balanced point, the bias of that instant, for .noise of the gate (op2), its
* replica's noise on vb2 included.
vvddv vddv 0 dc 1.0
vvdda vdda 0 dc {vdd}
iib vdda ib 50u
vip ips 0 dc 1.0 sin(1.0 0.45 8g 0 0 0)
vin ins 0 dc 1.0 sin(1.0 0.45 8g 0 0 180)
rip ips ip 140
rin ins in 140
x1 ip in op on ib vb vddv 0 outbuf
vsig vsig 0 dc 0.3
xs1 op vsig h1 0 sampler
xs2 on vsig h2 0 sampler
vacp ip2s vddv dc 0 ac 0.5
vacn in2s vddv dc 0 ac 0.5 180
rip2 ip2s ip2 140
rin2 in2s in2 140
iib2 vdda ib2 50u
x2 ip2 in2 op2 on2 ib2 vb2 vddv 0 outbuf
xs3 op2 vsig h3 0 sampler
xs4 on2 vsig h4 0 sampler
.options method=trap
.control
set num_threads=1
* 2.5 ns at 0.5 ps (250 steps a cycle); the gate's rising crossing of vb after 2 ns
tran 0.5p 2.5n 0 0.5p
meas tran vbm avg v(vb) from=2n to=2.5n
let lo = vbm - 0.01
let hi = vbm + 0.01
meas tran tab trig v(op) val=$&lo rise=1 td=2n targ v(op) val=$&hi rise=1 td=2n
let noise_ob_slew_mv_per_ps = 0.02/tab*1e-9
echo "noise_ob_slew_mv_per_ps = $&noise_ob_slew_mv_per_ps"
echo "noise_ob_vb_v = $&vbm"
* the gate's noise at the balanced point, 10 kHz to 100 GHz (its RC ends near 20 GHz)
noise v(op2) vacp dec 10 10k 100g
setplot previous
let s = onoise_spectrum^2
let n = length(s)
let k = 0
while k < n
  let fk = frequency[k]
  let sk = s[k]
  echo "nz gate $&fk $&sk"
  let k = k + 1
end
.endc
.end

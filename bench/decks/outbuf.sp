outbuf: gate swing, edge, current, input capacitance and vddv pushing of the output buffer at 8 GHz
* The VCO's outputs: centre-tapped at vddv, 0.4 V peak single-ended, 8 GHz. outbuf makes its own vb
* (the switch replica); the sampling edge is read where the gate crosses vb's value at vddv = 1.0 V.
vvddv vddv 0 1.0
vvdda vdda 0 {vdd}
iib vdda ib 50u
vip ipd vddv sin(0 0.4 8g 0 0 0) ac 0.5
vin ind vddv sin(0 0.4 8g 0 0 180) ac 0.5 180
* through 100 Ohm a side: half the tank's differential Rp, the VCO's source impedance
rip ipd ip 100
rin ind in 100
x1 ip in op on ib vb vddv 0 outbuf
* the load: one sampler on each output, the converter's input held at mid-range, 0.3 V
vsig vsig 0 0.3
xs1 op vsig h1 0 sampler
xs2 on vsig h2 0 sampler
.options method=trap
.control
set num_threads=1
op
print v(x1.tail) v(x1.dp) v(ib) v(vb)
let vbop = v(vb)
set vb_v = $&vbop
* input capacitance per side, differential drive at the balanced bias point (the sines are 0 at
* t = 0): the admittance at ip, the current vip drives through rip over v(ip) (the same figure to
* 6 digits as a second copy driven without rip)
ac lin 1 8g 8g
let outbuf_cin_ff = imag(-i(vip)/v(ip))/(2*pi*8e9)*1e15
print outbuf_cin_ff
* 8 ns, 62 steps a cycle; read at 7-8 ns (vb starts settled from the operating point). Against
* 125 steps a cycle: edge within 0.06 ps, swing, current and pushing within 0.05 %; 125 against
* 16 ns at 250 steps a cycle: pushing within 0.5 %, swing and edge within 0.1 %.
tran 2p 8n 0 2p
let vdi = v(ip) - v(vddv)
meas tran gmax max v(op) from=7n to=8n
meas tran gmin min v(op) from=7n to=8n
let outbuf_gate_swing_v = gmax - gmin
let lo = gmin + 0.2*(gmax - gmin)
let hi = gmin + 0.8*(gmax - gmin)
* the edge that crosses vb just after 7 ns (the input crosses its centre at 7 ns); trig/targ give
* the difference in full precision (a meas time alone is kept to 7 digits, 10 fs at 15 ns)
meas tran t2080 trig v(op) val=$&lo rise=1 td=6.95n targ v(op) val=$&hi rise=1 td=6.95n
let outbuf_edge_ps = t2080*1e12
meas tran iavg avg i(vvddv) from=7n to=8n
let outbuf_i_ma = -iavg*1e3
meas tran tmin min v(x1.tail) from=7n to=8n
meas tran tmax max v(x1.tail) from=7n to=8n
meas tran dmin min v(x1.dp) from=7n to=8n
print outbuf_gate_swing_v outbuf_edge_ps outbuf_i_ma
* sampling-edge shift: vddv (and with it the VCO's centre tap) +-10 mV; the time from the
* input's rising crossing of its centre to the gate's rising crossing of vb just after 7 ns
alter vvddv dc=1.01
tran 2p 7.3n 0 2p
let vdi = v(ip) - v(vddv)
meas tran thi trig vdi val=0 rise=1 td=6.95n targ v(op) val=$vb_v rise=1 td=6.95n
set thi_v = $&thi
alter vvddv dc=0.99
tran 2p 7.3n 0 2p
let vdi = v(ip) - v(vddv)
meas tran tlo trig vdi val=0 rise=1 td=6.95n targ v(op) val=$vb_v rise=1 td=6.95n
let outbuf_push_fs_per_mv = ($thi_v - tlo)*1e15/20
print outbuf_push_fs_per_mv
.endc
.end

cml_div1_fmax: the first CML /2 (cml_div2_in) driven like the VCO, loaded by the rest of the divider
* The VCO: a sine of 0.35 V peak a side about vddv = 1.0 V (the low end of the VCO's swing), through
* 100 Ohm a side: half the tank's differential Rp (about 200 Ohm at resonance, vco_tank deck).
vp sp 0 dc 1.0 ac 1 sin(1.0 0.35 8e9)
vn sn 0 dc 1.0 sin(1.0 -0.35 8e9)
rsp sp ip 100
rsn sn in 100
* the stage on its own 1.0 V rail (vddd), so that its current is read alone; 50 uA of bias
* sourced into its diode as bias_cgm does (from vdda)
vdd1 vddd 0 1.0
vdda vdda 0 {vdd}
ib1 vdda ib1 50u
xd ip in op on ib1 vddd 0 cml_div2_in
* its load: the second CML /2 and that one's own load, cml2cmos, as in the divider
vdd2 vddd2 0 1.0
ib2 vdda ib2 50u
xl op on d4p d4n ib2 vddd2 0 cml_div2
xcc d4p d4n d4 vddd2 0 cml2cmos
* a 1 fC kick on each CML stage's output stands for the noise that starts a latch from its
* balanced point (a ring of two latches has no other DC state)
ik1 0 op pulse(0 20u 20p 10p 10p 30p 1)
ik2 0 d4p pulse(0 20u 20p 10p 10p 30p 1)
.options method=trap
.control
set num_threads=1
* input capacitance per side, small-signal at the operating point, 8 GHz
ac lin 1 8e9 8e9
let cin = imag(-i(vp) / v(ip)) / (2 * pi * 8e9) * 1e15
echo "cin_ff = $&cin"
destroy all
* One transient a frequency: 1 ns to start, then a 16-cycle window. The stage divides when the
* rising zero crossings of op - on in the window come at f/2 within 1 % (their count less one over
* the time from the first to the last) and op - on swings >= 0.2 V peak-to-peak there. Edges are
* counted with vector operations, which cannot miss as a meas can.
foreach fm 6000 7000 8000 9000 10000 10500 11000 11500 12000 13000 14000
  let f = $fm * 1e6
  alter @vp[sin] = [ 1.0 0.35 $&f ]
  alter @vn[sin] = [ 1.0 -0.35 $&f ]
  let tstep = 1 / f / 50
  let t1 = 1e-9
  let t2 = 1e-9 + 16 / f
  tran $&tstep $&t2
  let d = v(op) - v(on)
  let b = d gt 0
  let n = length(b)
  let db = b[1,n-1] - b[0,n-2]
  let tt = time[1,n-1]
  let r = (db gt 0.5) * (tt gt t1)
  let cnt = floor(mean(r) * length(r) + 0.5)
  let tlast = vecmax(r * tt)
  let tfirst = vecmin(r * tt + (1 - r))
  let fout = (cnt - 1) / (tlast - tfirst + 1e-30) * (cnt gt 2)
  let dw = d * (time gt t1)
  let sw = vecmax(dw) - vecmin(dw)
  let ok = (abs(fout / f * 2 - 1) lt 0.01) * (sw ge 0.2)
  echo "ok_{$fm}mhz = $&ok"
  echo "swing_{$fm}mhz_v = $&sw"
  if $fm = 8000
    * at the VCO's 8 GHz: the stage's own current from vddd and its output's level, which drive
    * the second stage's deck (cml_div2_fmax.sp)
    meas tran iavg avg i(vdd1) from=$&t1 to=$&t2
    let i_ma = -iavg * 1000
    echo "div1_i_ma = $&i_ma"
    meas tran ocm avg v(op) from=$&t1 to=$&t2
    echo "div1_out_cm_8g_v = $&ocm"
    let sw1 = vecmax(v(op) * (time gt t1)) - vecmin(v(op) + 9 * (time le t1))
    echo "div1_out_pp_8g_v = $&sw1"
  end
  set okv = $&ok
  destroy all
  * fmax is read up to the first frequency that fails: the list stops there once 8 GHz has run
  if $okv = 0
    if $fm > 7999
      break
    end
  end
end
.endc
.end

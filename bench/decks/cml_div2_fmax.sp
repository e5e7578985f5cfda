cml_div2_fmax: the second CML /2 (cml_div2) driven like the first one's output, loaded by cml2cmos
* The first /2's output: 0.1 V peak a side about 0.71 V (its least swing inside its range, at
* 10.5 GHz in at slow, and its common mode: cml_div1_fmax deck), through 560 Ohm a side, its
* rppd load resistor at tt.
vp sp 0 dc 0.71 ac 1 sin(0.71 0.1 4e9)
vn sn 0 dc 0.71 sin(0.71 -0.1 4e9)
rsp sp ip 560
rsn sn in 560
vdd1 vddd 0 1.0
vdda vdda 0 {vdd}
ib1 vdda ib1 50u
xd ip in op on ib1 vddd 0 cml_div2
* its load: cml2cmos, and that one's load, the first TSPC /2, on their own rail
vdd2 vddd2 0 1.0
xcc op on d4 vddd2 0 cml2cmos
xt1 d4 d8 d8b vddd2 0 tspc_div2
* a 1 fC kick stands for the noise that starts the latches from their balanced point
ik1 0 op pulse(0 20u 20p 10p 10p 30p 1)
.options method=trap
.control
set num_threads=1
* One transient a frequency: 1 ns to start, then a 16-cycle window. The stage divides when the
* rising zero crossings of op - on in the window come at f/2 within 1 % (their count less one over
* the time from the first to the last) and op - on swings >= 0.2 V peak-to-peak there.
foreach fm 2500 3000 3500 4000 4500 5000 5500 6000 6500 7000 8000
  let f = $fm * 1e6
  alter @vp[sin] = [ 0.71 0.1 $&f ]
  alter @vn[sin] = [ 0.71 -0.1 $&f ]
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
  if $fm = 4000
    meas tran iavg avg i(vdd1) from=$&t1 to=$&t2
    let i_ma = -iavg * 1000
    echo "div2_i_ma = $&i_ma"
  end
  set okv = $&ok
  destroy all
  * fmax is read up to the first frequency that fails: the list stops there once 4 GHz has run
  if $okv = 0
    if $fm > 3999
      break
    end
  end
end
.endc
.end

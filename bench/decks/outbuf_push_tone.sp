outbuf_push_tone: sampling-edge shift for a tone at ftone on vddv (avddv, V peak) or on outbuf's bias current (aib, A peak)
* outbuf with its samplers, fed ib0 (bias_cgm's current at the corner, outbuf_bias_ac.sp); the VCO's
* centre tap and outbuf's own vb ride vddv. The tone starts at 4 ns; the second period is read, at
* about 200 points of it, each the shift of a rising crossing of vb's operating-point value against
* the input's (bench/io_blocks.py sets the parameters and reads the tone in the shifts).
.param ftone=10meg avddv=10m aib=0 ib0=50u
.csparam ftone={ftone}
vvddv vddv 0 sin(1.0 {avddv} {ftone} 4n 0 0)
vvdda vdda 0 {vdd}
iib vdda ib sin({ib0} {aib} {ftone} 4n 0 0)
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
let tread = 4e-9 + 1/ftone
let tstop = 4e-9 + 2/ftone + 0.2e-9
* whole VCO cycles between read points: about 200 points a period
let nstep = floor(1/(ftone*200*125e-12))
if nstep < 1
  let nstep = 1
end
echo "push_tone_read_s = $&tread"
let tperiod = 1/ftone
set tread_v = $&tread
set nstep_v = $&nstep
set tperiod_v = $&tperiod
* 62 steps a VCO cycle: at 50 MHz within 1.3 % (vddv) and 0.6 % (bias) of 125
tran 2p $&tstop 0 2p
let tread = $tread_v
let nstep = $nstep_v
let tperiod = $tperiod_v
let vdi = v(ip) - v(vddv)
let k = 0
while k*nstep*125e-12 < tperiod
  let tk = tread + k*nstep*125e-12
  let tw = tk - 40e-12
  let s = 1
  meas tran s trig vdi val=0 rise=1 td=$&tw targ v(op) val=$vb_v rise=1 td=$&tw
  if abs(s) > 30e-12
    echo Error: no crossing of vb within 30 ps of the input edge after $&tw
  end
  echo "push_edge $&tk $&s"
  let k = k + 1
end
.endc
.end

vco_vbv: vbv's path to the varactor gates through their bias resistors, the bypass open
* vco_varp and vco_vari alone, their tank ends held at vddv (the main coil's DC), vp = vi = vmid,
* byp low as in operation, and 1 V AC on vbv (vrefs' buffer: ohms against the MOhm bias). Printed
* for each set (p, i) from T = the gates' mean over vbv: |T| at 10 Hz, the frequency where |T| falls
* through 0.7071 of that, and T's real part at 100 MHz, the floor that the bypass switches'
* capacitance carries past the resistors.
.param vbvval=1.0 vddvval=1.0 vmid=0.6
* knobs
xvp vddv vddv vp vbv 0 0 vco_varp
xvi vddv vddv vi vbv 0 0 vco_vari
vddv vddv 0 {vddvval}
vp vp 0 {vmid}
vi vi 0 {vmid}
vbv vbv 0 dc {vbvval} ac 1

.control
set num_threads=1
ac dec 40 10 1e9
foreach s p i
  let t = (v(xv{$s}.gp) + v(xv{$s}.gn))/2
  let tm = mag(t)
  let t0 = tm[0]
  let thr = 0.7071*t0
  meas ac fh when tm=$&thr fall=1
  let ah = real(t)[length(t) - 41]
  let fa = real(frequency)[length(t) - 41]
  echo "vbv_t0_$s = $&t0"
  echo "vbv_f707_hz_$s = $&fh"
  echo "vbv_floor_$s = $&ah"
  echo "vbv_floor_at_hz_$s = $&fa"
end
.endc
.end

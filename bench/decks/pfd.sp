pfd: reset pulse at zero phase error and UP - DN widths for 200 ps and 20 ps leads (vddd = 1.0 V)
* ref and fb are ideal 1.0 V clocks at 250 MHz with 30 ps edges; the second detector gets fb
* 200 ps late, so its UP pulse is 200 ps plus the reset pulse; the third gets fb 20 ps late, the
* detector's gain near lock.
vddd vddd 0 1.0
vref ref 0 pulse(0 1.0 1n 30p 30p 1.97n 4n)
vfb0 fb0 0 pulse(0 1.0 1n 30p 30p 1.97n 4n)
vfb2 fb2 0 pulse(0 1.0 1.2n 30p 30p 1.97n 4n)
x0 ref fb0 up0 upb0 dn0 dnb0 vddd 0 pfd
x2 ref fb2 up2 upb2 dn2 dnb2 vddd 0 pfd
vfb3 fb3 0 pulse(0 1.0 1.02n 30p 30p 1.97n 4n)
x3 ref fb3 up3 upb3 dn3 dnb3 vddd 0 pfd
cl9 up3 0 15f
cl10 upb3 0 15f
cl11 dn3 0 15f
cl12 dnb3 0 15f
* load of the pumps' gated switch gates: about 15 fF on each output
cl1 up0 0 15f
cl2 upb0 0 15f
cl3 dn0 0 15f
cl4 dnb0 0 15f
cl5 up2 0 15f
cl6 upb2 0 15f
cl7 dn2 0 15f
cl8 dnb2 0 15f
.options method=trap
.tran 2p 22n
.control
set num_threads=1
run
meas tran tur trig v(up0) val=0.5 rise=5 targ v(up0) val=0.5 fall=5
meas tran tdr trig v(dn0) val=0.5 rise=5 targ v(dn0) val=0.5 fall=5
meas tran tu2 trig v(up2) val=0.5 rise=5 targ v(up2) val=0.5 fall=5
meas tran td2 trig v(dn2) val=0.5 rise=5 targ v(dn2) val=0.5 fall=5
meas tran tu3 trig v(up3) val=0.5 rise=5 targ v(up3) val=0.5 fall=5
meas tran td3 trig v(dn3) val=0.5 rise=5 targ v(dn3) val=0.5 fall=5
meas tran tskew trig v(up0) val=0.5 rise=5 targ v(upb0) val=0.5 fall=5
meas tran idd avg i(vddd) from=2n to=22n
let pfd_reset_ps = 0.5*(tur+tdr)*1e12
let pfd_up0_ps = tur*1e12
let pfd_dn0_ps = tdr*1e12
let pfd_up200_ps = tu2*1e12
let pfd_dn200_ps = td2*1e12
let pfd_gain_ps = (tu2-td2)*1e12
let pfd_gain20_ps = (tu3-td3)*1e12
let pfd_skew_ps = tskew*1e12
let pfd_idd_ua = -idd*1e6/3
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "pfd_up0_ps = $&pfd_up0_ps"
echo "pfd_dn0_ps = $&pfd_dn0_ps"
echo "pfd_up200_ps = $&pfd_up200_ps"
echo "pfd_dn200_ps = $&pfd_dn200_ps"
echo "pfd_gain_ps = $&pfd_gain_ps"
echo "pfd_gain20_ps = $&pfd_gain20_ps"
echo "pfd_skew_ps = $&pfd_skew_ps"
echo "pfd_idd_ua = $&pfd_idd_ua"
.endc
.end

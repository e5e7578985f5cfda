pfd: reset pulse at zero phase error, UP - DN widths for 200 ps and 20 ps leads, delay and its push by vddd
* ref and fb are 250 MHz clocks at vddd's level with 60 ps edges, each through 50 ohm (review R3-4:
* the receivers' and the TSPC's outputs are about that strong); the second detector gets fb 200 ps
* late, so its UP pulse is 200 ps plus the reset pulse and its UP edge follows ref alone (the delay);
* the third gets fb 20 ps late, the detector's gain near lock.
vddd vddd 0 1.0
* unit clocks, scaled to vddd by behavioural sources so that the push run moves their level too
vrs rs 0 pulse(0 1 1n 60p 60p 1.94n 4n)
vf0 f0s 0 pulse(0 1 1n 60p 60p 1.94n 4n)
vf2 f2s 0 pulse(0 1 1.2n 60p 60p 1.94n 4n)
vf3 f3s 0 pulse(0 1 1.02n 60p 60p 1.94n 4n)
bref refin 0 v = v(rs)*v(vddd)
bfb0 fb0in 0 v = v(f0s)*v(vddd)
bfb2 fb2in 0 v = v(f2s)*v(vddd)
bfb3 fb3in 0 v = v(f3s)*v(vddd)
rref refin ref 50
rfb0 fb0in fb0 50
rfb2 fb2in fb2 50
rfb3 fb3in fb3 50
x0 ref fb0 up0 upb0 dn0 dnb0 vddd 0 pfd
x2 ref fb2 up2 upb2 dn2 dnb2 vddd 0 pfd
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
* delay: the reference's edge at the detector's pin to UP rising (fb 200 ps late), at vddd/2
meas tran tdl trig v(ref) val=0.5 rise=5 targ v(up2) val=0.5 rise=5
let pfd_delay_ps = tdl*1e12
echo "pfd_delay_ps = $&pfd_delay_ps"
* its push: the same at vddd = 0.95 and 1.05 V (inputs at vddd's level), per volt
setplot const
let p_d = vector(2)
let p_k = 0
foreach vd 0.95 1.05
 alter vddd dc = $vd
 run
 let half = $vd/2
 meas tran tdv trig v(ref) val=$&half rise=5 targ v(up2) val=$&half rise=5
 let const.p_d[p_k] = tdv
 let const.p_k = p_k + 1
end
let pfd_delay_push_ps_per_v = (p_d[1] - p_d[0])/0.1*1e12
echo "pfd_delay_push_ps_per_v = $&pfd_delay_push_ps_per_v"
.endc
.end

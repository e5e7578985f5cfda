pfd: detector into its real load (cp_p, cp_i, lockwin): reset pulse, swing, delay and push, gain near lock
* ref and fb are 250 MHz clocks at vddd's level with 60 ps edges, each through 50 ohm (review R3-4:
* the receivers' and the TSPC's outputs are about that strong). The detector drives the pumps as on
* the chip (spice/thulc8.sp): cp_p and cp_i with their enable gates, on ideal 75 uA bias sinks,
* vmid at 0.6 V, and lockwin on UP and DN; vp and vi are held at 0.6 V, so each held source's
* current over a reference cycle is that pump's net charge.
* One run for each lead of fb (.control loop): fb 0, +-20, +-50 ps late (the gain near lock, and
* the reset pulse and the swing at zero), 200 ps late (the UP edge then follows ref alone: the
* delay and the wide-pulse gain), and at 200 ps again at vddd = 0.95 and 1.05 V (the push).
vddd vddd 0 1.0
* unit clocks, scaled to vddd by behavioural sources so that the push run moves their level too;
* fb's delay is set by the loop below
vrs rs 0 pulse(0 1 1n 60p 60p 1.94n 4n)
vfs fs 0 pulse(0 1 1n 60p 60p 1.94n 4n)
bref refin 0 v = v(rs)*v(vddd)
bfb fbin 0 v = v(fs)*v(vddd)
rref refin ref 50
rfb fbin fb 50
xpfd ref fb up upb dn dnb vddd 0 pfd
* the detector idle at the start (its TSPC output nodes float while ref and fb are low)
.ic v(xpfd.ub)=1.0 v(xpfd.db)=1.0
* rs, between the reset gate's two pmos, floats while ub and db are high: at ss, -40 C their
* leakage alone leaves the operating point to the pseudo-transient
rsh xpfd.rs 0 1e9 noisy=0
* ---- its load: both pumps enabled, their bias sinks ideal, and the lock window
vdda vdda 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vmid vmid 0 0.6
iip ip 0 75u
iii ii 0 75u
vvp vp 0 0.6
vvi vi 0 0.6
xcpp up upb dn dnb en vp vmid ip vdda 0 cp_p
xcpi up upb dn dnb en hold vi vmid ii vdda 0 cp_i
xlw up dn ref phase_ok vddd 0 lockwin
.nodeset v(xcpp.nd)=0.43 v(xcpp.vcn)=0.79 v(xcpp.vcp)=0.42
.nodeset v(xcpi.nd)=0.39 v(xcpi.vcn)=0.78 v(xcpi.vcp)=0.40 v(xcpi.vn)=0.58 v(xcpi.r)=0.6
.options method=trap
.control
set num_threads=1
* values kept across runs live in the const plot; their names start with p_
setplot const
* fb's lead in ps (positive: fb later than ref); the last two repeat 200 ps at 0.95 and 1.05 V
* (set one by one: compose would read '-50 -20' as one difference)
let p_n = 8
let p_ph = vector(p_n)
let p_ph[0] = -50
let p_ph[1] = -20
let p_ph[2] = 0
let p_ph[3] = 20
let p_ph[4] = 50
let p_ph[5] = 200
let p_ph[6] = 200
let p_ph[7] = 200
let p_vd = vector(p_n)*0 + 1.0
let p_vd[6] = 0.95
let p_vd[7] = 1.05
let p_qi = vector(p_n)
let p_qp = vector(p_n)
let p_phi = vector(p_n)
let p_wu = vector(p_n)
let p_wd = vector(p_n)
let p_upk = vector(p_n)
let p_dpk = vector(p_n)
let p_ubl = vector(p_n)
let p_dbl = vector(p_n)
let p_dl = vector(p_n)
let p_sk = vector(p_n)
let p_idd = vector(p_n)
let p_k = 0
while p_k < p_n
 let p_td = 1e-9 + p_ph[p_k]*1e-12
 let p_v = p_vd[p_k]
 alter vddd dc = $&p_v
 alter @vfs[pulse] = [ 0 1 $&p_td 60p 60p 1.94n 4n ]
 tran 5p 14n 0 20p
 let half = const.p_v/2
 * the phase at the detector's pins (fb's edge less ref's, at vddd/2), the third edge (at the
 * second, third and fourth edges of an 18 ns run the widths and delays agree within 0.7 ps)
 meas tran tr when v(ref)=$&half rise=3
 meas tran tf when v(fb)=$&half rise=3
 * UP and DN widths at vddd/2 (the third pulse), and the delay from ref's pin to UP rising
 meas tran tu trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
 meas tran td trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
 meas tran tsk trig v(up) val=$&half rise=3 targ v(upb) val=$&half fall=3
 meas tran tdl trig v(ref) val=$&half rise=3 targ v(up) val=$&half rise=3
 * the swing over cycles 2 and 3: UP and DN's highest, UPB and DNB's lowest
 meas tran upk max v(up) from=4.5n to=12.5n
 meas tran dpk max v(dn) from=4.5n to=12.5n
 meas tran ubl min v(upb) from=4.5n to=12.5n
 meas tran dbl min v(dnb) from=4.5n to=12.5n
 * each pump's net charge a cycle (cycles 2 and 3, from 0.5 ns before ref's edge) into vi, vp
 meas tran qi integ i(vvi) from=4.5n to=12.5n
 meas tran qp integ i(vvp) from=4.5n to=12.5n
 meas tran idd avg i(vddd) from=2n to=14n
 let const.p_phi[const.p_k] = tf - tr
 let const.p_wu[const.p_k] = tu
 let const.p_wd[const.p_k] = td
 let const.p_dl[const.p_k] = tdl
 let const.p_sk[const.p_k] = tsk
 let const.p_upk[const.p_k] = upk
 let const.p_dpk[const.p_k] = dpk
 let const.p_ubl[const.p_k] = ubl
 let const.p_dbl[const.p_k] = dbl
 let const.p_qi[const.p_k] = qi/2
 let const.p_qp[const.p_k] = qp/2
 let const.p_idd[const.p_k] = -idd
 setplot const
 * the run's record (not a figure): phase, widths (ps), net charges a cycle (fC)
 let r_phi = p_phi[p_k]*1e12
 let r_wu = p_wu[p_k]*1e12
 let r_wd = p_wd[p_k]*1e12
 let r_qi = p_qi[p_k]*1e15
 let r_qp = p_qp[p_k]*1e15
 echo "run $&p_k at $&p_v V: phi $&r_phi ps, UP $&r_wu ps, DN $&r_wd ps, cp_i $&r_qi fC, cp_p $&r_qp fC"
 let p_k = p_k + 1
end
* ---- the figures of the earlier deck (same names): reset at zero lead (index 2), 200 ps (5), 20 ps (3)
let pfd_reset_ps = 0.5*(p_wu[2]+p_wd[2])*1e12
let pfd_up0_ps = p_wu[2]*1e12
let pfd_dn0_ps = p_wd[2]*1e12
let pfd_up200_ps = p_wu[5]*1e12
let pfd_dn200_ps = p_wd[5]*1e12
let pfd_gain_ps = (p_wu[5]-p_wd[5])*1e12
let pfd_gain20_ps = (p_wu[3]-p_wd[3])*1e12
let pfd_skew_ps = p_sk[2]*1e12
let pfd_idd_ua = (p_idd[2]+p_idd[3]+p_idd[5])/3*1e6
let pfd_delay_ps = p_dl[5]*1e12
let pfd_delay_push_ps_per_v = (p_dl[7]-p_dl[6])/0.1*1e12
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "pfd_up0_ps = $&pfd_up0_ps"
echo "pfd_dn0_ps = $&pfd_dn0_ps"
echo "pfd_up200_ps = $&pfd_up200_ps"
echo "pfd_dn200_ps = $&pfd_dn200_ps"
echo "pfd_gain_ps = $&pfd_gain_ps"
echo "pfd_gain20_ps = $&pfd_gain20_ps"
echo "pfd_skew_ps = $&pfd_skew_ps"
echo "pfd_idd_ua = $&pfd_idd_ua"
echo "pfd_delay_ps = $&pfd_delay_ps"
echo "pfd_delay_push_ps_per_v = $&pfd_delay_push_ps_per_v"
* ---- swing near lock (leads -50 to +50 ps, at 1.0 V): how far the worst output stays from its
* rail, in % of vddd (UP, DN must reach vddd; UPB, DNB must reach 0)
let pfd_up_short_pct = (1.0 - vecmin(p_upk[0,4]))*100
let pfd_dn_short_pct = (1.0 - vecmin(p_dpk[0,4]))*100
let pfd_upb_short_pct = vecmax(p_ubl[0,4])*100
let pfd_dnb_short_pct = vecmax(p_dbl[0,4])*100
let p_short = vector(4)
compose p_short values $&pfd_up_short_pct $&pfd_dn_short_pct $&pfd_upb_short_pct $&pfd_dnb_short_pct
let pfd_swing_short_pct = vecmax(p_short)
echo "pfd_up_short_pct = $&pfd_up_short_pct"
echo "pfd_dn_short_pct = $&pfd_dn_short_pct"
echo "pfd_upb_short_pct = $&pfd_upb_short_pct"
echo "pfd_dnb_short_pct = $&pfd_dnb_short_pct"
echo "pfd_swing_short_pct = $&pfd_swing_short_pct"
* ---- gain near lock: each pump's net charge a cycle against the measured phase, the slope of
* each step (-50..-20, -20..0, 0..20, 20..50 ps) as a current (fC/ps = mA), printed in uA; the
* near-lock gain is the slope over -20..+20 ps (a held source's current i(v) is what the pumps put
* into its node: a later fb, UP wider, must give a positive slope)
let p_gi = vector(4)
let p_gp = vector(4)
let p_j = 0
while p_j < 4
 let p_dph = p_phi[p_j+1] - p_phi[p_j]
 let p_gi[p_j] = (p_qi[p_j+1] - p_qi[p_j])/p_dph*1e6
 let p_gp[p_j] = (p_qp[p_j+1] - p_qp[p_j])/p_dph*1e6
 let p_j = p_j + 1
end
let pfd_cpi_step_n50_ua = p_gi[0]
let pfd_cpi_step_n20_ua = p_gi[1]
let pfd_cpi_step_p20_ua = p_gi[2]
let pfd_cpi_step_p50_ua = p_gi[3]
let pfd_cpp_step_n50_ua = p_gp[0]
let pfd_cpp_step_n20_ua = p_gp[1]
let pfd_cpp_step_p20_ua = p_gp[2]
let pfd_cpp_step_p50_ua = p_gp[3]
let pfd_cpi_gain_ua = (p_qi[3] - p_qi[1])/(p_phi[3] - p_phi[1])*1e6
let pfd_cpp_gain_ua = (p_qp[3] - p_qp[1])/(p_phi[3] - p_phi[1])*1e6
echo "pfd_cpi_step_n50_ua = $&pfd_cpi_step_n50_ua"
echo "pfd_cpi_step_n20_ua = $&pfd_cpi_step_n20_ua"
echo "pfd_cpi_step_p20_ua = $&pfd_cpi_step_p20_ua"
echo "pfd_cpi_step_p50_ua = $&pfd_cpi_step_p50_ua"
echo "pfd_cpp_step_n50_ua = $&pfd_cpp_step_n50_ua"
echo "pfd_cpp_step_n20_ua = $&pfd_cpp_step_n20_ua"
echo "pfd_cpp_step_p20_ua = $&pfd_cpp_step_p20_ua"
echo "pfd_cpp_step_p50_ua = $&pfd_cpp_step_p50_ua"
echo "pfd_cpi_gain_ua = $&pfd_cpi_gain_ua"
echo "pfd_cpp_gain_ua = $&pfd_cpp_gain_ua"
.endc
.end

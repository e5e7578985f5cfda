vrefs: levels, vref and vmid under load, rejection of vdda (1..50 MHz), the vref buffer's loop, current
* vdda is the corner's supply with the ripple as its AC; vddd is ldo_d's 1.0 V, ideal; fast = 0.
* Two copies of the cell on the same supplies: xrefs unloaded (its vref drives nothing; the
* reference value), xrl with vref loaded by 4 large gates (~1 pF, leaking as the consumers' gates
* do) and a DC load ivr (300 nA out of vref, more than the 87 nA the loop's consumers draw).
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 dc 1.0
vfast fast 0 dc 0
xrefs vdda vddd fast vref vmid vbv ready 0 vrefs
* the loaded copy has supplies of its own, so that the currents read are xrefs' alone
vddal vddal 0 dc {vdd} ac 1
vdddl vdddl 0 dc 1.0
xrl vddal vdddl fast vrefl vmidl vbvl readyl 0 vrefs
* the 4 gates, 16u x 1u each: ~0.25 pF apiece at 1 V
xg1 0 vrefl 0 0 sg13_lv_nmos w=16u l=1u ng=2 m=1
xg2 0 vrefl 0 0 sg13_lv_nmos w=16u l=1u ng=2 m=1
xg3 0 vrefl 0 0 sg13_lv_nmos w=16u l=1u ng=2 m=1
xg4 0 vrefl 0 0 sg13_lv_nmos w=16u l=1u ng=2 m=1
ivr vrefl 0 dc 300n
* a DC load on vmid (the mean of the pump's Rp current), 0 for the levels
ivl vmid 0 dc 0
* loop probes: an AC current into each buffer's filtered input node vrf (0 for the rejection run)
iinj 0 xrefs.vrf dc 0 ac 0
iinjl 0 xrl.vrf dc 0 ac 0
.options method=trap
.control
set num_threads=1
op
let ia = -i(vdda)*1e6
let id = -i(vddd)*1e6
let vbvmid = v(vbv) - v(vmid)
let ibuf = @n.xrefs.xmvt.nsg13_lv_nmos[ids]*1e6
let voff = (v(vref) - v(xrefs.nr))*1000
* load shifts are printed as magnitudes (the loaded vref reads lower)
let shl = abs(v(vrefl) - v(vref))/v(vref)*100
echo "vref_v = $&v(vref)"
echo "vmid_v = $&v(vmid)"
echo "vbv_v = $&v(vbv)"
echo "vbv_minus_vmid_v = $&vbvmid"
echo "vrefs_ready_v = $&v(ready)"
echo "vrefs_ia_ua = $&ia"
echo "vrefs_id_ua = $&id"
echo "vref_buf_iq_ua = $&ibuf"
echo "vref_buf_offset_mv = $&voff"
let vro = (v(xrefs.vrb) - v(vref))*1000
echo "vref_ro_drop_mv = $&vro"
echo "vref_load_shift_pct = $&shl"
* the gates alone, no DC load
alter ivr dc 0
op
let shg = abs(v(vrefl) - v(vref))/v(vref)*100
echo "vref_gates_shift_pct = $&shg"
alter ivr dc 300n
* vmid against a +-20 uA DC load
set vm0 = $&v(vmid)
alter ivl dc 20u
op
let dsink = (v(vmid) - $vm0)*1000
echo "vmid_load_p20ua_mv = $&dsink"
alter ivl dc -20u
op
let dsrc = (v(vmid) - $vm0)*1000
echo "vmid_load_m20ua_mv = $&dsrc"
alter ivl dc 0
ac dec 20 100 100meg
let rref = -db(v(vref))
let rrefl = -db(v(vrefl))
let rmid = -db(v(vmid))
let rbv = -db(v(vbv))
meas ac vref_rej_0pf_db min rref from=1e6 to=5e7
meas ac vref_rej_1pf_db min rrefl from=1e6 to=5e7
* the lesser of the two, written out (min() of ngspice is the least element of one vector)
let vref_rej_db = (vref_rej_0pf_db + vref_rej_1pf_db - abs(vref_rej_0pf_db - vref_rej_1pf_db))/2
echo "vref_rej_db = $&vref_rej_db"
meas ac vmid_rej_db min rmid from=1e6 to=5e7
meas ac vbv_rej_db min rbv from=1e6 to=5e7
meas ac vref_rej_10khz_db find rref at=1e4
let rrn = rref - rref[0]
meas ac vref_pole_hz when rrn=3.0103
* The buffer's loop gain. It is a unity-gain follower whose feedback goes into a gate, so its
* closed-loop response H = v(vrb)/v(vrf) to a signal at its input gives the loop gain exactly:
* T = H/(1 - H). Phase margin = 180 deg + phase(T) where |T| = 1; 0 pF (xrefs) and 1 pF (xrl).
alter vdda acmag=0
alter vddal acmag=0
alter iinj acmag=1
alter iinjl acmag=1
ac dec 50 1e3 1e9
let h0 = v(xrefs.vrb)/v(xrefs.vrf)
let t0 = h0/(1 - h0)
let h1 = v(xrl.vrb)/v(xrl.vrf)
let t1 = h1/(1 - h1)
let m0 = db(t0)
let m1 = db(t1)
let p0 = 180 + cph(t0)*180/pi
let p1 = 180 + cph(t1)*180/pi
meas ac vref_loop_dc_db find m0 at=1e3
meas ac vref_ugf0_hz when m0=0
meas ac vref_ugf1_hz when m1=0
meas ac vref_pm_0pf_deg find p0 when m0=0
meas ac vref_pm_1pf_deg find p1 when m1=0
let vref_pm_deg = (vref_pm_0pf_deg + vref_pm_1pf_deg - abs(vref_pm_0pf_deg - vref_pm_1pf_deg))/2
let vref_ugf_mhz = vref_ugf0_hz/1e6
echo "vref_pm_deg = $&vref_pm_deg"
echo "vref_ugf_mhz = $&vref_ugf_mhz"
let vref_ugf_1pf_mhz = vref_ugf1_hz/1e6
echo "vref_ugf_1pf_mhz = $&vref_ugf_1pf_mhz"
.endc
.end

vrefs: reference levels, vmid's load regulation, rejection of vdda (1..50 MHz), the cell's current
* vdda is the corner's supply with the ripple as its AC; vddd is ldo_d's 1.0 V, ideal; fast = 0.
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 dc 1.0
vfast fast 0 dc 0
xrefs vdda vddd fast vref vmid vbv ready 0 vrefs
* a DC load on vmid (the mean of the pump's Rp current), 0 for the levels
ivl vmid 0 dc 0
.options method=trap
.control
set num_threads=1
op
let ia = -i(vdda)*1e6
let id = -i(vddd)*1e6
let vbvmid = v(vbv) - v(vmid)
echo "vref_v = $&v(vref)"
echo "vmid_v = $&v(vmid)"
echo "vbv_v = $&v(vbv)"
echo "vbv_minus_vmid_v = $&vbvmid"
echo "vrefs_ready_v = $&v(ready)"
echo "vrefs_ia_ua = $&ia"
echo "vrefs_id_ua = $&id"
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
let rmid = -db(v(vmid))
let rbv = -db(v(vbv))
meas ac vref_rej_db min rref from=1e6 to=5e7
meas ac vmid_rej_db min rmid from=1e6 to=5e7
meas ac vbv_rej_db min rbv from=1e6 to=5e7
meas ac vref_rej_10khz_db find rref at=1e4
let rrn = rref - rref[0]
meas ac vref_pole_hz when rrn=3.0103
.endc
.end

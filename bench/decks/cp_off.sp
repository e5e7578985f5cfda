cp_off: en = 0 stops both pumps whatever UP and DN do (review case): vp settles to vmid, vi holds
* cp_p: UP (or DN) held on; en falls at 20 ns after vp has been driven off vmid; |vp - vmid| at 220 ns.
* cp_i: UP (or DN) held on with en = 0 throughout; hold ties vi to vmid until 20 ns; vi drift 40-240 ns.
vdda vdda 0 {vdd}
vhi hi 0 1.0
ven en 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vhold hold 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vm1 m1 0 0.6
vm2 m2 0 0.6
vm3 m3 0 0.6
vm4 m4 0 0.6
ip1 ip1 0 75u
ip2 ip2 0 75u
ii3 ii3 0 75u
ii4 ii4 0 75u
* cp_p, UP on / DN on
xpu hi 0 0 hi en vpu m1 ip1 vdda 0 cp_p
xpd 0 hi hi 0 en vpd m2 ip2 vdda 0 cp_p
* cp_i, UP on / DN on, en = 0 from the start
xiu hi 0 0 hi 0 hold viu m3 ii3 vdda 0 cp_i
xid 0 hi hi 0 0 hold vid m4 ii4 vdda 0 cp_i
.options method=trap
* steps of at most 1 ns: against 50 ps, the same figures (vmid's current within 0.5 %)
.tran 1n 240n
.control
set num_threads=1
run
meas tran vpu19 find v(vpu) at=19n
meas tran vpd19 find v(vpd) at=19n
meas tran dpu find v(vpu) at=220n
meas tran dpd find v(vpd) at=220n
meas tran viu0 find v(viu) at=40n
meas tran viu1 find v(viu) at=240n
meas tran vid0 find v(vid) at=40n
meas tran vid1 find v(vid) at=240n
meas tran imid avg i(vm1) from=200n to=240n
let a = abs(dpu - 0.6)
let b = abs(dpd - 0.6)
let cp_p_off_dv_mv = 1e3*(a > b ? a : b)
let c = abs(viu1 - viu0)
let d = abs(vid1 - vid0)
let cp_i_off_dv_mv = 1e3*(c > d ? c : d)
let cp_p_off_vmid_ua = imid*1e6
echo "cp_p_off_dv_mv = $&cp_p_off_dv_mv"
echo "cp_i_off_dv_mv = $&cp_i_off_dv_mv"
echo "cp_p_off_vmid_ua = $&cp_p_off_vmid_ua"
.endc
.end

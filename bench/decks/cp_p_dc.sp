cp_p: UP and DN currents at vp = 0.3, 0.6, 0.9 V, I_p*R_p, supply current (operating points)
* Each instance has its own ideal 75 uA sink on ip and its own source on vp. A pump's current is
* the vp source's current with the switch on minus the same with both switches idle (Rp's share).
vdda vdda 0 {vdd}
vmid vmid 0 0.6
vhi hi 0 1.0
ven en 0 {vdd}
vpup3 vpup3 0 0.3
iiup3 ipup3 0 75u
vaup3 vdda vaup3 0
xup3 hi 0 0 hi en vpup3 vmid ipup3 vaup3 0 cp_p
vpup6 vpup6 0 0.6
iiup6 ipup6 0 75u
vaup6 vdda vaup6 0
xup6 hi 0 0 hi en vpup6 vmid ipup6 vaup6 0 cp_p
vpup9 vpup9 0 0.9
iiup9 ipup9 0 75u
vaup9 vdda vaup9 0
xup9 hi 0 0 hi en vpup9 vmid ipup9 vaup9 0 cp_p
vpdn3 vpdn3 0 0.3
iidn3 ipdn3 0 75u
vadn3 vdda vadn3 0
xdn3 0 hi hi 0 en vpdn3 vmid ipdn3 vadn3 0 cp_p
vpdn6 vpdn6 0 0.6
iidn6 ipdn6 0 75u
vadn6 vdda vadn6 0
xdn6 0 hi hi 0 en vpdn6 vmid ipdn6 vadn6 0 cp_p
vpdn9 vpdn9 0 0.9
iidn9 ipdn9 0 75u
vadn9 vdda vadn9 0
xdn9 0 hi hi 0 en vpdn9 vmid ipdn9 vadn9 0 cp_p
vpid3 vpid3 0 0.3
iiid3 ipid3 0 75u
vaid3 vdda vaid3 0
xid3 0 hi 0 hi en vpid3 vmid ipid3 vaid3 0 cp_p
vpid6 vpid6 0 0.6
iiid6 ipid6 0 75u
vaid6 vdda vaid6 0
xid6 0 hi 0 hi en vpid6 vmid ipid6 vaid6 0 cp_p
vpid9 vpid9 0 0.9
iiid9 ipid9 0 75u
vaid9 vdda vaid9 0
xid9 0 hi 0 hi en vpid9 vmid ipid9 vaid9 0 cp_p
.control
set num_threads=1
op
let cp_p_up_ua_03 = (i(vpup3) - i(vpid3))*1e6
let cp_p_dn_ua_03 = (i(vpid3) - i(vpdn3))*1e6
let cp_p_up_ua_06 = (i(vpup6) - i(vpid6))*1e6
let cp_p_dn_ua_06 = (i(vpid6) - i(vpdn6))*1e6
let cp_p_up_ua_09 = (i(vpup9) - i(vpid9))*1e6
let cp_p_dn_ua_09 = (i(vpid9) - i(vpdn9))*1e6
let rp = 0.3/(-i(vpid9))
let cp_p_ipr_v = 0.5*(cp_p_up_ua_06 + cp_p_dn_ua_06)*1e-6*rp
let cp_p_rp_kohm = rp/1000
let cp_p_idd_ua = i(vaid6)*1e6
let cp_p_vmid_ua = (i(vpid6))*1e6
echo "cp_p_up_ua_03 = $&cp_p_up_ua_03"
echo "cp_p_up_ua_06 = $&cp_p_up_ua_06"
echo "cp_p_up_ua_09 = $&cp_p_up_ua_09"
echo "cp_p_dn_ua_03 = $&cp_p_dn_ua_03"
echo "cp_p_dn_ua_06 = $&cp_p_dn_ua_06"
echo "cp_p_dn_ua_09 = $&cp_p_dn_ua_09"
echo "cp_p_ipr_v = $&cp_p_ipr_v"
echo "cp_p_rp_kohm = $&cp_p_rp_kohm"
echo "cp_p_idd_ua = $&cp_p_idd_ua"
.endc
.end

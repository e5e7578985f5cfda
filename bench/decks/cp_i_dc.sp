cp_i: UP current at vi = 0.3, 0.6, 0.9 V, loop state, supply current (operating points)
* Each instance has its own ideal 75 uA sink on ii and its own source on vi. UP is the vi source's
* current with UP on minus the same with both switches idle. DN is measured in cp_i_match.sp.
vdda vdda 0 {vdd}
vmid vmid 0 0.6
vhi hi 0 1.0
ven en 0 {vdd}
viup3 viup3 0 0.3
iiup3 iiup3 0 75u
vaup3 vdda vaup3 0
xup3 hi 0 0 hi en 0 viup3 vmid iiup3 vaup3 0 cp_i
viup6 viup6 0 0.6
iiup6 iiup6 0 75u
vaup6 vdda vaup6 0
xup6 hi 0 0 hi en 0 viup6 vmid iiup6 vaup6 0 cp_i
viup9 viup9 0 0.9
iiup9 iiup9 0 75u
vaup9 vdda vaup9 0
xup9 hi 0 0 hi en 0 viup9 vmid iiup9 vaup9 0 cp_i
viid3 viid3 0 0.3
iiid3 iiid3 0 75u
vaid3 vdda vaid3 0
xid3 0 hi 0 hi en 0 viid3 vmid iiid3 vaid3 0 cp_i
viid6 viid6 0 0.6
iiid6 iiid6 0 75u
vaid6 vdda vaid6 0
xid6 0 hi 0 hi en 0 viid6 vmid iiid6 vaid6 0 cp_i
viid9 viid9 0 0.9
iiid9 iiid9 0 75u
vaid9 vdda vaid9 0
xid9 0 hi 0 hi en 0 viid9 vmid iiid9 vaid9 0 cp_i
.control
set num_threads=1
op
let cp_i_up_ua_03 = (i(viup3) - i(viid3))*1e6
let cp_i_vn_03 = v(xid3.vn)
let cp_i_r_03 = v(xid3.r)
let cp_i_up_ua_06 = (i(viup6) - i(viid6))*1e6
let cp_i_vn_06 = v(xid6.vn)
let cp_i_r_06 = v(xid6.r)
let cp_i_up_ua_09 = (i(viup9) - i(viid9))*1e6
let cp_i_vn_09 = v(xid9.vn)
let cp_i_r_09 = v(xid9.r)
let cp_i_idd_ua = i(vaid6)*1e6
echo "cp_i_up_ua_03 = $&cp_i_up_ua_03"
echo "cp_i_up_ua_06 = $&cp_i_up_ua_06"
echo "cp_i_up_ua_09 = $&cp_i_up_ua_09"
echo "cp_i_idd_ua = $&cp_i_idd_ua"
echo "cp_i_vn_03 = $&cp_i_vn_03"
echo "cp_i_vn_06 = $&cp_i_vn_06"
echo "cp_i_vn_09 = $&cp_i_vn_09"
echo "cp_i_r_03 = $&cp_i_r_03"
echo "cp_i_r_06 = $&cp_i_r_06"
echo "cp_i_r_09 = $&cp_i_r_09"
.endc
.end

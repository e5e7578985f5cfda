cp_i: UP-DN mismatch at vi = 0.3, 0.6, 0.9 V from simultaneous 1 ns UP and DN pulses every 4 ns
* Both switches turn together, as at lock, so the dump node and the matching loop see nothing; the
* vi source's mean current over 10 cycles, less its idle current, is (I_up - I_dn)/4. The idle
* current is the same source's before the pulses start (UP and DN off: the operating point, which
* an idle instance holds throughout; against one in this deck: the same net currents to 6 digits).
vdda vdda 0 {vdd}
vmid vmid 0 0.6
ven en 0 {vdd}
* the detector's outputs: 60 ps edges through 50 ohm (review R3-4), from 2 ns; read over the 10
* cycles from 6 ns (the same figures as from 24 ns to 6 digits: nothing moves before the pulses)
vpu pu0 0 pulse(0 1.0 2n 60p 60p 0.94n 4n)
vpb pb0 0 pulse(1.0 0 2n 60p 60p 0.94n 4n)
rpu pu0 pu 50
rpb pb0 pb 50
vip3 vip3 0 0.3
iip3 iip3 0 75u
xp3 pu pb pu pb en 0 vip3 vmid iip3 vdda 0 cp_i
vip6 vip6 0 0.6
iip6 iip6 0 75u
xp6 pu pb pu pb en 0 vip6 vmid iip6 vdda 0 cp_i
vip9 vip9 0 0.9
iip9 iip9 0 75u
xp9 pu pb pu pb en 0 vip9 vmid iip9 vdda 0 cp_i
.options method=trap
.tran 10p 46n
.control
set num_threads=1
run
meas tran ip3 avg i(vip3) from=6n to=46n
meas tran id3 avg i(vip3) from=0 to=1.5n
meas tran rpp3 pp v(xp3.r) from=6n to=46n
let cp_i_net_ua_03 = (ip3 - id3)*4e6
echo "cp_i_net_ua_03 = $&cp_i_net_ua_03"
let cp_i_rpp_mv_03 = rpp3*1e3
echo "cp_i_rpp_mv_03 = $&cp_i_rpp_mv_03"
meas tran ip6 avg i(vip6) from=6n to=46n
meas tran id6 avg i(vip6) from=0 to=1.5n
meas tran rpp6 pp v(xp6.r) from=6n to=46n
let cp_i_net_ua_06 = (ip6 - id6)*4e6
echo "cp_i_net_ua_06 = $&cp_i_net_ua_06"
let cp_i_rpp_mv_06 = rpp6*1e3
echo "cp_i_rpp_mv_06 = $&cp_i_rpp_mv_06"
meas tran ip9 avg i(vip9) from=6n to=46n
meas tran id9 avg i(vip9) from=0 to=1.5n
meas tran rpp9 pp v(xp9.r) from=6n to=46n
let cp_i_net_ua_09 = (ip9 - id9)*4e6
echo "cp_i_net_ua_09 = $&cp_i_net_ua_09"
let cp_i_rpp_mv_09 = rpp9*1e3
echo "cp_i_rpp_mv_09 = $&cp_i_rpp_mv_09"
.endc
.end

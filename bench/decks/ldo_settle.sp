ldo_settle: en step to vout within 1 % at a 12 mA resistive load
* vin, vref and ib already on; en rises at 0.2 us; the load is 83 ohm (12 mA at 1.0 V).
vin vin 0 dc {vdd}
vref vref 0 dc {vdd*5/6}
iib 0 ib dc 10u
ven en 0 pulse(0 {vdd} 0.2u 1n 1n 10u 20u)
xldo vin vref vout ib en pgood 0 ldo
rload vout 0 83
.options method=trap
.control
set num_threads=1
* steps of at most 1 ns: against 0.5 ns the settling and pgood times within 0.3 %
tran 1n 3u
let vf = v(vout)[length(v(vout))-1]
let err = abs(v(vout)/vf - 1)
meas tran tlast when err=0.01 cross=last
meas tran tpg when v(pgood)=0.6 rise=1
let ldo_settle_us = (tlast - 0.2e-6)*1e6
let ldo_pgood_us = (tpg - 0.2e-6)*1e6
echo "ldo_settle_us = $&ldo_settle_us"
echo "ldo_pgood_us = $&ldo_pgood_us"
echo "ldo_vout_final_v = $&vf"
meas tran ldo_vout_max_v max v(vout) from=0.2u to=3u
.endc
.end

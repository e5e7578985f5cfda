ldo_step: load steps 12 -> 1 -> 12 mA (10 ns edges); overshoot, droop and the ringing left
* Residual peak-to-peak over the last 0.5 us of each step shows whether the loop has settled
* (an unstable loop keeps ringing).
vin vin 0 dc {vdd}
vref vref 0 dc {vdd*5/6}
iib 0 ib dc 10u
ven en 0 dc {vdd}
xldo vin vref vout ib en pgood 0 ldo
iload vout 0 dc 12m pwl(0 12m 1u 12m 1.01u 1m 2u 1m 2.01u 12m)
.options method=trap
.control
set num_threads=1
tran 0.2n 3u
meas tran ldo_step_vmax_v max v(vout) from=1u to=2u
meas tran ldo_step_vmin_v min v(vout) from=2u to=3u
meas tran pp1 pp v(vout) from=1.5u to=2u
meas tran pp2 pp v(vout) from=2.5u to=3u
let ldo_ring_1ma_mv = pp1*1000
let ldo_ring_12ma_mv = pp2*1000
echo "ldo_ring_1ma_mv = $&ldo_ring_1ma_mv"
echo "ldo_ring_12ma_mv = $&ldo_ring_12ma_mv"
.endc
.end

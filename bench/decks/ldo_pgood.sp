ldo_pgood: where pgood falls, as a fraction of vref, while an overload pulls vout down
* The load ramps 12 -> 400 mA in 4 us (slow against the loop); past the pass's reach vout falls.
vin vin 0 dc {vdd}
vref vref 0 dc {vdd*5/6}
iib 0 ib dc 10u
ven en 0 dc {vdd}
xldo vin vref vout ib en pgood 0 ldo
iload vout 0 dc 12m pwl(0 12m 0.5u 12m 4.5u 400m)
.options method=trap
.control
set num_threads=1
* steps of at most 2 ns: against 1 ns the same trip to 6 digits
tran 2n 4.5u
meas tran tfall when v(pgood)=0.6 fall=1
meas tran vtrip find v(vout) when v(pgood)=0.6 fall=1
let ldo_pgood_trip_pct = 100*vtrip/v(vref)[0]
echo "ldo_pgood_trip_pct = $&ldo_pgood_trip_pct"
.endc
.end

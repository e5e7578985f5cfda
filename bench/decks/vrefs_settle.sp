vrefs_settle: start-up with fast pulsed; vref within 1 % and vmid within 5 mV of their DC values
* vdda ramps 0 -> vdd in 0.1 us; vddd (ldo_d, ideal here) is on; fast is high 0.1 .. 1.1 us.
* The settle time counts from the end of the vdda ramp to the last time either is outside its band.
vdda vdda0 0 dc {vdd} pwl(0 0 0.1u {vdd})
* the specification's ripple, 20 mV peak-to-peak at 1 MHz, from 2 us: ready must hold
vrip vdda vdda0 dc 0 sin(0 10m 1meg 2u)
vddd vddd 0 dc 1.0
vfast fast 0 dc 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.1u {vdd} 1.101u 0)
xrefs vdda vddd fast vref vmid vbv ready 0 vrefs
.options method=trap
.control
set num_threads=1
op
set vref_dc = $&v(vref)
set vmid_dc = $&v(vmid)
set vbv_dc = $&v(vbv)
tran 1n 6u
let eref = abs(v(vref)/$vref_dc - 1)
let emid = abs(v(vmid) - $vmid_dc)
let ebv = abs(v(vbv) - $vbv_dc)
meas tran tref when eref=0.01 cross=last
meas tran tmid when emid=0.005 cross=last
meas tran trdy when v(ready)=0.6 rise=last
let vrefs_settle_us = (max(tref, tmid) - 0.1e-6)*1e6
let vref_settle_us = (tref - 0.1e-6)*1e6
let vmid_settle_us = (tmid - 0.1e-6)*1e6
let ready_us = (trdy - 0.1e-6)*1e6
echo "vrefs_settle_us = $&vrefs_settle_us"
echo "vref_settle_us = $&vref_settle_us"
echo "vmid_settle_us = $&vmid_settle_us"
echo "vrefs_ready_us = $&ready_us"
echo "vref_dc_v = $vref_dc"
meas tran vref_end_v find v(vref) at=6u
meas tran vrefs_ready_min_v min v(ready) from=1.5u to=6u
meas tran vmid_end_v find v(vmid) at=6u
let ebvm = ebv*1000
meas tran vbv_err_2us_mv find ebvm at=2u
meas tran vbv_err_6us_mv find ebvm at=6u

.endc
.end

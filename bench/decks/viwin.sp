viwin: thresholds measured by a slow ramp of vi, 0.4 to 0.8 V and back in 4 us (vddd = 1.0 V)
vddd vddd 0 1.0
vvi vi 0 pwl(0 0.4 0.2u 0.4 2.2u 0.8 2.4u 0.8 4.4u 0.4)
x1 vi vddd 0 lo hi viwin
clo lo 0 5f
chi hi 0 5f
.options method=trap
.tran 1n 4.4u
.control
set num_threads=1
run
meas tran tlo_r when v(lo)=0.5 fall=1
meas tran thi_r when v(hi)=0.5 rise=1
meas tran thi_f when v(hi)=0.5 fall=1
meas tran tlo_f when v(lo)=0.5 rise=1
meas tran idd avg i(vddd) from=0.1u to=4.4u
let viwin_lo_v = 0.4 + (tlo_r - 0.2e-6)*0.2e6
let viwin_hi_v = 0.4 + (thi_r - 0.2e-6)*0.2e6
let viwin_hi_down_v = 0.8 - (thi_f - 2.4e-6)*0.2e6
let viwin_lo_down_v = 0.8 - (tlo_f - 2.4e-6)*0.2e6
let viwin_idd_ua = -idd*1e6
echo "viwin_lo_v = $&viwin_lo_v"
echo "viwin_hi_v = $&viwin_hi_v"
echo "viwin_lo_down_v = $&viwin_lo_down_v"
echo "viwin_hi_down_v = $&viwin_hi_down_v"
echo "viwin_idd_ua = $&viwin_idd_ua"
.endc
.end

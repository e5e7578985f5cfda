viwin: thresholds measured by a slow ramp of vi, 0.4 to 0.8 V in 20 us and back (vddd = 1.0 V)
* lo asserts as vi falls through 0.5 V (viwin_lo_v); hi asserts as vi rises through 0.7 V (viwin_hi_v).
* The crossings the other way are printed too: their difference is the comparators' delay at 20 uV/ns.
vddd vddd 0 1.0
vvi vi 0 pwl(0 0.4 1u 0.4 21u 0.8 22u 0.8 42u 0.4)
x1 vi vddd 0 lo hi viwin
clo lo 0 5f
chi hi 0 5f
.options method=trap
.tran 5n 42u
.control
set num_threads=1
run
meas tran tlo_r when v(lo)=0.5 fall=1
meas tran thi_r when v(hi)=0.5 rise=1
meas tran thi_f when v(hi)=0.5 fall=1
meas tran tlo_f when v(lo)=0.5 rise=1
meas tran idd avg i(vddd) from=0.5u to=42u
let viwin_lo_up_v = 0.4 + (tlo_r - 1e-6)*0.02e6
let viwin_hi_v = 0.4 + (thi_r - 1e-6)*0.02e6
let viwin_hi_down_v = 0.8 - (thi_f - 22e-6)*0.02e6
let viwin_lo_v = 0.8 - (tlo_f - 22e-6)*0.02e6
let viwin_idd_ua = -idd*1e6
echo "viwin_lo_v = $&viwin_lo_v"
echo "viwin_hi_v = $&viwin_hi_v"
echo "viwin_lo_up_v = $&viwin_lo_up_v"
echo "viwin_hi_down_v = $&viwin_hi_down_v"
echo "viwin_idd_ua = $&viwin_idd_ua"
.endc
.end

dr1_clk: DR-1, the logic clock runs at ref/2 from vdda alone while vddd is 0 V
* The outside reference: CMOS at the corner's vdd, 250 MHz, 100 ps edges (0-100 %), through 50 Ohm.
vref_in refd0 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref refd0 ref 50
vvdda vdda 0 {vdd}
* vddd is off: ldo_d is not yet enabled at cold start
vvddd vddd 0 0
* the PFD's receiver on the dead rail stays on the same reference net (input at 1.2 V on a 0 V cell)
x0 ref refd vddd 0 refbuf
x1 ref ck vdda 0 refbuf_a
x2 ck clk clkb vdda 0 tspc_div2
* the logic's clock tree: an estimate of its load
cclk clk 0 20f
.options method=trap
.csparam vh={vdd/2}
.control
set num_threads=1
* 20 reference cycles, 200 steps a cycle at most 20 ps; the clock's period over its last 4 cycles
tran 5p 82n 0 5p
meas tran t1 when v(clk)=$&vh rise=6
meas tran t2 when v(clk)=$&vh rise=10
meas tran clk_hi max v(clk) from=40n to=80n
meas tran clk_lo min v(clk) from=40n to=80n
meas tran refd_max max v(refd) from=40n to=80n
let dr1_clk_mhz = 4/(t2 - t1)/1e6
let dr1_clk_swing_v = clk_hi - clk_lo
let dr1_refd_max_v = refd_max
print dr1_clk_mhz dr1_clk_swing_v dr1_refd_max_v
.endc
.end

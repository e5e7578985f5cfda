lvl_up: the status level shifter, vddd levels in, vdda levels out, with vddd at 1.0 V and at 0 V
* Copy 1, vddd = 1.0 V: the input is a status signal like tap (62.5 MHz), a vddd-level CMOS edge
* of 50 ps (0-100 %) through 1 kOhm, about a small gate's output on vddd. Its load: the logic's
* synchronising flip-flop, ~5 fF (the cell carries its own wire).
vvdda vdda 0 {vdd}
vvddd vddd 0 1.0
vin ind 0 pulse(0 1.0 1n 50p 50p 7.95n 16n)
rin ind in 1k
x1 in out vddd vdda 0 lvl_up
cl1 out 0 5f
* Copy 2, cold start: vddd (ldo_d not yet enabled) and the status source on it at 0 V, while vdda
* ramps from 0 to its corner value in 100 ns.
vvdda2 vdda2 0 pwl(0 0 100n {vdd})
vvddd2 vddd2 0 0
rin2 in2 0 1k
x2 in2 out2 vddd2 vdda2 0 lvl_up
cl2 out2 0 5f
.csparam vdda_v={vdd}
.options method=trap
.control
set num_threads=1
* copy 1 over one input period at 2 ps steps
tran 2p 20n
* delays from the input's half-vddd crossing to the output's half-vdda crossing, rising and falling
let vh = vdda_v / 2
meas tran dr trig v(in) val=0.5 rise=1 targ v(out) val=$&vh rise=1
meas tran df trig v(in) val=0.5 fall=1 targ v(out) val=$&vh fall=1
* levels of copy 1 within its high and low halves (5-8 ns high, 13-16 ns low)
meas tran ohi min v(out) from=5n to=8n
meas tran olo max v(out) from=13n to=16n
set dr_v = $&dr
set df_v = $&df
set ohi_v = $&ohi
set olo_v = $&olo
* copy 2: the whole ramp at 0.5 ns steps; the highest output once vdda is above half its value
* (the logic can read it from then)
tran 0.5n 200n
let vh = vdda_v / 2
meas tran t50 when v(vdda2)=$&vh rise=1
meas tran offmax max v(out2) from=$&t50 to=200n
* (bench/io_blocks.py judges the levels against vdda and takes the larger delay)
let lvl_up_rise_ps = $dr_v * 1e12
let lvl_up_fall_ps = $df_v * 1e12
let lvl_up_hi_v = $ohi_v
let lvl_up_lo_v = $olo_v
let lvl_up_off_out_v = offmax
print lvl_up_rise_ps lvl_up_fall_ps lvl_up_hi_v lvl_up_lo_v lvl_up_off_out_v
.endc
.end

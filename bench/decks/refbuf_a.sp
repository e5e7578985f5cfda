refbuf_a: delay and current of the logic clock's reference receiver (vdda, loaded by its tspc_div2)
* The outside reference: CMOS at the corner's vdd, 250 MHz, 100 ps edges (0-100 %), through 50 Ohm.
vref_in ind 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref ind in 50
vvdda vdda 0 {vdd}
* the divider has its own copy of vdda so that the receiver's current is read alone
vvdda2 vdda2 0 {vdd}
x1 in ck vdda 0 refbuf_a
x2 ck q qb vdda2 0 tspc_div2
.options method=trap
.csparam vh={vdd/2}
.control
set num_threads=1
tran 1p 14n 0 1p
meas tran refbuf_a_delay_s trig v(in) val=$&vh rise=3 targ v(ck) val=$&vh rise=3
meas tran refbuf_a_fall_s trig v(in) val=$&vh fall=3 targ v(ck) val=$&vh fall=3
meas tran refbuf_a_iavg avg i(vvdda) from=9n to=13n
let refbuf_a_delay_ps = refbuf_a_delay_s*1e12
let refbuf_a_fall_ps = refbuf_a_fall_s*1e12
let refbuf_a_i_ua = -refbuf_a_iavg*1e6
print refbuf_a_delay_ps refbuf_a_fall_ps refbuf_a_i_ua
.endc
.end

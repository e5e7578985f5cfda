refbuf: delay and current of the PFD's reference receiver (vddd 1.0 V, rail input from outside at vdd)
* The outside reference: CMOS at the corner's vdd, 250 MHz, 100 ps edges (0-100 %), through 50 Ohm.
vref_in ind 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rref ind in 50
vvddd vddd 0 1.0
x1 in out vddd 0 refbuf
* its load: the PFD's ref input (the PFD on a rail of its own, its fb input held low)
vddp vddp 0 1.0
xpfd out 0 up upb dn dnb vddp 0 pfd
.options method=trap
.csparam vh={vdd/2}
.control
set num_threads=1
* delay from the input's mid-rail to the output's mid-rail, rising (the edge the PFD uses)
* steps of at most 2 ps: against 1 ps, delays within 0.01 ps and the pushing within 0.2 %
tran 2p 14n 0 2p
meas tran refbuf_delay_s trig v(in) val=$&vh rise=3 targ v(out) val=0.5 rise=3
meas tran refbuf_fall_s trig v(in) val=$&vh fall=3 targ v(out) val=0.5 fall=3
meas tran refbuf_iavg avg i(vvddd) from=9n to=13n
let refbuf_delay_ps = refbuf_delay_s*1e12
let refbuf_fall_ps = refbuf_fall_s*1e12
let refbuf_i_ua = -refbuf_iavg*1e6
print refbuf_delay_ps refbuf_fall_ps refbuf_i_ua
* delay pushing by vddd: +-10 mV, each run to just after the third rising edge (9 ns)
alter vvddd dc=1.01
tran 2p 9.6n 0 2p
meas tran dhi trig v(in) val=$&vh rise=3 targ v(out) val=0.505 rise=3
set dhi_v = $&dhi
alter vvddd dc=0.99
tran 2p 9.6n 0 2p
meas tran dlo trig v(in) val=$&vh rise=3 targ v(out) val=0.495 rise=3
let refbuf_push_fs_per_mv = ($dhi_v - dlo)*1e15/20
print refbuf_push_fs_per_mv
.endc
.end

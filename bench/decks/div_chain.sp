div_chain: the whole divider at 8 GHz in: each stage's frequency, currents, and the delay from VCO edge to fb edge
* The VCO: 0.4 V peak a side about vddv = 1.0 V at 8 GHz, through 100 Ohm a side (half the tank's Rp).
vp sp 0 dc 1.0 sin(1.0 0.4 8e9)
vn sn 0 dc 1.0 sin(1.0 -0.4 8e9)
rsp sp ip 100
rsn sn in 100
* vddd (ldo_d): 1.0 V to 24 ns, then 0.98 V, then 1.02 V from 32 ns (100 ps steps), for the delay's
* supply pushing; apart, the 50 uA bias currents that bias_cgm sources from vdda
vdd1 vddd 0 pwl(0 1.0 24n 1.0 24.1n 0.98 32n 0.98 32.1n 1.02)
vdda vdda 0 {vdd}
ib1 vdda ib1 50u
ib2 vdda ib2 50u
xdiv ip in fb tap ib1 ib2 vddd 0 divider
* loads: fb drives the PFD's fb input (its reference input held low, on a rail of its own);
* tap goes through lvl_up to the logic
vddp vddp 0 1.0
xpfd 0 fb up upb dn dnb vddp 0 pfd
xlu tap tapa vddd vdda 0 lvl_up
ctapa tapa 0 5f
* 1 fC kicks stand for the noise that starts each CML /2 from its balanced point
ik1 0 xdiv.d2p pulse(0 20u 20p 10p 10p 30p 1)
ik2 0 xdiv.d4p pulse(0 20u 20p 10p 10p 30p 1)
* rshunt: the tspc nodes need a dc path
.options method=trap rshunt=1e9
.control
set num_threads=1
* 40 ns, 25 steps a VCO cycle: against 40 (and 40 against 50) the delay, its pushing, the currents
* and the swings agree within 0.2 %. fb's charge (div_q_fb_pc) moves by up to 0.5 fC with any change
* of step (2.5 to 6.25 ps, even 4.167 against 4.1667 ps): 1 % of it at tt, 11 % at slow (4.5 fC)
tran 5p 40n
* Each stage's frequency from its rising crossings in 8..40 ns (the 20 mV steps of vddd change no
* count): (count - 1) over the time from the
* first to the last one, with no meas that can miss. A stage that misses edges shows as a wrong
* frequency (expected: d2 4000, d4 2000, cmos 2000, d8 1000, d16 500, fb 250, tap 62.5 MHz).
let t1 = 8e-9
let t2 = 40e-9
let n = length(time)
let tt = time[1,n-1]
let k = 0
foreach fig div1_mhz div2_mhz div_cmos_mhz div_d8_mhz div_d16_mhz div_fb_mhz div_tap_mhz
  let sig = (v(xdiv.d2p) - v(xdiv.d2n)) * (k eq 0) + (v(xdiv.d4p) - v(xdiv.d4n)) * (k eq 1)
  let sig = sig + (v(xdiv.d4) - 0.5) * (k eq 2) + (v(xdiv.d8) - 0.5) * (k eq 3)
  let sig = sig + (v(xdiv.d16) - 0.5) * (k eq 4) + (v(fb) - 0.5) * (k eq 5) + (v(tap) - 0.5) * (k eq 6)
  let b = sig gt 0
  let db = b[1,n-1] - b[0,n-2]
  let r = (db gt 0.5) * (tt gt t1) * (tt lt t2)
  let cnt = floor(mean(r) * length(r) + 0.5)
  let f = (cnt - 1) / (vecmax(r * tt) - vecmin(r * tt + (1 - r)) + 1e-30) / 1e6 * (cnt gt 1)
  echo "$fig = $&f"
  let k = k + 1
end
* currents at vddd = 1.0 V over 8..24 ns (4 fb periods, one tap period): vddd alone (div_iddd_ma),
* and with the two bias currents (div_i_ma, the divider's whole current)
meas tran iavg avg i(vdd1) from=8n to=24n
let div_iddd_ma = -iavg * 1000
let div_i_ma = div_iddd_ma + 0.1
echo "div_iddd_ma = $&div_iddd_ma"
echo "div_i_ma = $&div_i_ma"
* the charge from vddd above its mean in the 300 ps from 50 ps before each fb rising edge (the last
* TSPC's and the PFD input's share, which the behavioural divider adds at its fb edge)
let b = v(fb) gt 0.5
let db = b[1,n-1] - b[0,n-2]
let r = (db gt 0.5) * (tt gt 8e-9) * (tt lt 23e-9)
let tfb = vecmax(r * tt)
let qa = tfb - 50e-12
let qb = tfb + 250e-12
meas tran qfb integ i(vdd1) from=$&qa to=$&qb
let div_q_fb_pc = (-qfb - div_iddd_ma * 1e-3 * 300e-12) * 1e12
echo "div_q_fb_pc = $&div_q_fb_pc"
meas tran d2sw pp v(xdiv.d2p) from=20n to=22n
echo "div1_out_pp_v = $&d2sw"
meas tran d2cm avg v(xdiv.d2p) from=20n to=22n
echo "div1_out_cm_v = $&d2cm"
meas tran d4sw pp v(xdiv.d4p) from=20n to=22n
echo "div2_out_pp_v = $&d4sw"
meas tran d4cm avg v(xdiv.d4p) from=20n to=22n
echo "div2_out_cm_v = $&d4cm"
meas tran duty avg v(xdiv.d4) from=20n to=22n
let duty = duty * 100
echo "cml2cmos_duty_pct = $&duty"
* The stages' waveforms, for the delay from VCO edge to fb edge at each vddd: bench/divider.py
* traces the last fb rising edge before 24, 32 and 40 ns back through the stages. Written into this
* run's folder, whose path the shell prints.
set wr_singlescale
set wr_vecnames
linearize v(ip) v(in) v(xdiv.d2p) v(xdiv.d2n) v(xdiv.d4p) v(xdiv.d4n) v(xdiv.d4) v(xdiv.d8) v(xdiv.d16) v(fb)
wrdata chain.txt v(ip) v(in) v(xdiv.d2p) v(xdiv.d2n) v(xdiv.d4p) v(xdiv.d4n) v(xdiv.d4) v(xdiv.d8) v(xdiv.d16) v(fb)
shell pwd -P
.endc
.end

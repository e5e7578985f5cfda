* divider chain at 8 GHz input: fb and tap frequencies, current from vddd
vdd1 vddd 0 1.0
* VCO-like drive: common mode 1.0 V, 0.45 V peak a side, 8 GHz
vp ip 0 dc 1.0 sin(1.0 0.45 8e9)
vn in 0 dc 1.0 sin(1.0 -0.45 8e9)
* bias currents from bias_cgm: 50 uA into each CML stage's diode (drawn from vddd here so that
* div_i_ma counts them; in the chip they come from vdda)
ib1 vddd ib1 50u
ib2 vddd ib2 50u
xdiv ip in fb tap ib1 ib2 vddd 0 divider
* loads: fb drives the PFD (~5 fF of gates and wire), tap the logic's tap counter
cfb fb 0 5f
ctap tap 0 5f
* a nodeset tips the CML latches off their balanced point for the operating point
.nodeset v(xdiv.d2p)=0.9 v(xdiv.d2n)=0.8 v(xdiv.d4p)=0.9 v(xdiv.d4n)=0.8
.options method=trap
.control
set num_threads=1
tran 2.5p 40n
* Each stage's frequency from its rising crossings in 8..40 ns: (count - 1) over the time from the
* first to the last one, with no meas that can miss. A stage that misses edges shows as a wrong
* frequency (expected: d2 4000, d4 2000, cmos 2000, d8 1000, d16 500, fb 250, tap 62.5 MHz).
let t1 = 8e-9
let t2 = 40e-9
let b = v(xdiv.d2p) gt v(xdiv.d2n)
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let r = (db gt 0.5) * (tt gt t1) * (tt lt t2)
let cnt = mean(r) * length(r)
let tlast = vecmax(r * tt)
let tfirst = vecmin(r * tt + (1 - r) * 1)
let f = (cnt - 1) / (tlast - tfirst + 1e-30) / 1e6 * (cnt gt 1)
echo "div1_mhz = $&f"
let b = v(xdiv.d4p) gt v(xdiv.d4n)
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let r = (db gt 0.5) * (tt gt t1) * (tt lt t2)
let cnt = mean(r) * length(r)
let tlast = vecmax(r * tt)
let tfirst = vecmin(r * tt + (1 - r) * 1)
let f = (cnt - 1) / (tlast - tfirst + 1e-30) / 1e6 * (cnt gt 1)
echo "div2_mhz = $&f"
let b = v(xdiv.d4) gt 0.5
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let r = (db gt 0.5) * (tt gt t1) * (tt lt t2)
let cnt = mean(r) * length(r)
let tlast = vecmax(r * tt)
let tfirst = vecmin(r * tt + (1 - r) * 1)
let f = (cnt - 1) / (tlast - tfirst + 1e-30) / 1e6 * (cnt gt 1)
echo "div_cmos_mhz = $&f"
let b = v(xdiv.d8) gt 0.5
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let r = (db gt 0.5) * (tt gt t1) * (tt lt t2)
let cnt = mean(r) * length(r)
let tlast = vecmax(r * tt)
let tfirst = vecmin(r * tt + (1 - r) * 1)
let f = (cnt - 1) / (tlast - tfirst + 1e-30) / 1e6 * (cnt gt 1)
echo "div_d8_mhz = $&f"
let b = v(xdiv.d16) gt 0.5
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let r = (db gt 0.5) * (tt gt t1) * (tt lt t2)
let cnt = mean(r) * length(r)
let tlast = vecmax(r * tt)
let tfirst = vecmin(r * tt + (1 - r) * 1)
let f = (cnt - 1) / (tlast - tfirst + 1e-30) / 1e6 * (cnt gt 1)
echo "div_d16_mhz = $&f"
let b = v(fb) gt 0.5
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let r = (db gt 0.5) * (tt gt t1) * (tt lt t2)
let cnt = mean(r) * length(r)
let tlast = vecmax(r * tt)
let tfirst = vecmin(r * tt + (1 - r) * 1)
let f = (cnt - 1) / (tlast - tfirst + 1e-30) / 1e6 * (cnt gt 1)
echo "div_fb_mhz = $&f"
let b = v(tap) gt 0.5
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let r = (db gt 0.5) * (tt gt t1) * (tt lt t2)
let cnt = mean(r) * length(r)
let tlast = vecmax(r * tt)
let tfirst = vecmin(r * tt + (1 - r) * 1)
let f = (cnt - 1) / (tlast - tfirst + 1e-30) / 1e6 * (cnt gt 1)
echo "div_tap_mhz = $&f"
* supply current averaged over 16 ns (4 fb periods, one tap period) at the end
meas tran iavg avg i(vdd1) from=24n to=40n
let div_i_ma = -iavg * 1000
echo "div_i_ma = $&div_i_ma"
meas tran d2sw pp v(xdiv.d2p) from=30n to=32n
echo "div1_out_pp_v = $&d2sw"
meas tran d2cm avg v(xdiv.d2p) from=30n to=32n
echo "div1_out_cm_v = $&d2cm"
meas tran d4sw pp v(xdiv.d4p) from=30n to=32n
echo "div2_out_pp_v = $&d4sw"
meas tran d4cm avg v(xdiv.d4p) from=30n to=32n
echo "div2_out_cm_v = $&d4cm"
meas tran duty avg v(xdiv.d4) from=30n to=32n
let duty = duty * 100
echo "cml2cmos_duty_pct = $&duty"
.endc
.end

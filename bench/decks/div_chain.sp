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
.ic v(xdiv.d2p)=0.9 v(xdiv.d2n)=0.8 v(xdiv.d4p)=0.9 v(xdiv.d4n)=0.8
.options method=trap
.control
set num_threads=1
tran 2.5p 40n
* fb: period from its 3rd to its 8th rising edge (after ~12 ns of start-up)
meas tran fa when v(fb)=0.5 rise=3
meas tran fb8 when v(fb)=0.5 rise=8
let div_fb_mhz = 5 / (fb8 - fa) / 1e6
echo "div_fb_mhz = $&div_fb_mhz"
* tap: first to second rising edge after 8 ns
meas tran ta when v(tap)=0.5 rise=1 from=8n
meas tran tb when v(tap)=0.5 rise=2 from=8n
let div_tap_mhz = 1 / (tb - ta) / 1e6
echo "div_tap_mhz = $&div_tap_mhz"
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
.endc
.end

vco_tran: the VCO kicked from rest, frequency, current, swing and device stress
* One band code and one vi a run; bench/vco.py rewrites the .param line marked "knobs".
* Ideal sources: vddv = 1.0 V (ldo_v), vp = vmid = 0.6 V, vbv (vrefs' vmid + varactor threshold),
* ib = 50 uA sourced into the tail source's diode; codes at vdda = {vdd}.
.param code=64 vival=0.6 vpval=0.6 vbvval=1.0 vddvval=1.0 tailcode=0 tstop=2.5n tmeas=1.75n tstep=4p tbyp=1p qkick=500f
* knobs
* bit k of a code, 0 or 1 (the band code's b0..b6 and the tail code's t0..t4)
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

xvco outp outn vp vi vbv b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 ib byp vddv 0 vco
* the next stages a side (the divider's first CML /2 with the rest of its chain, outbuf with its
* samplers) as their large-signal equivalent at the tank's frequency and swing: capacitance cld
* and loss rld, measured on the cells at the corner by vco_load.sp (bench/vco.py writes them;
* the defaults are tt's). rld returns to the coil's centre tap, so it carries no DC.
.param cld=84.4f rld=3.09k
cldp outp 0 {cld}
cldn outn 0 {cld}
rldp outp vddv {rld}
rldn outn vddv {rld}

vddv vddv 0 {vddvval}
vp vp 0 {vpval}
vi vi 0 {vival}
vbv vbv 0 {vbvval}
iib 0 ib 50u
* byp: the sequencer's bypass (vdda level, 1 kOhm, 100 ps edges), closed for the DC point and
* opened at tbyp (bench/vco.py opens it at once: the bypass is open in operation; the DC point is
* the same either way; tbyp >= tstop keeps it closed)
vbyp bypd 0 pwl(0 {vdd} {tbyp} {vdd} {tbyp+100p} 0)
rbyp bypd byp 1k
vb0 b0 0 {bit(code, 0)*vdd}
vb1 b1 0 {bit(code, 1)*vdd}
vb2 b2 0 {bit(code, 2)*vdd}
vb3 b3 0 {bit(code, 3)*vdd}
vb4 b4 0 {bit(code, 4)*vdd}
vb5 b5 0 {bit(code, 5)*vdd}
vb6 b6 0 {bit(code, 6)*vdd}
vt0 t0 0 {bit(tailcode, 0)*vdd}
vt1 t1 0 {bit(tailcode, 1)*vdd}
vt2 t2 0 {bit(tailcode, 2)*vdd}
vt3 t3 0 {bit(tailcode, 3)*vdd}
vt4 t4 0 {bit(tailcode, 4)*vdd}

* kick the tank: a charge qkick into outp at 10 ps (the pulse's area: qkick/50p for 50 ps), so that
* it starts near its final swing (an .ic on outp/outn makes the operating point put ~36 mA in the
* main coil's 2.8 ohm). bench/vco.py kicks 500 fC (f settled within ~50 ppm by 1.75 ns at slow, see
* its notes), and 50 fC (~30 mV) for the start-up time.
ikick 0 outp pulse(0 {qkick/50p} 10p 10p 10p 40p)
* KLU: the same f to 6 digits as the default solver, ~4 % less CPU (code 64, vi 0.6 V, tt, 14:05 UTC)
.options method=trap klu
.tran {tstep} {tstop} 0 {tstep}

.control
set num_threads=1
run
* the measuring window: the last cycles (the same as tmeas and tstop above)
let tmeas = 1.75e-9
let tstop = 2.5e-9
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td=$&tmeas
meas tran tb when vd=0 rise=5 td=$&tmeas
let f = 4/(tb - ta)
echo "vco_f_hz = $&f"
meas tran iavg avg i(vddv) from=$&tmeas to=$&tstop
let icore = -iavg*1e3
echo "vco_i_ma = $&icore"
meas tran vco_vx_v avg v(xvco.x) from=$&tmeas to=$&tstop
meas tran vco_vtail_v avg v(xvco.tail) from=$&tmeas to=$&tstop
meas tran vmx max v(outp) from=$&tmeas to=$&tstop
meas tran vmn min v(outp) from=$&tmeas to=$&tstop
let swing = (vmx - vmn)/2
echo "vco_swing_v = $&swing"
* device stress, each printed as the peak |V| over the window; bench/vco.py takes the largest.
* pair M1: gate outn, drain outp, source tail (M2 is its mirror image)
let s_pair_gs = abs(v(outn) - v(xvco.tail))
let s_pair_gd = abs(v(outn) - v(outp))
meas tran pair_vgs_v max s_pair_gs from=$&tmeas to=$&tstop
meas tran pair_vgd_v max s_pair_gd from=$&tmeas to=$&tstop
echo "pair_vgs_v = $&pair_vgs_v"
echo "pair_vgd_v = $&pair_vgd_v"
* bank switch of bit k: D = np_k, S = nn_k, G = g_k
let s_gs0 = abs(v(xvco.xbank.g0) - v(xvco.xbank.nn0))
let s_gd0 = abs(v(xvco.xbank.g0) - v(xvco.xbank.np0))
meas tran sw0_vgs_v max s_gs0 from=$&tmeas to=$&tstop
meas tran sw0_vgd_v max s_gd0 from=$&tmeas to=$&tstop
echo "sw0_vgs_v = $&sw0_vgs_v"
echo "sw0_vgd_v = $&sw0_vgd_v"
let s_gs1 = abs(v(xvco.xbank.g1) - v(xvco.xbank.nn1))
let s_gd1 = abs(v(xvco.xbank.g1) - v(xvco.xbank.np1))
meas tran sw1_vgs_v max s_gs1 from=$&tmeas to=$&tstop
meas tran sw1_vgd_v max s_gd1 from=$&tmeas to=$&tstop
echo "sw1_vgs_v = $&sw1_vgs_v"
echo "sw1_vgd_v = $&sw1_vgd_v"
let s_gs2 = abs(v(xvco.xbank.g2) - v(xvco.xbank.nn2))
let s_gd2 = abs(v(xvco.xbank.g2) - v(xvco.xbank.np2))
meas tran sw2_vgs_v max s_gs2 from=$&tmeas to=$&tstop
meas tran sw2_vgd_v max s_gd2 from=$&tmeas to=$&tstop
echo "sw2_vgs_v = $&sw2_vgs_v"
echo "sw2_vgd_v = $&sw2_vgd_v"
let s_gs3 = abs(v(xvco.xbank.g3) - v(xvco.xbank.nn3))
let s_gd3 = abs(v(xvco.xbank.g3) - v(xvco.xbank.np3))
meas tran sw3_vgs_v max s_gs3 from=$&tmeas to=$&tstop
meas tran sw3_vgd_v max s_gd3 from=$&tmeas to=$&tstop
echo "sw3_vgs_v = $&sw3_vgs_v"
echo "sw3_vgd_v = $&sw3_vgd_v"
let s_gs4 = abs(v(xvco.xbank.g4) - v(xvco.xbank.nn4))
let s_gd4 = abs(v(xvco.xbank.g4) - v(xvco.xbank.np4))
meas tran sw4_vgs_v max s_gs4 from=$&tmeas to=$&tstop
meas tran sw4_vgd_v max s_gd4 from=$&tmeas to=$&tstop
echo "sw4_vgs_v = $&sw4_vgs_v"
echo "sw4_vgd_v = $&sw4_vgd_v"
let s_gs5 = abs(v(xvco.xbank.g5) - v(xvco.xbank.nn5))
let s_gd5 = abs(v(xvco.xbank.g5) - v(xvco.xbank.np5))
meas tran sw5_vgs_v max s_gs5 from=$&tmeas to=$&tstop
meas tran sw5_vgd_v max s_gd5 from=$&tmeas to=$&tstop
echo "sw5_vgs_v = $&sw5_vgs_v"
echo "sw5_vgd_v = $&sw5_vgd_v"
let s_gs6 = abs(v(xvco.xbank.g6) - v(xvco.xbank.nn6))
let s_gd6 = abs(v(xvco.xbank.g6) - v(xvco.xbank.np6))
meas tran sw6_vgs_v max s_gs6 from=$&tmeas to=$&tstop
meas tran sw6_vgd_v max s_gd6 from=$&tmeas to=$&tstop
echo "sw6_vgs_v = $&sw6_vgs_v"
echo "sw6_vgd_v = $&sw6_vgd_v"
* varactors: source and drain both on the control, so V_GS = V_GD = gate - control
let s_vpp = abs(v(xvco.xvp.gp) - v(vp))
let s_vpn = abs(v(xvco.xvp.gn) - v(vp))
let s_vip = abs(v(xvco.xvi.gp) - v(vi))
let s_vin = abs(v(xvco.xvi.gn) - v(vi))
meas tran varp_p_v max s_vpp from=$&tmeas to=$&tstop
meas tran varp_n_v max s_vpn from=$&tmeas to=$&tstop
meas tran vari_p_v max s_vip from=$&tmeas to=$&tstop
meas tran vari_n_v max s_vin from=$&tmeas to=$&tstop
echo "varp_p_v = $&varp_p_v"
echo "varp_n_v = $&varp_n_v"
echo "vari_p_v = $&vari_p_v"
echo "vari_n_v = $&vari_n_v"
.endc
.end

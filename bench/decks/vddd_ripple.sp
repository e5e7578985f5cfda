vddd_ripple: ldo_d's rail in lock under its loads: ripple, its tone at the reference, the rail at each edge
* Usage: python3 bench/sim.py bench/decks/vddd_ripple.sp [--corner C]
* As the settling run (bench/decks/loop_settle.sp) holds them: bias_cgm, vrefs, ldo_d, refbuf, pfd,
* cp_p, cp_i, viwin, lockwin as transistors; the divider as div_behav's edge and current (the
* divider bench's 4.40 mA and 0.050 pC a feedback edge at tt), its edge locked to the reference.
* cdec is extra decap on vddd (0: the cell's own).
.param fref=250e6 tref0=2n tfb=60p idd=4.40m qfb=0.050p cdec=1f
vdda vdda 0 {vdd}
vgen refg 0 pulse(0 {vdd} {tref0-40p} 80p 80p {0.5/fref-80p} {1/fref})
rgen refg ref 50
ven_bias en_bias 0 {vdd}
vfast fast 0 0
ven_ldo_d en_ldo_d 0 {vdd}
ven_cp en_cp 0 {vdd}
vhold hold_vi 0 0
xbias vdda 0 en_bias vref ib_vco ib_d1 ib_d2 ib_ob ib_lv ib_ld ip ii bias_cgm
vlvco ib_vco 0 0.6
vld1 ib_d1 0 0.6
vld2 ib_d2 0 0.6
vlob ib_ob 0 0.6
vllv ib_lv 0 0.6
xrefs vdda vddd fast vref vmid vbv refs_ready 0 vrefs
xldod vdda vref vddd_o ib_ld en_ldo_d pgood_d 0 ldo
vsd vddd_o vddd 0
cdec vddd 0 {cdec}
* the divider's last stage: fb at vddd's level, tfb after the reference's edge, 40 ps edges
* through 200 ohm; its current steady but for qfb drawn on each rising edge
bsq sq 0 v = 0.5*(1 + tanh(sin(2*pi*{fref}*(time - {tref0} - {tfb})) / {40p*2*pi*fref/2.197}))
bfb fbi 0 v = v(vddd)*v(sq)
rfb fbi fb 200
bdc vddd 0 i = {idd - qfb*fref}
bq vddd 0 i = {qfb}*max(ddt(v(sq)), 0)
xrb ref refd vddd 0 refbuf
xpfd refd fb up upb dn dnb vddd 0 pfd
xcpp up upb dn dnb en_cp vp vmid ip vdda 0 cp_p
xcpi up upb dn dnb en_cp hold_vi vi vmid ii vdda 0 cp_i
xviw vi vddd 0 vi_lo vi_hi viwin
xlw up dn refd phase_ok vddd 0 lockwin
.ic v(vi)=0.6
.options method=trap
.control
set num_threads=1
tran 4p 62n
* the last 8 reference cycles (30-62 ns): the rail's peak-to-peak, its mean current, and the
* rail's 250 MHz tone (one-sided amplitude, a DFT over whole cycles)
let w0 = 2*pi*250e6
let vc = v(vddd)*cos(w0*time)
let vs = v(vddd)*sin(w0*time)
meas tran vmax max v(vddd) from=30n to=62n
meas tran vmin min v(vddd) from=30n to=62n
meas tran ic integ vc from=30n to=62n
meas tran is integ vs from=30n to=62n
meas tran iavg avg i(vsd) from=30n to=62n
let vddd_pp_mv = (vmax - vmin)*1000
let vddd_tone_mv = 2*sqrt(ic^2 + is^2)/32n*1000
let vddd_load_ma = iavg*1000
echo "vddd_pp_mv = $&vddd_pp_mv"
echo "vddd_tone_250mhz_mv = $&vddd_tone_mv"
echo "vddd_load_ma = $&vddd_load_ma"
* the rail at the reference's edge in each of the last 8 cycles: their spread is what moves an
* edge from cycle to cycle (deterministic jitter); a rail that repeats each cycle moves none
meas tran e0 find v(vddd) at=30.0n
meas tran e1 find v(vddd) at=34.0n
meas tran e2 find v(vddd) at=38.0n
meas tran e3 find v(vddd) at=42.0n
meas tran e4 find v(vddd) at=46.0n
meas tran e5 find v(vddd) at=50.0n
meas tran e6 find v(vddd) at=54.0n
meas tran e7 find v(vddd) at=58.0n
let ev = vector(8)
let ev[0] = e0
let ev[1] = e1
let ev[2] = e2
let ev[3] = e3
let ev[4] = e4
let ev[5] = e5
let ev[6] = e6
let ev[7] = e7
let vddd_edge_spread_mv = (vecmax(ev) - vecmin(ev))*1000
let vddd_edge_mean_v = mean(ev)
echo "vddd_edge_spread_mv = $&vddd_edge_spread_mv"
echo "vddd_edge_mean_v = $&vddd_edge_mean_v"
.endc
.end

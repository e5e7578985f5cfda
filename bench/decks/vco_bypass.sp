vco_bypass: the start-up bypass of the varactors' gate bias and of the tail mirror's gate filter
* vco_varp, vco_vari and vco_tailsrc alone, with their tank ends held at vddv (the main coil's DC),
* vp = vi = vmid, x at the tail's DC. byp (vdda level, 1 kOhm, 100 ps edges) is high from the start;
* vbv rises from 0 to its value in 100 ns at tv (as vrefs' buffer brings it) and ib steps on with it.
* Printed: the time from the end of vbv's ramp until every varactor gate and the mirror's gate is
* within 1 mV of its final value (R3-14: << 1 us), the step that opening byp at topen leaves on
* them (charge injection), and, with byp open, each gate's DC distance from vbv (leakage through
* MOhm) at the corner's temperature.
.param vbvval=1.0 vddvval=1.0 vmid=0.6 tv=100n topen=1.5u tstop=2u
* knobs
xvp vddv vddv vp vbv byp 0 vco_varp
xvi vddv vddv vi vbv byp 0 vco_vari
xts x ib byp 0 vco_tailsrc
vddv vddv 0 {vddvval}
vp vp 0 {vmid}
vi vi 0 {vmid}
vx x 0 0.42
* dc values: the final state, for the op with byp open at the end
vbv vbv 0 dc {vbvval} pwl(0 0 {tv} 0 {tv+100n} {vbvval})
iib 0 ib dc 50u pwl(0 0 {tv} 0 {tv+100n} 50u)
vbypd bypd 0 dc 0 pwl(0 {vdd} {topen} {vdd} {topen+100p} 0)
rbyp bypd byp 1k
.options method=trap

.control
set num_threads=1
* control knobs (the same as the .param line)
let tv = 100e-9
let topen = 1.5e-6
let tstop = 2e-6
tran 1n $&tstop 0 5n
let tr = tv + 100e-9
let tb = topen - 50e-9
* final values just before byp opens; settle: last time each is more than 1 mV away
let wgp = v(xvp.gp)
let wgi = v(xvi.gp)
let wgt = v(xts.g)
meas tran fp find wgp at=$&tb
meas tran fi find wgi at=$&tb
meas tran ft find wgt at=$&tb
let ep = abs(wgp - fp) gt 1e-3
let ei = abs(wgi - fi) gt 1e-3
let et = abs(wgt - ft) gt 1e-3
let late = (ep + ei + et) gt 0
let tl = time*late
meas tran tlast max tl from=$&tr to=$&tb
let ts = (tlast - tr)*1e9
echo "vco_byp_settle_ns = $&ts"
* the step that opening byp leaves (mean over the last 100 ns against the value before)
let te1 = tstop - 100e-9
meas tran ap avg wgp from=$&te1 to=$&tstop
meas tran ai avg wgi from=$&te1 to=$&tstop
meas tran at avg wgt from=$&te1 to=$&tstop
let sp = abs(ap - fp)*1e3
let si = abs(ai - fi)*1e3
let st = abs(at - ft)*1e3
echo "vco_byp_step_varp_mv = $&sp"
echo "vco_byp_step_vari_mv = $&si"
echo "vco_byp_step_tail_mv = $&st"
* stress on the bypass devices over the whole run (closed, then open): |V_GS|, |V_GD| of the
* switches MB (gate bypn, ends m and vbv), the inverter MIP/MIN (gate byp, drain bypn, sources vbv/0)
* and the tail's MS (gate byp, ends ib and g)
let s1 = abs(v(xvp.bypn) - v(vbv))
let s2 = abs(v(xvp.bypn) - v(xvp.mp))
let s3 = abs(v(xvi.bypn) - v(xvi.mp))
let s4 = abs(v(byp) - v(vbv))
let s5 = abs(v(byp))
let s6 = abs(v(byp) - v(xvp.bypn))
let s7 = abs(v(byp) - v(ib))
let s8 = abs(v(byp) - v(xts.g))
* (elementwise larger of two: (a + b + |a - b|)/2)
let m1 = (s1 + s4 + abs(s1 - s4))/2
let m2 = (s5 + s8 + abs(s5 - s8))/2
let sgs = (m1 + m2 + abs(m1 - m2))/2
let m3 = (s2 + s3 + abs(s2 - s3))/2
let m4 = (s6 + s7 + abs(s6 - s7))/2
let sgd = (m3 + m4 + abs(m3 - m4))/2
meas tran vco_byp_sw_vgs_max_v max sgs
meas tran vco_byp_sw_vgd_max_v max sgd
echo "vco_byp_sw_vgs_max_v = $&vco_byp_sw_vgs_max_v"
echo "vco_byp_sw_vgd_max_v = $&vco_byp_sw_vgd_max_v"
* with byp open: each gate's DC distance from vbv (and the mirror gate's from the diode's)
op
let dp = abs(v(xvp.gp) - v(vbv))*1e3
let dq = abs(v(xvi.gp) - v(vbv))*1e3
let dt = abs(v(xts.g) - v(ib))*1e3
echo "vco_gate_dc_err_varp_mv = $&dp"
echo "vco_gate_dc_err_vari_mv = $&dq"
echo "vco_gate_dc_err_tail_mv = $&dt"
.endc
.end

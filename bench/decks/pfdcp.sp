pfdcp: detector, pumps, loop filter, bias and references; one vi, one phase, one mismatch sample
* bench/pfdcp.py runs this deck several times a sample (the header's .option seed and the kit's
* *_mismatch sections make the sample; the same netlist draws the same devices every time) and
* rewrites the .param line marked "knobs": vi, the shift of fb's clock, a step on vdda, and
* whether to measure the node admittances. What it prints is read by bench/pfdcp.py.
*
* Drivers as on the chip (review R3-4): the outside 1.2 V reference (80 ps edges, 50 ohm) through
* refbuf on vddd, with refbuf_a on the same pin; fb from the divider's last TSPC /2, clocked at
* 500 MHz (60 ps edges, 50 ohm) and loaded by the tap's TSPC. Detector, pumps with their filters
* (Rp and Cr in cp_p, Cint in cp_i), bias_cgm and vrefs are transistors; lockwin loads UP, DN and
* the buffered reference; the VCO's varactor sets load vp and vi (viwin's input gates, femtofarads
* against Cint's 20 pF, are left off vi).
*
* vp and vi are held at their locked DC levels (vp at mid-rail, vi at the knob): a held node's
* source current is the current that the node's impedance turns into its ripple (Norton), so the
* ripple at f_ref is that current's f_ref component over the node's admittance, measured by AC.
* vi's source current over a reference cycle is the integral pump's net charge; bench/pfdcp.py
* finds the phase where it is zero (the static phase error).
.param vi_v=0.6 tck=1n dvdda=0 do_ac=0
* knobs
.param fref=250e6 tref=1n tcyc={1/fref}

* ---- supplies: vdda outside (stepped by dvdda at 0.2 ns by vstep: the pumps see it, the references'
* filters, pole <= 10 kHz, do not: a supply tone of a few MHz as the pumps see it), vddd and
* vddv from the regulators (ideal here)
vvdda vdda0 0 {vdd}
vstep vdda vdda0 pwl(0 0 0.2n 0 0.3n {dvdda})
vvddd vddd 0 1.0
vvddv vddv 0 1.0
* the sequencer's levels in lock: bias and pumps enabled, refs filtered, hold off, bypass open
ven en 0 {vdd}
vfast fast 0 0
vhold hold 0 0
vbyp byp 0 0
* 1 when this run measures the node admittances at f_ref (read in .control)
vflag flag 0 {do_ac}

* ---- bias and references (transistors): pump currents ip, ii as vref/R; vmid, vbv
xbias vdda 0 en vref ib_vco ib_d1 ib_d2 ib_ob ib_lv ib_ld ip ii bias_cgm
* the other bias outputs into their loads' level (diodes about 0.6 V below vdda); ib_vco into a
* source, which measures it for the VCO gain deck
vbl ibl 0 {vdd - 0.6}
rb1 ib_d1 ibl 1k
rb2 ib_d2 ibl 1k
rb3 ib_ob ibl 1k
rb4 ib_lv ibl 1k
rb5 ib_ld ibl 1k
vibv ib_vco 0 0.45
xrefs vdda vddd fast vref vmid vbv ready 0 vrefs

* ---- drivers: reference receiver (and refbuf_a, the pin's other load); fb from a TSPC /2 whose
* clock is shifted by tck - tref to set the phase
vrefin refin 0 pulse(0 {vdd} {tref} 80p 80p {tcyc/2-80p} {tcyc})
rref refin ref 50
xrb ref refd vddd 0 refbuf
xrba ref refa vdda 0 refbuf_a
vck ckin 0 pulse(0 1.0 {tck} 60p 60p {tcyc/4-60p} {tcyc/2})
rck ckin ck 50
xfd ck fb fbb vddd 0 tspc_div2
* z high at the start: fb rises at the clock's first edge, then at every second one
.ic v(xfd.z)=1.0
xtap fb tp tpb vddd 0 tspc_div2

* ---- detector, pumps with their filters, lock window
xpfd refd fb up upb dn dnb vddd 0 pfd
* the detector idle at the start (UP and DN low): its TSPC stages' output nodes float while ref and
* fb are low, and an operating point with DN latched high would dump the pumps' dummy currents
* into vmid and cp_i's dump node, which take a hundred ns to come back (.ic for the transient,
* .nodeset for the AC's operating point)
.ic v(xpfd.ub)=1.0 v(xpfd.db)=1.0
.nodeset v(xpfd.ub)=1.0 v(xpfd.db)=1.0
xcpp up upb dn dnb en vp vmid ip vdda 0 cp_p
xcpi up upb dn dnb en hold vi vmid ii vdda 0 cp_i
xlw up dn refd phase_ok vddd 0 lockwin
* the VCO's varactor sets on vp and vi (at f_ref the tank's nodes sit at vddv)
xvp vddv vddv vp vbv byp 0 vco_varp
xvi vddv vddv vi vbv byp 0 vco_vari
* vp and vi held: vp at mid-rail (vmid's design value; the few mV that vmid sits off it only move
* Rp's DC current), vi at the knob
vvp vp 0 0.6
vvi vi 0 {vi_v}

* The operating point's search starts at the working point of the references, the bias and the
* pumps' bias loops: from nothing it can end with vmid or the dump node near vdda (the pumps'
* dummy branches and vmid's buffer also balance there). Gmin stepping is off (it fails on the
* latches and costs seconds); source stepping stays as the fallback.
.nodeset v(vref)=1.0 v(vmid)=0.6 v(vbv)=0.95 v(ip)=0.69 v(ii)=0.70
.nodeset v(xcpp.nd)=0.43 v(xcpp.vcn)=0.79 v(xcpp.vcp)=0.42
.nodeset v(xcpi.nd)=0.39 v(xcpi.vcn)=0.78 v(xcpi.vcp)=0.40 v(xcpi.vn)=0.58 v(xcpi.r)={vi_v}
.nodeset v(xbias.vrb)=1.0 v(xbias.x)=0.33 v(xcpp.vmr)=0.6
* and the logic idle as ref and fb are low: the detector's reset path; the lock window's delay
* line on ref, its UP and DN filters and gates, its set/clear latch and its flip-flop. Without
* these direct Newton failed (tt: NaN at xbias.ng, then source stepping, 670 iterations, 1.5
* CPU-s an operating point, twice in the run with the AC); with them it converges in 76
* iterations to the same point (vmid, vi's dump node and the detector's floating nodes within
* 1 uV). Direct in every run at tt nominal, slow seed 7 and fast seed 7; at fast seed 3 it still
* falls back to source stepping (ngspice 45, 2026-12-22)
.nodeset v(xpfd.un1)=1.0 v(xpfd.dn1)=1.0 v(xpfd.ua)=0 v(xpfd.da)=0 v(xpfd.rn)=0 v(xpfd.r1)=1.0
+ v(xpfd.rst)=0
.nodeset v(xlw.rb)=1.0 v(xlw.r1)=0 v(xlw.r2)=1.0 v(xlw.r3)=0 v(xlw.r4)=1.0 v(xlw.r5)=0
+ v(xlw.r6)=1.0
.nodeset v(xlw.ud0)=1.0 v(xlw.ud1)=1.0 v(xlw.ud2)=0 v(xlw.dd0)=1.0 v(xlw.dd1)=1.0 v(xlw.dd2)=0
.nodeset v(xlw.uw)=1.0 v(xlw.dw)=1.0 v(xlw.us)=0 v(xlw.ds)=0 v(xlw.ss)=0 v(xlw.set)=0
+ v(xlw.clr)=0 v(xlw.f)=1.0 v(xlw.fb)=0
.nodeset v(xlw.t1)=1.0 v(xlw.ta)=0 v(xlw.tb)=1.0 v(xlw.tq)=0 v(xlw.tqb)=1.0
* trtol=1 keeps the steps short on the pump pulses (charge within 0.1 fC of 5 ps steps) and long
* between them; trtol=2 saves 12 % of the CPU but moved cp_offset_ps_per_v from -81 to -68 ps/V
* (tt nominal; reltol=1e-4 gave -77). No KLU: 5 to 9 % faster at tt, but at fast seed 3 its
* source stepping ended at another operating point (vref 0.89 V, vmid 0.55 V; sparse: 1.04, 0.62)
* itl1=1000: gmin stepping's newton ends short at 100 (tt sample 17's ac point)
.options method=trap gminsteps=0 trtol=1 itl1=1000

.control
set num_threads=1
* values kept across analyses live in the const plot (each analysis makes a new current plot);
* their names start with p_ so that no node's vector hides them
setplot const
let p_fref = 250e6
let p_tcyc = 1/p_fref
let p_w = 2*pi*p_fref
let p_ac = @vflag[dc]
* measured: reference cycles 2 and 3 (two, as the tap's TSPC alternates its load on fb), from
* 0.5 ns before the second edge; cycle 1 settles the pumps' inner nodes (cycles 4 and 5 move the
* net charge by 0.2 fC more, 1 ps of phase)
let p_t0 = p_tcyc + 1e-9 - 0.5e-9
let p_t1 = p_t0 + 2*p_tcyc
let p_tm = p_t0 + p_tcyc
let p_tstop = p_t1 + 0.1e-9

* ---- node admittances at f_ref: 1 V AC on both holding sources (the pumps couple vp and vi by
* far less than either node's own admittance), Y = -I
if p_ac > 0.5
 alter @vvp[acmag] = 1
 alter @vvi[acmag] = 1
 ac lin 1 $&p_fref $&p_fref
 let yp_re = real(-i(vvp))
 let yp_im = imag(-i(vvp))
 let yi_re = real(-i(vvi))
 let yi_im = imag(-i(vvi))
 echo "yvp_re_s = $&yp_re"
 echo "yvp_im_s = $&yp_im"
 echo "yvi_re_s = $&yi_re"
 echo "yvi_im_s = $&yi_im"
 alter @vvp[acmag] = 0
 alter @vvi[acmag] = 0
end

* ---- the transient: three reference cycles
tran 20p $&p_tstop 0 100p
* the operating point (for the record, and vbv, vmid and the tail's bias for the VCO deck)
meas tran vmid_v find v(vmid) at=0
meas tran vbv_v find v(vbv) at=0
meas tran vref_v find v(vref) at=0
meas tran ibv find i(vibv) at=0
let ib_vco_ua = ibv*1e6
echo "ib_vco_ua = $&ib_vco_ua"
* the phase at the detector's pins, fb's edge less the reference's, at vddd/2
meas tran tr when v(refd)=0.5 rise=1 td=$&p_t0
meas tran tf when v(fb)=0.5 rise=1 td=$&p_t0
let phi = (tf - tr)*1e12
echo "phi_ps = $&phi"
* UP and DN pulse widths of the measured edge (for the record)
meas tran tu0 when v(up)=0.5 rise=1 td=$&p_t0
meas tran tu1 when v(up)=0.5 fall=1 td=$&p_t0
meas tran td0 when v(dn)=0.5 rise=1 td=$&p_t0
meas tran td1 when v(dn)=0.5 fall=1 td=$&p_t0
let wup = (tu1 - tu0)*1e12
let wdn = (td1 - td0)*1e12
echo "up_ps = $&wup"
echo "dn_ps = $&wdn"
* net charge into vi (and into vp) a reference cycle, mean of the two measured cycles
meas tran qi integ i(vvi) from=$&p_t0 to=$&p_t1
meas tran qp integ i(vvp) from=$&p_t0 to=$&p_t1
let qi_fc = qi*1e15/2
let qp_fc = qp*1e15/2
echo "qi_fc = $&qi_fc"
echo "qp_fc = $&qp_fc"
* the same over cycles 1 and 2, to show how far the run has settled (qi_settle_fc)
meas tran qs integ i(vvi) from=0.5e-9 to=$&p_tm
let qi_first_fc = qs*1e15/2
echo "qi_first_fc = $&qi_first_fc"
* f_ref components of the held nodes' currents, phasor amplitudes (x(t) = Re X e^jwt), in uA;
* the straight line through the window's ends (the references' slow drift) is taken off first
foreach node vvp vvi
 meas tran ja find i($node) at=$&p_t0
 meas tran jb find i($node) at=$&p_t1
 let x = i($node) - ja - (jb - ja)*(time - p_t0)/(p_t1 - p_t0)
 let c = x*cos(p_w*time)
 let s = -x*sin(p_w*time)
 meas tran a1 integ c from=$&p_t0 to=$&p_t1
 meas tran b1 integ s from=$&p_t0 to=$&p_t1
 let ire = 2*a1/(p_t1 - p_t0)*1e6
 let iim = 2*b1/(p_t1 - p_t0)*1e6
 echo "i1_re_ua_$node = $&ire"
 echo "i1_im_ua_$node = $&iim"
end
.endc
.end

path_tone: one 10 MHz tone on vdda in a transient, to check path_supply.sp's AC transfer at that tone
* The network as spice/thulc8.sp wires it: bias_cgm, vrefs, ldo_v and ldo_d on vdda; vmid and vbv
* buffered on vddd, so a ripple reaches them both directly and through ldo_d. Loads are the real
* neighbours at their operating point: on vddv the VCO (band 64, its tail from bias_cgm) and outbuf
* with its two samplers; on vddd the divider on the VCO's outputs; on vmid the two pumps idle (both
* currents in their dummy branches on vmid; Rp and Cr to vp, the VCO's proportional varactors on
* vp); on vbv the varactors' gate resistors. What the neighbours draw while switching beyond their
* operating-point current (the VCO oscillating, the divider, detector, receiver and windows
* toggling) is a DC sink on each rail, set by bench/paths.py from the block benches' figures.
* The network and loads of path_supply.sp (kept alike), with a 10 mV, 10 MHz sine on vdda run in
* time. 1 ohm across the tank keeps the VCO from starting (the ripple is common-mode; the tank's
* differential mode is not on its path). Each node's tone (amplitude and phase) is read over two
* periods; node amplitude / vdda's 10 mV and phase less vdda's compare with path_<node>_10mhz_*.
* A check run once by hand, not part of bench/paths.py (about 2 CPU-minutes).
.param iv_target=0 id_target=0
* knobs (the rails' mean currents in mA, set by bench/paths.py)
.csparam ivt={iv_target} idt={id_target}
vdda vdda 0 dc {vdd} sin({vdd} 0.01 10meg 0 0 0)
rtank outp outn 1
ven en 0 dc {vdd}
vfast fast 0 dc 0
vbyp byp 0 dc 0
xbias vdda 0 en vref ib_vco ib_d1 ib_d2 ib_ob ib_lv ib_ld ip ii bias_cgm
xrefs vdda vddd fast vref vmid vbv ready 0 vrefs
xldov vdda vref vddv ib_lv en pgood_v 0 ldo
xldod vdda vref vddd ib_ld en pgood_d 0 ldo
* 0 V sources read what the loads draw at the operating point
vmv vddv vddvl dc 0
vmd vddd vdddl dc 0
* VCO at band 64 (b6 on), tail code 0, byp open
xvco outp outn vp vi vbv en 0 0 0 0 0 0 0 0 0 0 0 ib_vco byp vddvl 0 vco
* outbuf biases the samplers' gates from its own replica (vb, R3-18)
xob outp outn sgp sgn ib_ob vbo vddvl 0 outbuf
xsp sgp sin shold 0 sampler
xsn sgn sin sholdn 0 sampler
* the converter's input at the middle of its range
vsin sin 0 dc 0.3
xdiv outp outn fb tap ib_d1 ib_d2 vdddl 0 divider
* pumps idle (UP, DN low; UPB, DNB high at vddd), hold_vi open; vi at 0.6 V in DC only, as the loop
* holds it (10 Mohm, against Cint's 8 kohm at 1 MHz: Cint and the pump set vi's AC)
xcpp 0 vdddl 0 vdddl en vp vmid ip vdda 0 cp_p
xcpi 0 vdddl 0 vdddl en 0 vi vmid ii vdda 0 cp_i
vvi vih 0 dc 0.6
rvi vih vi 10meg
* switching currents beyond the operating point's (set in .control from the targets)
iiv vddvl 0 dc 0
iid vdddl 0 dc 0
.nodeset v(xdiv.d2p)=0.9 v(xdiv.d2n)=0.8 v(xdiv.d4p)=0.9 v(xdiv.d4n)=0.8 v(vi)=0.6
* rshunt (1 Gohm, noiseless in ngspice) keeps every node tied for the operating point's search.
* Whether source stepping alone finds the network's operating point depends on the loads (it failed
* on the 06:53 cells with the transient fallback stopping at 'timestep too small' in bias_cgm): the
* full order is kept, direct Newton, gmin stepping, source stepping, then the transient (optran below);
* with the same failing cells it ended in source stepping after gmin stepping, in 36 CPU-s.
.options method=trap rshunt=1e9
.control
set num_threads=1
* direct iteration, gmin stepping and source stepping on; when all fail, ngspice's transient operating
* point: 400 us in 1 us steps, long enough for vrefs' filters (~20 us) to settle (its default 10 us
* stops short of them, at a wrong vref; paths.check_op catches an operating point that is not the chip's)
optran 1 1 1 1u 400u 0
* The sinks make up the targets: each pass adds what the rail still lacks (never negative: a load
* that draws more at rest than its target keeps its own current, and the excess is reported). Two
* passes: the first operating point, with no sinks, may come from ngspice's transient fallback.
set xv = 0
set xd = 0
repeat 2
  op
  let a = $xv + (ivt - i(vmv)*1000)*1e-3
  let b = $xd + (idt - i(vmd)*1000)*1e-3
  let a = a * (a gt 0)
  let b = b * (b gt 0)
  set xv = $&a
  set xd = $&b
  alter iiv dc = $xv
  alter iid dc = $xd
end
op
let i_vddv_ma = i(vmv)*1000
let i_vddd_ma = i(vmd)*1000
let s_vddv_ma = $xv*1000
let s_vddd_ma = $xd*1000
echo "tone_i_vddv_ma = $&i_vddv_ma"
echo "tone_i_vddd_ma = $&i_vddd_ma"
echo "tone_sink_vddv_ma = $&s_vddv_ma"
echo "tone_sink_vddd_ma = $&s_vddd_ma"
* 400 ns: the rails' settling from the operating point runs a few hundred ns; read 200-400 ns
tran 0.2n 400n 0 0.2n
linearize
* Each node over two periods (200-400 ns), less the straight line through its ends (what is left
* of the settling), projected on the tone: phasor s + j c of v = s sin(wt) + c cos(wt)
let tt = time
let w = 2*pi*10e6
let win = (tt ge 200e-9) * (tt lt 400e-9)
foreach p vdda vddv vddd vmid vbv
  meas tran va find v({$p}) at=200n
  meas tran vb find v({$p}) at=400n
  let vd = v({$p}) - va - (vb - va)*(tt - 200e-9)/200e-9
  let c = 2*mean(win * vd * cos(w*tt))/mean(win)
  let s = 2*mean(win * vd * sin(w*tt))/mean(win)
  let z = s + j(c)
  let mag = mag(z)
  let deg = ph(z)*180/pi
  echo "tone_{$p}_amp_v = $&mag"
  echo "tone_{$p}_deg = $&deg"
end
.endc
.end

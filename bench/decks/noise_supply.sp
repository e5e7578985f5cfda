noise_supply: output noise of vddv, vddd, vmid and vbv, the supply network loaded as in the chip
* The network as spice/thulc8.sp wires it: bias_cgm, vrefs, ldo_v and ldo_d on vdda; vmid and vbv
* buffered on vddd, so a ripple reaches them both directly and through ldo_d. Loads are the real
* neighbours at their operating point: on vddv the VCO (band 64, its tail from bias_cgm) and outbuf
* with its two samplers; on vddd the divider on the VCO's outputs; on vmid the two pumps idle (both
* currents in their dummy branches on vmid; Rp and Cr to vp, the VCO's proportional varactors on
* vp); on vbv the varactors' gate resistors. What the neighbours draw while switching beyond their
* operating-point current (the VCO oscillating, the divider, detector, receiver and windows
* toggling) is a DC sink on each rail, set by bench/paths.py from the block benches' figures.
* The same network and loads as path_supply.sp (the two decks are kept alike). vdda is ideal
* (its ripple is the paths' business); every device's noise is in, so vddv holds vref's, bias_cgm's
* and ldo_v's noise and the loads' own noise currents in the rail's impedance, and vmid holds the
* idle pumps' noise into vmid and vddd's noise through the buffer's supply. One .noise per node,
* 1 kHz to 1 GHz; bench/noise.py fits white + 1/f to it from 10 kHz to 100 MHz.
.param iv_target=0 id_target=0
* knobs (the rails' mean currents in mA, set by bench/paths.py)
.csparam ivt={iv_target} idt={id_target}
vdda vdda 0 dc {vdd} ac 0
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
* The operating point's search starts from every net of the network and its loads at a measured
* operating point (bench/decks/path_supply_nodeset.sp, put in here by bench/paths.py): the network
* has no start direct Newton can find from zero (it goes to NaN; gmin stepping fails; source stepping
* and the transient find it in 15 to 40 CPU-s an operating point, or not, depending on the loads).
* From the nodeset, direct Newton converges in about 0.1 s at tt, slow and fast, with sinks of 0, 1
* and 3 mA on each rail (hsup, 22 Dec 2026); a smaller set of key nodes (the rails, vrefs, the pumps,
* 119 nets) converged at tt only.
* nodeset here
* the divider's nets, 1 Gohm each to ground (no DC path without a clock)
* shunts here
.options method=trap
.control
set num_threads=1
* direct iteration first; gmin stepping, source stepping and ngspice's transient operating point
* (400 us in 1 us steps, long enough for vrefs' filters, ~20 us, to settle; its default 10 us stops
* short of them, at a wrong vref) only when the nodeset no longer fits the cells; paths.check_op
* catches an operating point that is not the chip's
optran 1 1 1 1u 400u 0
* The sinks make up the targets: each pass adds what the rail still lacks (never negative: a load
* that draws more at rest than its target keeps its own current, and the excess is reported). Two
* passes (the second makes up what the rails' drop under the first pass's sinks changed), then the
* operating point the figures read.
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
* operating point written here
let i_vddv_ma = i(vmv)*1000
let i_vddd_ma = i(vmd)*1000
let s_vddv_ma = $xv*1000
let s_vddd_ma = $xd*1000
echo "noise_sup_i_vddv_ma = $&i_vddv_ma"
echo "noise_sup_i_vddd_ma = $&i_vddd_ma"
echo "noise_sup_sink_vddv_ma = $&s_vddv_ma"
echo "noise_sup_sink_vddd_ma = $&s_vddd_ma"
echo "noise_sup_op_vddv_v = $&v(vddv)"
echo "noise_sup_op_vddd_v = $&v(vddd)"
echo "noise_sup_op_vmid_v = $&v(vmid)"
echo "noise_sup_op_vbv_v = $&v(vbv)"
echo "noise_sup_op_vref_v = $&v(vref)"
echo "noise_sup_op_vi_v = $&v(vi)"
foreach o vddv vddd vmid vbv
  noise v({$o}) vdda dec 10 1k 1g
  setplot previous
  let s = onoise_spectrum^2
  let n = length(s)
  let k = 0
  while k < n
    let fk = frequency[k]
    let sk = s[k]
    echo "nz {$o} $&fk $&sk"
    let k = k + 1
  end
end
.endc
.end

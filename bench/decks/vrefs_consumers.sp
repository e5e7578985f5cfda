vrefs_consumers: vref with its consumers' gates on it (bias_cgm, ldo_v, ldo_d, outbuf's vb), DC
* The loop's operating point for the references: vdda at the corner, en high, the regulators
* loaded as in the loop (ldo_v 12 mA, ldo_d 8 mA), outbuf's inputs at its centre tap (vddv)
* and its outputs on the two samplers. vref is compared with an unloaded copy of vrefs.
vdda vdda 0 dc {vdd}
ven en 0 dc {vdd}
vfast fast 0 dc 0
xrefs vdda vddd fast vrefo vmid vbv ready 0 vrefs
* a 0 V source reads the consumers' current out of vref
vmeas vrefo vref dc 0
xref0 vdda vddd0 fast vref0 vmid0 vbv0 ready0 0 vrefs
vddd0 vddd0 0 dc 1.0
xbias vdda 0 en vref ib_vco ib_d1 ib_d2 ib_ob ib_lv ib_ld ip ii bias_cgm
xldov vdda vref vddv ib_lv en pgood_v 0 ldo
xldod vdda vref vddd ib_ld en pgood_d 0 ldo
iv vddv 0 dc 12m
id vddd 0 dc 8m
* the other bias outputs into diode loads near their blocks' (1 V is what the blocks' diodes take
* at most; the currents do not matter here, only that the bias runs at its point)
vbvco ib_vco 0 dc 0.5
vbd1 ib_d1 0 dc 0.5
vbd2 ib_d2 0 dc 0.5
vbip ip 0 dc 0.7
vbii ii 0 dc 0.7
xob vddv vddv sgp sgn ib_ob vref vddv 0 outbuf
xsp sgp sin shold 0 sampler
xsn sgn sin sholdn 0 sampler
vsin sin 0 dc 0.5
.options method=trap
.control
set num_threads=1
op
let iload = i(vmeas)*1e9
let dpct = abs(v(vref) - v(vref0))/v(vref0)*100
echo "vref_loop_v = $&v(vref)"
echo "vref_loop_load_na = $&iload"
echo "vref_unloaded_v = $&v(vref0)"
echo "vref_loop_shift_pct = $&dpct"
echo "vddv_loop_v = $&v(vddv)"
echo "vddd_loop_v = $&v(vddd)"
echo "vmid_loop_v = $&v(vmid)"
.endc
.end

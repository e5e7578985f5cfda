vco_bias: vmid and vbv as vrefs gives them at the corner, the VCO bench's control and gate bias
* vdda is the corner's supply; vddd is ldo_d's 1.0 V, ideal; fast low, as in operation.
vdda vdda 0 dc {vdd}
vddd vddd 0 dc 1.0
vfast fast 0 dc 0
xrefs vdda vddd fast vref vmid vbv ready 0 vrefs
.control
set num_threads=1
op
echo "vrefs_vmid_v = $&v(vmid)"
echo "vrefs_vbv_v = $&v(vbv)"
.endc
.end

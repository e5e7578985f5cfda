bias: bias_cgm output currents into consumer-like diodes and the cell's own current
* The ib outputs feed NMOS diodes (as the consumers' mirrors, ~0.5..0.7 V); ip and ii are sunk
* from PMOS diodes on vdda (as the pumps' mirrors). vref is the 5/6 divider of vdda, ideal here.
vdd vdd 0 dc {vdd}
vref vref 0 dc {vdd*5/6}
ven en 0 dc {vdd}
xb vdd 0 en vref ib_vco ib_d1 ib_d2 ib_ob ib_lv ib_ld ip ii bias_cgm
* meters (0 V) between each output and its load diode
vm1 ib_vco l1 0
vm2 ib_d1 l2 0
vm3 ib_d2 l3 0
vm4 ib_ob l4 0
vm5 ib_lv l5 0
vm6 ib_ld l6 0
vm7 l7 ip 0
vm8 l8 ii 0
xd1 l1 l1 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xd2 l2 l2 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xd3 l3 l3 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xd4 l4 l4 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xd5 l5 l5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd6 l6 l6 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd7 l7 l7 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xd8 l8 l8 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1
.options method=trap
.control
set num_threads=1
op
let a1 = i(vm1)*1e6
let a2 = i(vm2)*1e6
let a3 = i(vm3)*1e6
let a4 = i(vm4)*1e6
let a5 = i(vm5)*1e6
let a6 = i(vm6)*1e6
let a7 = i(vm7)*1e6
let a8 = i(vm8)*1e6
let itot = -i(vdd)*1e6 - a7 - a8
let ipr = a7 * 2.5e3 * 1e-6
echo "bias_ib_vco_ua = $&a1"
echo "bias_ib_d1_ua = $&a2"
echo "bias_ib_d2_ua = $&a3"
echo "bias_ib_ob_ua = $&a4"
echo "bias_ib_lv_ua = $&a5"
echo "bias_ib_ld_ua = $&a6"
echo "bias_ip_ua = $&a7"
echo "bias_ii_ua = $&a8"
echo "bias_i_ua = $&itot"
* en = 0: everything off
alter ven dc 0
op
let off1 = i(vm1)*1e6
let off7 = i(vm7)*1e6
let offt = -i(vdd)*1e6 - 2*off7
echo "bias_off_ib_vco_ua = $&off1"
echo "bias_off_ip_ua = $&off7"
echo "bias_off_i_ua = $&offt"
.endc
.end

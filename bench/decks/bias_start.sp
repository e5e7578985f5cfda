bias_start: bias_cgm start-up on en (outputs within 2 % of their final values)
* The ib outputs feed NMOS diodes (as the consumers' mirrors, ~0.5..0.7 V); ip and ii are sunk
* from PMOS diodes on vdda (as the pumps' mirrors). vref is the 5/6 divider of vdda, ideal here.
vdd vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
vref vref 0 dc {vdd*5/6} pwl(0 0 0.2u {vdd*5/6})
* vdd ramps in 0.2 us; en rises at 1 us .
ven en 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})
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
tran 1n 4u
let a1 = i(vm1)*1e6
let a7 = i(vm7)*1e6
meas tran ivco_on find a1 at=3.9u
meas tran ip_on find a7 at=3.9u
let e1 = abs(a1/ivco_on - 1)
let e7 = abs(a7/ip_on - 1)
meas tran t1 when e1=0.02 cross=last from=1u to=3.9u
meas tran t7 when e7=0.02 cross=last from=1u to=3.9u
let bias_start_us = (max(t1, t7) - 1.001e-6)*1e6
echo "bias_start_us = $&bias_start_us"
.endc
.end

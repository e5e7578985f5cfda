vco_cparts: the tank's differential capacitance at 8 GHz, part by part, each at its DC bias
* python3 bench/sim.py bench/decks/vco_cparts.sp [--corner C]   (THULC8_SCHEMATIC=1: the schematics)
* Each part alone between its own outp/outn, held at vddv and driven by 1 V differential:
* C = Im(I)/w. Small-signal: the varactors' and the pair's capacitance over a cycle of the
* 0.25-0.45 V swing differs, so the sum is checked against the transient's f (bench/vco.py).
.param vddvval=1.0 vbvval=1.0 vmidval=0.6 itail=5.35m fac=8e9

* the pair with its tail current (the tail node stays at AC ground by symmetry)
xpair p1 n1 t1 0 vco_pair
itail t1 0 {itail}
* the bank at code 0 and code 127
xb0 p2 n2 0 0 0 0 0 0 0 vddv 0 vco_bank
xb127 p3 n3 vhi vhi vhi vhi vhi vhi vhi vddv 0 vco_bank
* the proportional set at vp = vmid, the integral set at vi 0.3, 0.6 and 0.9 V, bypass open
xvp p4 n4 vmid vbv 0 0 vco_varp
xvi3 p5 n5 vi3 vbv 0 0 vco_vari
xvi6 p6 n6 vmid vbv 0 0 vco_vari
xvi9 p7 n7 vi9 vbv 0 0 vco_vari

vddv vddv 0 {vddvval}
vhi vhi 0 {vdd}
vbv vbv 0 {vbvval}
vmid vmid 0 {vmidval}
vi3 vi3 0 0.3
vi9 vi9 0 0.9
* outp at +0.5 V, outn at -0.5 V (ac), both at vddv (dc)
vp1 p1 0 dc {vddvval} ac 0.5
vn1 n1 0 dc {vddvval} ac 0.5 180
vp2 p2 0 dc {vddvval} ac 0.5
vn2 n2 0 dc {vddvval} ac 0.5 180
vp3 p3 0 dc {vddvval} ac 0.5
vn3 n3 0 dc {vddvval} ac 0.5 180
vp4 p4 0 dc {vddvval} ac 0.5
vn4 n4 0 dc {vddvval} ac 0.5 180
vp5 p5 0 dc {vddvval} ac 0.5
vn5 n5 0 dc {vddvval} ac 0.5 180
vp6 p6 0 dc {vddvval} ac 0.5
vn6 n6 0 dc {vddvval} ac 0.5 180
vp7 p7 0 dc {vddvval} ac 0.5
vn7 n7 0 dc {vddvval} ac 0.5 180

.ac lin 1 {fac} {fac}
.control
set num_threads=1
run
let w = 2*pi*real(frequency)
* fF across the tank; the loss as a differential parallel resistance (negative: gain)
let c_pair = imag(-i(vp1))/w*1e15
let c_bank0 = imag(-i(vp2))/w*1e15
let c_bank127 = imag(-i(vp3))/w*1e15
let c_varp = imag(-i(vp4))/w*1e15
let c_vari3 = imag(-i(vp5))/w*1e15
let c_vari6 = imag(-i(vp6))/w*1e15
let c_vari9 = imag(-i(vp7))/w*1e15
let r_bank0 = 1/real(-i(vp2))
let r_bank127 = 1/real(-i(vp3))
let r_varp = 1/real(-i(vp4))
let r_vari6 = 1/real(-i(vp6))
echo "c_pair_ff = $&c_pair"
echo "c_bank0_ff = $&c_bank0"
echo "c_bank127_ff = $&c_bank127"
echo "c_varp_ff = $&c_varp"
echo "c_vari3_ff = $&c_vari3"
echo "c_vari6_ff = $&c_vari6"
echo "c_vari9_ff = $&c_vari9"
echo "r_bank0_ohm = $&r_bank0"
echo "r_bank127_ohm = $&r_bank127"
echo "r_varp_ohm = $&r_varp"
echo "r_vari6_ohm = $&r_vari6"
.endc
.end

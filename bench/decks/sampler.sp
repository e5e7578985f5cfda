sampler: the switch in track and in hold, with its gate driven by outbuf and biased by outbuf's replica
* The VCO: 0.4 V peak a side about vddv = 1.0 V at 8 GHz, through 100 Ohm a side (half the tank's Rp).
vvddv vddv 0 1.0
vvdda vdda 0 {vdd}
iib vdda ib 50u
vip ipd vddv sin(0 0.4 8g 0 0 0)
vin ind vddv sin(0 0.4 8g 0 0 180)
rip ipd ip 100
rin ind in 100
x1 ip in op on ib vb vddv 0 outbuf
* its load: one sampler on each output, the converter's input at mid-range through 50 Ohm
vsig sigd 0 0.3
rsig sigd sig 50
xs1 op sig h1 0 sampler
xs2 on sig h2 0 sampler
* Hold: a copy of the switch with its gate held at the gate's low level (set below from the
* transient) through the gate node's impedance in hold (R3's 1.5 kOhm to vb; C1's 300 fF to dn),
* its input at a DC level of the range through 50 Ohm with a 100 MHz small signal on it.
vgh gd 0 0.5
rgh gd gh 1.5k
cgh gh 0 300f
vh ind2 0 dc 0.2 ac 1
rh ind2 vin2 50
xh gh vin2 hold2 0 sampler
* Track, at the top of the range (0.4 V, the least overdrive), gate at the gate's high level:
* a copy with 5 mV across it for its on-resistance, a copy driven through 50 Ohm for its bandwidth
vgt gt 0 1.0
vt vin3 0 dc 0.405
vht hold3 0 0.4
xt gt vin3 hold3 0 sampler
vb4 ind4 0 dc 0.4 ac 1
rb4 ind4 vin4 50
xb gt vin4 hold4 0 sampler
* the gate's capacitance at vb (the sampling instant), input at mid-range
vgc gc 0 dc 0.7 ac 1
vc vin5 0 0.3
xc gc vin5 hold5 0 sampler
.options method=trap
.control
set num_threads=1
* the gate's levels at 8 GHz: 3 ns to pass the start, levels over the last 1 ns (vb starts settled:
* the operating point holds it, and nothing draws from it)
tran 0.5p 3n 0 0.5p
meas tran glo min v(op) from=2n to=3n
meas tran ghi max v(op) from=2n to=3n
meas tran vbm avg v(vb) from=2n to=3n
let sampler_gate_lo_v = glo
let sampler_gate_hi_v = ghi
let sampler_gate_swing_v = ghi - glo
let sampler_vb_v = vbm
print sampler_gate_lo_v sampler_gate_hi_v sampler_gate_swing_v sampler_vb_v
set glo_v = $&glo
set ghi_v = $&ghi
set vb_v = $&vbm
destroy all
alter vgh dc = $glo_v
alter vgt dc = $ghi_v
alter vgc dc = $vb_v
* Hold, over the input range 0.2-0.4 V: the switch's V_T (the model's own, at that source and body),
* the off margin (input + V_T - the gate's low level) and the isolation of a 100 MHz input at the
* hold node. The switch turns off hardest at the lowest input; bench/io_blocks.py takes the worst.
foreach vmv 200 300 400
  let vlev = $vmv / 1000
  alter vh dc = $&vlev
  ac lin 1 100e6 100e6
  let vt = @n.xh.xm1.nsg13_lv_nmos[vth]
  let mg = (vlev + vt - $glo_v) * 1000
  let iso = -db(v(hold2) / v(vin2))
  echo "sampler_vt_{$vmv}mv_v = $&vt"
  echo "sampler_off_margin_{$vmv}mv_mv = $&mg"
  echo "sampler_hold_iso_{$vmv}mv_db = $&iso"
  destroy all
end
* Track: on-resistance and the hold node's -3 dB frequency at the top of the range; the gate's
* capacitance at vb
op
let sampler_ron_ohm = 0.005 / (-i(vt))
print sampler_ron_ohm
ac lin 1 8e9 8e9
let sampler_cg_ff = imag(-i(vgc)) / (2 * pi * 8e9) * 1e15
print sampler_cg_ff
ac dec 20 10meg 100g
meas ac sampler_bw_hz when vdb(hold4)=-3.0103
let sampler_bw_ghz = sampler_bw_hz / 1e9
print sampler_bw_ghz
.endc
.end

noise_cp: output current noise of cp_p and cp_i while on (UP and DN both, as in lock) and idle
* As in the chip: vrefs makes vref for bias_cgm, whose ip and ii (vref/R, mirrored) feed the pumps;
* vdda and vmid ideal (vmid at the supply bench's value, knobs line; its noise is noise_vmid's).
* The output is held by a 0 V source at its operating voltage (vp at vmid, vi at 0.6 V): what the
* pump pushes into the loop filter is the short-circuit current through it, read as a voltage by a
* 1 ohm current-controlled source. Two copies: "on" with UP and DN both high (the reset pulse of a
* locked detector), "idle" with both low (the currents steered into the dummy branches). On minus
* idle is the pump's own noise while on; idle holds Rp's thermal noise (cp_p) and the off
* switches' leakage. bench/noise.py weights it by the on-time per reference cycle.
.param vmidval=0.6 vival=0.6
* knobs
vdda vdda 0 dc {vdd} ac 0
vddd vddd 0 dc 1.0
ven en 0 dc {vdd}
vfast fast 0 dc 0
vmid vmid 0 dc {vmidval}
xrefs vdda vddd fast vref vmidr vbvr ready 0 vrefs
* on: bias and pumps with UP = DN = 1 (vddd levels, as the detector drives them)
xb1 vdda 0 en vref n1 n2 n3 n4 n5 n6 ip1 ii1 bias_cgm
xp1 vddd 0 vddd 0 en vp1 vmid ip1 vdda 0 cp_p
xi1 vddd 0 vddd 0 en 0 vi1 vmid ii1 vdda 0 cp_i
vhp1 vp1 vmid dc 0
vhi1 vi1 vih dc 0
* cp_i's matching loop is slow (its control vn on RZ, CC): in lock it sits where the idle state
* (both currents into the dummy node r) put it. The on copy's vn follows the idle copy's (a named
* internal node of cp_i: vn); left free, the op would run the loop with both currents on vi.
efrz xi1.vn 0 xi0.vn 0 1
* idle: UP = DN = 0
xb0 vdda 0 en vref m1 m2 m3 m4 m5 m6 ip0 ii0 bias_cgm
xp0 0 vddd 0 vddd en vp0 vmid ip0 vdda 0 cp_p
xi0 0 vddd 0 vddd en 0 vi0 vmid ii0 vdda 0 cp_i
vhp0 vp0 vmid dc 0
vhi0 vi0 vih dc 0
vvih vih 0 dc {vival}
* the unused bias outputs into 0.5 V, about where their diode loads hold them
vn1 n1 0 0.5
vn2 n2 0 0.5
vn3 n3 0 0.5
vn4 n4 0 0.5
vn5 n5 0 0.5
vn6 n6 0 0.5
vm1 m1 0 0.5
vm2 m2 0 0.5
vm3 m3 0 0.5
vm4 m4 0 0.5
vm5 m5 0 0.5
vm6 m6 0 0.5
* the held currents as voltages (1 V per A)
hp1 np1 0 vhp1 1
hi1 ni1 0 vhi1 1
hp0 np0 0 vhp0 1
hi0 ni0 0 vhi0 1
.options method=trap
.control
set num_threads=1
* direct Newton, gmin stepping, source stepping; when all fail, ngspice's transient operating point:
* 400 us in 1 us steps, long enough for vrefs' filters (~20 us) to settle (its default 10 us stops
* short of them, at a wrong vref). Each noise line finds its operating point again.
optran 1 1 1 1u 400u 0
op
let ip_on = i(vhp1)*1e6
let ii_on = i(vhi1)*1e6
let ip_idle = i(vhp0)*1e6
let ii_idle = i(vhi0)*1e6
echo "noise_cp_op_vref_v = $&v(vref)"
echo "noise_cp_p_net_on_ua = $&ip_on"
echo "noise_cp_i_net_on_ua = $&ii_on"
echo "noise_cp_p_net_idle_ua = $&ip_idle"
echo "noise_cp_i_net_idle_ua = $&ii_idle"
* each held current's PSD, 1 kHz to 100 GHz (bench/noise.py folds it by the on-window)
foreach o np1 ni1 np0 ni0
  noise v({$o}) vdda dec 10 1k 100g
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

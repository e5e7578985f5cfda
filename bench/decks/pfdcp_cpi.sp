pfdcp_cpi: the integral pump's UP - DN current with both switches on, at vi = 0.3, 0.6, 0.9 V (DR-9)
* Run by bench/pfdcp.py with the sample's header: this deck's three cp_i are its own draws. Each
* cp_i, enabled and idle from the operating point (where its matching loop has set DN to UP at that
* vi), gets UP and DN together from 0.2 ns (60 ps edges through 50 ohm, review R3-4) for 3 ns: the
* dump node and the loop's capacitor hold over that time, so the vi source's current from 2.2 to
* 3.2 ns is I_up - I_dn as the pump has it in lock. ii is the pump's design 75 uA.
vdda vdda 0 {vdd}
vmid vmid 0 0.6
ven en 0 {vdd}
vpu pu0 0 pulse(0 1.0 0.2n 60p 60p 3n 10n)
vpb pb0 0 pulse(1.0 0 0.2n 60p 60p 3n 10n)
rpu pu0 pu 50
rpb pb0 pb 50
i3 ii3 0 75u
i6 ii6 0 75u
i9 ii9 0 75u
vi3 vi3 0 0.3
vi6 vi6 0 0.6
vi9 vi9 0 0.9
x3 pu pb pu pb en 0 vi3 vmid ii3 vdda 0 cp_i
x6 pu pb pu pb en 0 vi6 vmid ii6 vdda 0 cp_i
x9 pu pb pu pb en 0 vi9 vmid ii9 vdda 0 cp_i
.nodeset v(x3.r)=0.3 v(x6.r)=0.6 v(x9.r)=0.9
.options method=trap gminsteps=0
.tran 10p 3.2n 0 50p
.control
set num_threads=1
run
foreach tag 3 6 9
 meas tran inet avg i(vi$tag) from=2.2n to=3.2n
 let pct = inet/75e-6*100
 echo "cp_i_mismatch_pct_0$tag = $&pct"
end
.endc
.end

cp_cap: the loop filter's capacitors as the pumps' outputs show them, Cr on vp and Cint on vi (AC)
* Each pump enabled and idle (UP and DN off), its output held by a source at 0.6 V that carries a
* 1 mV AC tone at 10 MHz: the source's current is the output's admittance Y = G + j w C. At 10 MHz
* Rp (2.5 kohm) and Cr (2 pF) are apart by 3 decades in Y's parts, so C = Im(Y)/w is the filter's
* capacitor with the wire and switch capacitances on the node: cp_p_cr_pf, cp_i_cint_pf; and
* cp_p_rp_ac_kohm = 1/Re(Y) checks the resistor.
vdda vdda 0 {vdd}
vmid vmid 0 0.6
vhi hi 0 1.0
ven en 0 {vdd}
iip ip 0 75u
iii ii 0 75u
vvp vp 0 dc 0.6 ac 1m
vvi vi 0 dc 0.6 ac 1m
xp 0 hi 0 hi en vp vmid ip vdda 0 cp_p
xi 0 hi 0 hi en 0 vi vmid ii vdda 0 cp_i
.control
set num_threads=1
ac lin 1 10e6 10e6
let w = 2*pi*10e6
let yp = -i(vvp)/1e-3
let yi = -i(vvi)/1e-3
let cp_p_cr_pf = imag(yp)/w*1e12
let cp_p_rp_ac_kohm = 1/real(yp)/1e3
let cp_i_cint_pf = imag(yi)/w*1e12
echo "cp_p_cr_pf = $&cp_p_cr_pf"
echo "cp_p_rp_ac_kohm = $&cp_p_rp_ac_kohm"
echo "cp_i_cint_pf = $&cp_i_cint_pf"
.endc
.end

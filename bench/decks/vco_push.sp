vco_push: the VCO's frequency against its supplies, vbv and temperature, one band and vi
* The VCO's cells one by one, as spice/vco.sp connects them, with the core's vddv (main coil's
* centre tap) apart from the bank's and the tail bank's vddv (their code re-buffers), and the code
* bits from one vdda-level source vcodeh, so that each path is moved alone (second review case 3):
*   0 as is           1, 2  core vddv +-dv          3, 4  code re-buffers' vddv +-dv
*   5, 6  code inputs' vdda level +-dv              7, 8  vbv +-dv
*   9  at -40 C, 10 at 125 C (the corner's process, supply and passives; R2-2's drift)
* Each run kicks the tank from rest (as vco_tran.sp) and prints "push_f case df_khz", its period
* over 8 cycles in 3.5..5 ns as the frequency's offset from 1/tper in kHz. bench/vco.py rewrites
* the .param line and the control knobs. Steps of 4 ps (as vco_tran.sp): trap reads every case
* ~0.35 % low alike, which the differences between cases cancel to ~0.35 % of themselves.
.param code=64 vival=0.6 vpval=0.6 vbvval=1.0 vddvval=1.0 tailcode=0
* knobs
* bit k of a code, 0 or 1 (the band code's b0..b6 and the tail code's t0..t4)
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}

* the VCO as spice/vco.sp has it (byp = 0: the bypass open, as in operation)
xlm outp outn vddvk coil_main
xpair outp outn tail 0 vco_pair
xlt x tail coil_tail
xtb tail t4 t3 t2 t1 t0 vddvc 0 vco_tailbank
xts x ib 0 0 vco_tailsrc
xbank outp outn b6 b5 b4 b3 b2 b1 b0 vddvc 0 vco_bank
xvp outp outn vp vbv 0 0 vco_varp
xvi outp outn vi vbv 0 0 vco_vari
* the next stages a side (the divider's first CML /2 with the rest of its chain, outbuf with its
* samplers) as their large-signal equivalent at the tank's frequency and swing: capacitance cld
* and loss rld, measured on the cells at the corner by vco_load.sp (bench/vco.py writes them;
* the defaults are tt's). rld returns to the coil's centre tap, so it carries no DC.
* The equivalent is the corner's: the drift cases leave out the cells' own temperature change.
.param cld=84.4f rld=3.09k
cldp outp 0 {cld}
cldn outn 0 {cld}
rldp outp vddvk {rld}
rldn outn vddvk {rld}

vddvk vddvk 0 {vddvval}
vddvc vddvc 0 {vddvval}
vp vp 0 {vpval}
vi vi 0 {vival}
vbv vbv 0 {vbvval}
iib 0 ib 50u
* the code bits: 0 or the vdda level of vcodeh
vcodeh vcodeh 0 {vdd}
eb0 b0 0 vcodeh 0 {bit(code, 0)}
eb1 b1 0 vcodeh 0 {bit(code, 1)}
eb2 b2 0 vcodeh 0 {bit(code, 2)}
eb3 b3 0 vcodeh 0 {bit(code, 3)}
eb4 b4 0 vcodeh 0 {bit(code, 4)}
eb5 b5 0 vcodeh 0 {bit(code, 5)}
eb6 b6 0 vcodeh 0 {bit(code, 6)}
et0 t0 0 vcodeh 0 {bit(tailcode, 0)}
et1 t1 0 vcodeh 0 {bit(tailcode, 1)}
et2 t2 0 vcodeh 0 {bit(tailcode, 2)}
et3 t3 0 vcodeh 0 {bit(tailcode, 3)}
et4 t4 0 vcodeh 0 {bit(tailcode, 4)}
istart 0 outp pulse(0 1m 10p 10p 10p 40p)
.options method=trap

.control
set num_threads=1
* control knobs (bench/vco.py writes them): the expected period, the nominal levels, the step
let tper = 125e-12
let vddv0 = 1.0
let vbv00 = 1.0
let vcode0 = 1.2
let dv = 0.05
let temp0 = 27
let c = 0
while c < 11
  alter vddvk dc = $&vddv0
  alter vddvc dc = $&vddv0
  alter vcodeh dc = $&vcode0
  alter vbv dc = $&vbv00
  option temp = $&temp0
  let up = vddv0 + dv
  let dn = vddv0 - dv
  if c = 1
    alter vddvk dc = $&up
  end
  if c = 2
    alter vddvk dc = $&dn
  end
  if c = 3
    alter vddvc dc = $&up
  end
  if c = 4
    alter vddvc dc = $&dn
  end
  let up = vcode0 + dv
  let dn = vcode0 - dv
  if c = 5
    alter vcodeh dc = $&up
  end
  if c = 6
    alter vcodeh dc = $&dn
  end
  let up = vbv00 + dv
  let dn = vbv00 - dv
  if c = 7
    alter vbv dc = $&up
  end
  if c = 8
    alter vbv dc = $&dn
  end
  if c = 9
    option temp = -40
  end
  if c = 10
    option temp = 125
  end
  tran 4p 5n 0 4p
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=3.5n
  meas tran tb when vd=0 rise=9 td=3.5n
  let dfk = (8/(tb - ta) - 1/tper)/1e3
  echo "push_f $&c $&dfk"
  destroy
  let c = c + 1
end
.endc
.end

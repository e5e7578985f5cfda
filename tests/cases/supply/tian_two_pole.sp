tian_two_pole: a behavioural two-pole loop broken as bench/decks/ldo_loop.sp breaks the regulator
* The amplifier: fb -> gain -1000 -> pole 1 kHz (r1 c1) -> buffer -> r2 into out, where c2 and the
* loop's input resistance ri (at fb, reached through vfb) load it. The loop gain, loading included:
*   T(s) = 1000 / (1 + s r1 c1) * Z / (r2 + Z),  Z = ri / (1 + s ri c2)
* (tests/test_supply.py computes it and compares the margin read through the two injections).
e1 n1 0 fb 0 -1000
r1 n1 n2 1k
c1 n2 0 159.155n
e2 n3 0 n2 0 1
r2 n3 out 1k
c2 out 0 15.9155p
vfb fb out dc 0 ac 0
ri fb 0 2k
iinj 0 fb dc 0 ac 0
.control
set num_threads=1
alter @vfb[acmag] = 1
alter iinj acmag = 0
ac dec 20 1 10g
set pv = $curplot
alter @vfb[acmag] = 0
alter iinj acmag = 1
ac dec 20 1 10g
set pc = $curplot
let tv = -{$pv}.v(out)/{$pv}.v(fb)
let ti = {$pc}.i(vfb)/(1 - {$pc}.i(vfb))
let ff = real(frequency)
let tvr = real(tv)
let tvi = imag(tv)
let tir = real(ti)
let tii = imag(ti)
let k = 0
while k < length(ff)
  let a = ff[k]
  let b = tvr[k]
  let c = tvi[k]
  let d = tir[k]
  let e = tii[k]
  echo "lg 1 $&a $&b $&c $&d $&e"
  let k = k + 1
end
.endc
.end

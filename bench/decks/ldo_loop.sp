ldo_loop: the regulator's loop gain at loads from 0.1 mA to full load (Tian's double injection)
* The loop is broken at Vfb, the cell's 0 V source between vout and the amplifier's feedback
* input fb. Two AC runs a load: a test voltage in Vfb (tv = -v(vout)/v(fb)), then a test current
* into fb (ti = i(Vfb)/(1 - i(Vfb)), i(Vfb) being the part that flows on into vout). bench/supply.py
* combines them, T = (tv*ti - 1)/(tv + ti + 2), and reads the phase margin at each crossing.
* vin is the corner's vdda, quiet; vref is the filtered divider (5/6 of vdda); ib is bias_cgm's
* 10 uA. The load is a current sink (the VCO's and the dividers' tails), the hardest case: it adds
* no conductance to the output pole. ldo_d's full load is about 8 mA, ldo_v's about 12 mA.
vin vin 0 dc {vdd}
vref vref 0 dc {vdd*5/6}
iib 0 ib dc 10u
ven en 0 dc {vdd}
xldo vin vref vout ib en pgood 0 ldo
iload vout 0 dc 12m
iinj 0 xldo.fb dc 0 ac 0
.options method=trap
.control
set num_threads=1
* one line a frequency: lg load_ma f re(tv) im(tv) re(ti) im(ti)
foreach il 0.1 0.2 0.5 1 2 4 8 12
  let ild = $il*1e-3
  alter iload dc = $&ild
  alter @v.xldo.vfb[acmag] = 1
  alter iinj acmag = 0
  ac dec 20 1k 3g
  set pv = $curplot
  alter @v.xldo.vfb[acmag] = 0
  alter iinj acmag = 1
  ac dec 20 1k 3g
  set pc = $curplot
  let tv = -{$pv}.v(vout)/{$pv}.v(xldo.fb)
  let ti = {$pc}.i(v.xldo.vfb)/(1 - {$pc}.i(v.xldo.vfb))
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
    echo "lg $il $&a $&b $&c $&d $&e"
    let k = k + 1
  end
  destroy $pv $pc
end
.endc
.end

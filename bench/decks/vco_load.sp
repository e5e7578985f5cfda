vco_load: the VCO's next stages as the tank sees them, capacitance and loss a side at its frequency
* The next stages as the chip has them: the divider's first CML /2 (cml_div2_in), loaded by the
* second (cml_div2) and cml2cmos as in spice/divider.sp, on vddd; and outbuf with one sampler a side
* as in spice/thulc8.sp, on vddv. The rails are ideal 1.0 V sources (the regulators' outputs);
* outbuf's has its own source so that the VCO's current is read alone. Each stage gets 50 uA into
* its diode, as bias_cgm's Mo2 and Mo4 give; the converter's input sits at 0.3 V, mid-range.
* bench/vco.py copies the lines between the two "next stages" marks into vco_tran.sp in place of
* the equivalent there, for its check runs with the real cells.
* They are driven by the tank itself: a differential sine of amplitude amp about vddv (the tank is
* ~1.4 pF a side, a few Ohm at the harmonics, so the drive is a voltage source). After 2 ns (the
* divider running, the coupling and sampler-gate high-passes settled: a 40 ns run at 8 GHz moves
* C by < 0.02 % and G by < 0.5 % from the 2 ns window on) the fundamental of each side's current
* over 16 cycles gives its admittance G + j w C. The divider's f/2 content integrates out over the
* even number of cycles. Printed at each f: vco_load_c_ff_F, vco_load_g_us_F (F in MHz; C and G
* of the outp side) and vco_load_cn_ff_F, vco_load_gn_us_F (the outn side's, which must agree).
* amp: 0.4 V, the middle of the VCO's swing (0.35 V a side at mid-band to ~0.5 V at code 0); C
* moves ~-2 fF per +0.1 V (class AB clocks), so bench/vco.py checks the equivalent against runs
* with these cells at the band's ends and middle.
.param amp=0.4 f0=8e9
* knobs
vsp outp 0 dc 1.0 sin(1.0 {amp} {f0})
vsn outn 0 dc 1.0 sin(1.0 {-amp} {f0})

* --- next stages
* the divider's first two CML /2 and cml2cmos (spice/divider.sp), on vddd
vddd vddd 0 1.0
iibd1 0 ibd1 50u
iibd2 0 ibd2 50u
xdv1 outp outn d2p d2n ibd1 vddd 0 cml_div2_in
xdv2 d2p d2n d4p d4n ibd2 vddd 0 cml_div2
xdcc d4p d4n d4 vddd 0 cml2cmos
* a 1 fC kick on each CML stage's output starts its latch from the balanced point (as in
* cml_div1_fmax.sp)
ikd1 0 d2p pulse(0 20u 20p 10p 10p 30p 1)
ikd2 0 d4p pulse(0 20u 20p 10p 10p 30p 1)
* outbuf and one sampler a side (spice/thulc8.sp), on outbuf's own 1.0 V vddv
vddvo vddvo 0 1.0
iibob 0 ibob 50u
xob outp outn sgp sgn ibob sgvb vddvo 0 outbuf
vsig ssig 0 0.3
xsp sgp ssig shold 0 sampler
xsn sgn ssig sholdn 0 sampler
* --- end of next stages
.options method=trap

.control
set num_threads=1
* control knob: the amplitude (the same as amp above)
let a = 0.4
foreach fm 7000 8000 9200
  let f = $fm * 1e6
  alter @vsp[sin] = [ 1.0 $&a $&f ]
  let an = -a
  alter @vsn[sin] = [ 1.0 $&an $&f ]
  let tp = 1 / f
  let tstep = tp / 64
  let t1 = 2e-9
  let t2 = t1 + 16 * tp
  tran $&tstep $&t2 0 $&tstep
  * a uniform time grid, then the fundamental by correlation over the window
  linearize i(vsp) i(vsn)
  let w = 2 * pi * f
  let m = time ge t1
  let n = mean(m)
  let ip = -i(vsp)
  let in = -i(vsn)
  let ipc = 2 * mean(m * ip * cos(w * time)) / n
  let ips = 2 * mean(m * ip * sin(w * time)) / n
  let inc = -2 * mean(m * in * cos(w * time)) / n
  let c = ipc / a / w * 1e15
  let g = ips / a * 1e6
  let cn = inc / a / w * 1e15
  let ins = -2 * mean(m * in * sin(w * time)) / n
  let gn = ins / a * 1e6
  echo "vco_load_c_ff_$fm = $&c"
  echo "vco_load_g_us_$fm = $&g"
  echo "vco_load_cn_ff_$fm = $&cn"
  echo "vco_load_gn_us_$fm = $&gn"
  destroy all
end
.endc
.end

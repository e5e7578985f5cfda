outbuf_bias_ac: outbuf's bias current from bias_cgm, at the operating point and per volt of vdda at the model's tones
* bias_cgm on vdda as on the chip, its ib_ob into outbuf through a 0 V meter, outbuf's inputs at
* their centre tap; its other outputs into their consumers' diodes (as bias.sp). Prints the
* current and, a line a tone, "ib_tone MHz uA/V degrees" (bench/io_blocks.py reads them).
vvdda vdda 0 dc {vdd} ac 1
vvddv vddv 0 1.0
* vref quiet (vrefs filters it); it sets only the pump currents
vref vref 0 {vdd*5/6}
xbias vdda 0 vdda vref ib1 ib2 ib3 ibo ib5 ib6 ipu iiu bias_cgm
xd1 ib1 ib1 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xd2 ib2 ib2 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xd3 ib3 ib3 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xd5 ib5 ib5 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd6 ib6 ib6 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xd7 ipu ipu vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xd8 iiu iiu vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 m=1
vmb ibo ib 0
x1 vddv vddv op on ib vb vddv 0 outbuf
vsig vsig 0 0.3
xs1 op vsig h1 0 sampler
xs2 on vsig h2 0 sampler
.control
set num_threads=1
op
let outbuf_ib_ua = i(vmb)*1e6
print outbuf_ib_ua
ac dec 100 1meg 100meg
let ymag = mag(i(vmb))
let yph = cph(i(vmb))
foreach fm 1 2 5 10 20 50
  let fr = $fm*1e6
  meas ac ym find ymag at=$&fr
  meas ac yp find yph at=$&fr
  let ua = ym*1e6
  let deg = yp*180/pi
  echo "ib_tone $fm $&ua $&deg"
end
.endc
.end

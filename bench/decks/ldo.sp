ldo: output, rejection of vin and quiescent current at a 12 mA load
* vin is the corner's vdda with the ripple as its AC; vref is the filtered divider (5/6 of vdda),
* quiet (vrefs rejects vdda by >= 40 dB); ib is bias_cgm's 10 uA, ideal.
vin vin 0 dc {vdd} ac 1
vref vref 0 dc {vdd*5/6}
iib 0 ib dc 10u
ven en 0 dc {vdd}
xldo vin vref vout ib en pgood 0 ldo
iload vout 0 dc 12m
.options method=trap
.control
set num_threads=1
op
let iq = -i(vin) - 12m
print v(vout) v(pgood) v(xldo.g) iq
echo "ldo_vout_v = $&v(vout)"
echo "ldo_pgood_v = $&v(pgood)"
let verr = (v(vout)-v(vref))*1000
let iqu = iq*1e6
echo "ldo_verr_mv = $&verr"
echo "ldo_i_ua = $&iqu"
ac dec 20 1k 1g
let rej = -db(v(vout))
meas ac ldo_psrr_1mhz_db find rej at=1e6
meas ac ldo_psrr_10mhz_db find rej at=1e7
meas ac ldo_psrr_50mhz_db find rej at=5e7
meas ac ldo_psrr_min_db min rej from=1e3 to=1e8
.endc
.end

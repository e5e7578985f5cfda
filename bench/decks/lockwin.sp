lockwin: phase_ok for UP pulses of 100 to 600 ps, and for a 600 ps DN pulse (vddd = 1.0 V, ref 250 MHz)
* Each instance gets ref and 1.0 V pulses (60 ps edges through 50 ohm, review R3-4) at every ref
* edge: UP of width W from the edge, and a 100 ps DN (the detector's reset pulse). Instance d6 gets a 600 ps DN that starts 500 ps before the edge.
vddd vddd 0 1.0
vref ref_s 0 pulse(0 1.0 2n 60p 60p 1.94n 4n)
rref ref_s ref 50
vdn1 dn100_s 0 pulse(0 1.0 2n 60p 60p 0.04n 4n)
rdn1 dn100_s dn100 50
vdn6 dn600_s 0 pulse(0 1.0 1.5n 60p 60p 0.54n 4n)
rdn6 dn600_s dn600 50
vup100 up100_s 0 pulse(0 1.0 2n 60p 60p 0.04n 4n)
rup100 up100_s up100 50
xu100 up100 dn100 ref ok100 vddd 0 lockwin
cu100 ok100 0 5f
vup300 up300_s 0 pulse(0 1.0 2n 60p 60p 0.24n 4n)
rup300 up300_s up300 50
xu300 up300 dn100 ref ok300 vddd 0 lockwin
cu300 ok300 0 5f
vup400 up400_s 0 pulse(0 1.0 2n 60p 60p 0.34n 4n)
rup400 up400_s up400 50
xu400 up400 dn100 ref ok400 vddd 0 lockwin
cu400 ok400 0 5f
vup500 up500_s 0 pulse(0 1.0 2n 60p 60p 0.44n 4n)
rup500 up500_s up500 50
xu500 up500 dn100 ref ok500 vddd 0 lockwin
cu500 ok500 0 5f
vup600 up600_s 0 pulse(0 1.0 2n 60p 60p 0.54n 4n)
rup600 up600_s up600 50
xu600 up600 dn100 ref ok600 vddd 0 lockwin
cu600 ok600 0 5f
xd6 up100 dn600 ref okd6 vddd 0 lockwin
cd6 okd6 0 5f
.options method=trap
* 18 ns, steps of at most 20 ps: phase_ok is settled from 10 ns (every flag the same over 10-14,
* 14-18 and 22-26 ns in a 26 ns run); read over the last ref cycle
.tran 20p 18n
.control
set num_threads=1
run
meas tran ok100 avg v(ok100) from=14n to=18n
meas tran ok300 avg v(ok300) from=14n to=18n
meas tran ok400 avg v(ok400) from=14n to=18n
meas tran ok500 avg v(ok500) from=14n to=18n
meas tran ok600 avg v(ok600) from=14n to=18n
meas tran okd6 avg v(okd6) from=14n to=18n
let lockwin_ok = 0
if ok100 > 0.9
 if ok600 < 0.1
  if okd6 < 0.1
   let lockwin_ok = 1
  end
 end
end
let lockwin_max_ok_ps = 0
if ok100 > 0.5
 let lockwin_max_ok_ps = 100
end
if ok300 > 0.5
 let lockwin_max_ok_ps = 300
end
if ok400 > 0.5
 let lockwin_max_ok_ps = 400
end
if ok500 > 0.5
 let lockwin_max_ok_ps = 500
end
if ok600 > 0.5
 let lockwin_max_ok_ps = 600
end
echo "lockwin_ok = $&lockwin_ok"
echo "lockwin_max_ok_ps = $&lockwin_max_ok_ps"
.endc
.end

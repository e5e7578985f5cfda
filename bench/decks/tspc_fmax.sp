tspc_fmax: highest dividing frequency of tspc_div2 on vddd = 1.0 V, on 0.95 V (vddd 5 % low) and on vdda
* The clock: rail-to-rail pulses with 50 ps edges (0-100 %) through 50 Ohm, as a CMOS stage on the
* same rail drives it (cml2cmos or the TSPC before it; refbuf_a on vdda). The load: the next
* tspc_div2, as in the divider.
.csparam vdda_v={vdd}
vsup rail 0 1.0
vck ckd 0 pulse(0 1.0 0 50p 50p 200p 500p)
rck ckd ck 50
xd ck q qb rail 0 tspc_div2
xl q ql qbl rail 0 tspc_div2
.options method=trap
.control
set num_threads=1
* One transient a rail and frequency: 1 ns to start, then a 16-cycle window. The stage divides
* when q's rising crossings of half the rail come at f/2 within 1 % (their count less one over the
* time from the first to the last), q swings >= 80 % of the rail, and the load's q comes at f/4.
let k = 0
foreach rname vddd v095 vdda
  let vr = 1.0 * (k eq 0) + 0.95 * (k eq 1) + vdda_v * (k eq 2)
  alter vsup dc = $&vr
  foreach fm 2000 2500 3000 3500 4000 4500 5000 5500 6000
    let f = $fm * 1e6
    let per = 1 / f
    let pw = per / 2 - 50e-12
    alter @vck[pulse] = [ 0 $&vr 0 50p 50p $&pw $&per ]
    let tstep = per / 50
    let t1 = 1e-9
    let t2 = 1e-9 + 16 * per
    tran $&tstep $&t2
    let b = v(q) gt vr / 2
    let n = length(b)
    let db = b[1,n-1] - b[0,n-2]
    let tt = time[1,n-1]
    let r = (db gt 0.5) * (tt gt t1)
    let cnt = floor(mean(r) * length(r) + 0.5)
    let fq = (cnt - 1) / (vecmax(r * tt) - vecmin(r * tt + (1 - r)) + 1e-30) * (cnt gt 2)
    let b = v(ql) gt vr / 2
    let db = b[1,n-1] - b[0,n-2]
    let r = (db gt 0.5) * (tt gt t1)
    let cnt = floor(mean(r) * length(r) + 0.5)
    let fl = (cnt - 1) / (vecmax(r * tt) - vecmin(r * tt + (1 - r)) + 1e-30) * (cnt gt 2)
    let qw = v(q) * (time gt t1)
    let sw = vecmax(qw) - vecmin(qw + vr * (time le t1))
    let ok = (abs(fq / f * 2 - 1) lt 0.01) * (abs(fl / f * 4 - 1) lt 0.01) * (sw ge 0.8 * vr)
    echo "tspc_{$rname}_ok_{$fm}mhz = $&ok"
    set okv = $&ok
    destroy all
    * fmax is read up to the first frequency that fails: the list stops there
    if $okv = 0
      break
    end
  end
  let k = k + 1
end
.endc
.end

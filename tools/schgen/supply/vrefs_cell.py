import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
#!/usr/bin/env python3
"""Generator of xschem/vrefs.sch/.sym (helper, not committed): buffered vref version."""
import sys; sys.path.insert(0, HERE); from gen import write
P = dict(mvin='w=4u l=2u ng=1 m=1', mvp='w=80u l=2u ng=8 m=1', mvt_m=10, cb_m=2, ro=10e3, cv_m=12,
         mmin='w=40u l=0.5u ng=8 m=1', mvp4='w=92u l=2u ng=8 m=1', mm4='w=88u l=1u ng=16 m=1')
for a in sys.argv[1:]:
    k, v = a.split('=', 1); P[k] = type(P[k])(v) if not isinstance(P[k], str) else v
def rl(r, kind='rh'):   # length in um for a w=0.5u resistor of r ohm
    return (r - 320) / 2956.5 if kind == 'rh' else (r - 140) / 1.0 * 0.506 / 260.0
def R(kind, name, nets, r, com, body='vss'):
    return (kind, name, nets, 'w=0.5e-6 l=%.3fe-6 body=%s' % (rl(r, kind), body), '%s (%.0f kohm)' % (com, r/1e3))
ports = [('vdda','inout'),('vddd','inout'),('fast','in'),('vref','out'),('vmid','out'),('vbv','out'),('ready','out'),('vss','inout')]
C = lambda name, net, m, com: ('n', name, 'vss %s vss vss' % net, 'w=20u l=10u ng=1 m=%d' % m, com)
devs = [
 # main divider of vdda, 5 uA: taps 5/6 (vref), 0.99 of it (ready threshold), 1/2 (vmid)
 R('rh','Ra','vdda nr',40e3,'divider top: 1/6 of 240k, 5 uA keeps it quiet and small'),
 R('rh','Rb1','nr n99',2e3,'1 percent of the vref tap: the ready threshold'),
 R('rh','Rb1b','n99 n98',2e3,'a further 1 percent: the threshold once ready (hysteresis)'),
 R('rh','Rb2','n98 nm',76e3,'divider, down to the vdda/2 tap'),
 R('rh','Rc','nm vss',120e3,'divider bottom: 1/2 of 240k'),
 R('rh','Rf1','nr vrf',2.2e6,'filter: with Cf1 the pole is ~7 kHz (<= 10 kHz at every corner)'),
 ('cm','Cf1','vrf vss','w=82e-6 l=82e-6 m=1','filter cap 10 pF MIM: no gate on vrf but the buffer input (leaks pA, not the loads)'),
 R('rh','Rf2','nm vmf',2.2e6,'filter of the vmid tap, as Rf1'),
 ('cm','Cf2','vmf vss','w=82e-6 l=82e-6 m=1','filter cap 10 pF MIM, as Cf1'),
 # fast path: a 24k copy of the divider switched on by fast, joined to the filtered nodes
 R('rp','Ra2','vdda nrf',4e3,'fast divider top, 1/10 of the main: tau ~0.1 us into 20 pF'),
 R('rp','Rb3','nrf nmf',8e3,'fast divider middle'),
 R('rp','Rc2','nmf nfs',12e3,'fast divider bottom'),
 ('n','Mfs','nfs fast vss vss','w=20u l=0.13u ng=4 m=1','footer of both fast dividers: ~30 ohm, 4.5 mV at the 150 uA they draw while fast'),
 ('p','Msw1','vrf fastb nrf vdda','w=4u l=0.5u ng=1 m=1','bypass of Rf1 at 1.0 V (PMOS); L=0.5u keeps hot leakage into 2.2 Mohm low'),
 R('rp','Ra3','vdda nrv',2e3,'vref fast divider top: 5/6 tap of 12k, ~1.7 kohm source: tau ~40 ns into Cv'),
 R('rp','Rb5','nrv nfs',10e3,'vref fast divider bottom (a separate divider, so Cv does not load nrf and the vmf bypass)'),
 ('p','Msw5','vref fastb nrv vdda','w=4u l=0.13u ng=1 m=1','fast: drives vref and its RC from its own divider while the buffer input settles'),
 ('n','Msw2','vmf fast nmf vss','w=4u l=0.5u ng=1 m=1','bypass of Rf2 at 0.6 V (NMOS)'),
 ('n','Mi1n','fastb fast vss vss','w=0.5u l=0.13u ng=1 m=1','fast inverter, minimum'),
 ('p','Mi1p','fastb fast vdda vdda','w=1u l=0.13u ng=1 m=1','fast inverter, minimum'),
 # ready comparator on vdda: vref against the 0.99 tap, self-biased ~2 uA
 R('rh','Rbias','vdda nb',350e3,'self bias of the comparator and the vref buffer: ~2 uA'),
 ('n','Mb','nb nb vss vss','w=2u l=1u ng=1 m=1','bias diode'),
 ('n','Mrt','rt nb vss vss','w=2u l=1u ng=1 m=2','comparator tail ~4 uA'),
 ('n','Mr1','r1 vrb rt vss','w=4u l=0.5u ng=1 m=1','comparator input on the buffer output vrb: vref less the constant gate-leak drop of Cv in Ro'),
 ('n','Mr2','rc nth rt vss','w=4u l=0.5u ng=1 m=1','comparator input on the threshold tap'),
 ('p','Mr3','r1 r1 vdda vdda','w=2u l=0.5u ng=1 m=1','comparator mirror diode'),
 ('p','Mr4','rc r1 vdda vdda','w=2u l=0.5u ng=1 m=1','comparator mirror output: rc high when vref > tap'),
 ('n','Mi2n','rcb rc vss vss','w=0.5u l=0.13u ng=1 m=1','inverter, minimum'),
 ('p','Mi2p','rcb rc vdda vdda','w=1u l=0.13u ng=1 m=1','inverter, minimum'),
 ('p','Mth1','nth ready n99 vdda','w=1u l=0.13u ng=1 m=1','threshold 0.99 while not ready (PMOS: the taps sit at ~1 V)'),
 ('p','Mth2','nth rcb n98 vdda','w=1u l=0.13u ng=1 m=1','threshold 0.98 once ready: 1 percent hysteresis against vdda ripple'),
 ('n','Mi3n','ready rcb vss vss','w=0.5u l=0.13u ng=1 m=1','ready driver, minimum'),
 ('p','Mi3p','ready rcb vdda vdda','w=1u l=0.13u ng=1 m=1','ready driver, minimum'),
 # vref buffer on vdda: 5T OTA follower of vrf; its output pole (Cb) is dominant; then Ro, Cv
 ('n','Mvt','vt nb vss vss','w=2u l=1u ng=1 m=%d' % P['mvt_m'],'buffer tail: %d x the ~2.5 uA diode, ~25 uA (gm for the load regulation)' % P['mvt_m']),
 ('n','Mv1','v1 vrf vt vss',P['mvin'],'buffer input on vrf: W/L=2 keeps V_GS above the mirror |V_GS| (headroom of the diode side); 8 um2 of gate leaks ~1 nA less than the loads did'),
 ('n','Mv2','vrb vrb vt vss',P['mvin'],'buffer feedback input, matched to Mv1'),
 ('p','Mv3','v1 v1 vdda vdda',P['mvp'],'mirror diode: W/L=40 for low |V_GS| and V_dsat (vrb sits 0.19 V below vdda at slow), L=2u for gain'),
 ('p','Mv4','vrb v1 vdda vdda',P['mvp4'] or P['mvp'],'mirror output, 15 pct wider than Mv3: cancels the systematic offset of its low V_SD (~5 mV left at corners)'),
 C('Cb','vrb',P['cb_m'],'buffer output cap ~5.6 pF (MOS, driven node): the dominant pole, unity gain 1.4 to 4 MHz'),
 R('rp','Ro','vrb vref',P['ro'],'output R: with Cv a ~0.5 MHz pole on the buffer ripple; 300 nA drops 3 mV (0.3 pct)'),
 C('Cv','vref',P['cv_m'],'vref decap ~33 pF (MOS, driven node: its gate leaks 0.14 to 0.8 uA, 1.4 to 8 mV in Ro, not in the filter)'),
 ('cp','Cw1','vref vss','C=30f','wire load of vref: ~300 um to ldo_v, ldo_d, bias_cgm, outbuf'),
 # vmid buffer on vddd: 5T OTA follower, 160 uA tail, decap
 R('rh','Rbm','vddd nbm',150e3,'self bias of the vmid buffer ~4 uA'),
 ('n','Mbm','nbm nbm vss vss','w=4u l=1u ng=1 m=1','bias diode'),
 ('n','Mmt','mt nbm vss vss','w=4u l=1u ng=1 m=40','tail x40 ~160 uA: output resistance ~0.5 kohm and +-80 uA of drive for the mean of the Rp current'),
 ('n','Mm1','m1 vmf mt vss',P['mmin'],'input on vmf: W/L for gm at 80 uA, small gate area for little leakage into Rf2'),
 ('n','Mm2','vmid vmid mt vss',P['mmin'],'feedback input, matched to Mm1'),
 ('p','Mm3','m1 m1 vddd vddd','w=80u l=1u ng=16 m=1','mirror diode: wide so its drain sits near vmid (no systematic offset), long for gain'),
 ('p','Mm4','vmid m1 vddd vddd',P['mm4'],'mirror output, 10 pct wider than Mm3: cancels the 5 mV systematic offset of its V_SD (m1 sits ~0.1 V below vmid)'),
 C('Cm','vmid',10,'vmid decap ~20 pF: a 75 fC pump kick moves vmid < 4 mV; dominant pole of the buffer'),
 ('cp','Cw2','vmid vss','C=30f','wire load of vmid: ~300 um to cp_p, cp_i and the VCO'),
 # vbv: vmid + replica varactor threshold at ~0.1 uA from filtered vdda
 R('rh','Rv1','vdda nvf',300e3,'vbv supply filter with Cvf: ~50 kHz'),
 C('Cvf','nvf',4,'vbv supply filter cap ~10 pF'),
 ('p','Msw3','nvf fastb vdda vdda','w=1u l=0.5u ng=1 m=1','fast bypass of Rv1 at start-up'),
 R('rh','Rv2','nvf vbv',1.5e6,'sets the replica current ~0.1 uA; divides the ripple with 1/gm'),
 ('nrf','Mrep','vbv vbv vmid vss','w=0.3u l=0.3u ng=1 m=1','varactor replica: same device and L=0.3u, W/L=1 at ~0.1 uA: the constant-current threshold'),
 ('cm','Cvb','vbv vss','w=26e-6 l=26e-6 m=1','vbv decap 1 pF MIM (no gate leakage on this 0.1 uA node): pole ~0.5 MHz'),
 ('p','Msw4','nbp fastb nvf vdda','w=1u l=0.13u ng=1 m=1','fast: joins Rv3 across Rv2'),
 R('rh','Rv3','nbp vbv',200e3,'start-up path: ~1.5 uA charges Cvb in ~0.3 us'),
]
write('vrefs', ports, devs, ROOT + '/xschem', 'vrefs: filtered divider of vdda, fast bypass, ready, buffered vref (vdda), vmid buffer on vddd, vbv replica')

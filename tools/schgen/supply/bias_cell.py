import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
import sys; sys.path.insert(0, HERE); from gen import write
rs = float(sys.argv[1]) if len(sys.argv) > 1 else 10.0e3
def rl(r, kind):
    return (r - 320) / 2956.5 if kind == 'rh' else (r - 140) * 0.506 / 260.0
def R(kind, name, nets, r, com):
    return (kind, name, nets, 'w=0.5e-6 l=%.3fe-6 body=vss' % rl(r, kind), '%s (%.1f kohm)' % (com, r/1e3))
ports = [('vdd','inout'),('vss','inout'),('en','in'),('vref','in'),('ib_vco','out'),('ib_d1','out'),('ib_d2','out'),
         ('ib_ob','out'),('ib_lv','out'),('ib_ld','out'),('ip','out'),('ii','out')]
P = lambda name, dg, m, com: ('p', name, '%s vdd vdd' % dg, 'w=4u l=1u ng=1 m=%d' % m, com)
devs = [
 # constant-gm core, 10 uA a branch
 ('n','Mn1','ng ng vss vss','w=2u l=1u ng=1 m=1','core diode: L=1u for low CLM'),
 ('n','Mn2','pg ng nrs vss','w=2u l=1u ng=1 m=4','K=4: gm of Mn1 = 1/Rs'),
 R('rp','Rs','nrs vss', rs, 'sets 10 uA: gm = 1/Rs (rppd)'),
 P('Mp3','pg pg',1,'core PMOS diode, unit 10 uA'),
 P('Mp4','ng pg',1,'core PMOS mirror, unit'),
 # start-up and enable
 ('p','Msu1','sn enb vdd vdd','w=0.5u l=4u ng=1 m=1','weak pull-up of the start-up sense node (~1 uA)'),
 ('n','Msu2','sn ng vss vss','w=2u l=0.5u ng=1 m=1','senses the core running: pulls sn low'),
 ('n','Msu3','pg sn ng vss','w=1u l=0.5u ng=1 m=1','injects start current from pg into ng while sn is high'),
 ('n','Msu4','sn enb vss vss','w=0.5u l=0.13u ng=1 m=1','en=0 holds sn low'),
 ('p','Mdp','pg en vdd vdd','w=1u l=0.13u ng=1 m=1','en=0 pulls the PMOS gates to vdd'),
 ('n','Mdn','ng enb vss vss','w=1u l=0.13u ng=1 m=1','en=0 pulls the NMOS gates to vss'),
 ('n','Mi1n','enb en vss vss','w=0.5u l=0.13u ng=1 m=1','en inverter, minimum'),
 ('p','Mi1p','enb en vdd vdd','w=1u l=0.13u ng=1 m=1','en inverter, minimum'),
 # outputs sourced into the consumers' NMOS diodes (0.5..0.7 V)
 P('Mo1','ib_vco pg',5,'x5 = 50 uA to vco_tailsrc'),
 P('Mo2','ib_d1 pg',5,'x5 = 50 uA to cml_div2 #1'),
 P('Mo3','ib_d2 pg',5,'x5 = 50 uA to cml_div2 #2'),
 P('Mo4','ib_ob pg',5,'x5 = 50 uA to outbuf'),
 P('Mo5','ib_lv pg',1,'x1 = 10 uA to ldo_v'),
 P('Mo6','ib_ld pg',1,'x1 = 10 uA to ldo_d'),
 # A1: buffer of vref (gate-only input) into a divider: vh = vref/3
 ('n','Ma1t','a1t ng vss vss','w=2u l=1u ng=1 m=1','A1 tail 10 uA'),
 ('n','Ma1','a1d vrb a1t vss','w=10u l=0.5u ng=2 m=1','A1 input on the buffered node: weak inversion, tail sits high'),
 ('n','Ma2','a1 vref a1t vss','w=10u l=0.5u ng=2 m=1','A1 input on vref, matched'),
 ('p','Ma3','a1d a1d vdd vdd','w=20u l=0.5u ng=4 m=1','A1 load diode: wide, its drain high enough at 1.14 V'),
 ('p','Ma4','a1 a1d vdd vdd','w=20u l=0.5u ng=4 m=1','A1 load mirror'),
 ('cm','Ca1','vdd a1','w=25e-6 l=25e-6 m=1','A1 dominant pole ~1 pF (to vdd: the PMOS gate rides vdd)'),
 ('p','Mpb','vrb a1 vdd vdd','w=20u l=0.13u ng=4 m=1','A1 output device: wide so its gate sits high (A1 pair saturated); triode at 1.14 V is fine, not mirrored'),
 ('p','Mpbd','a1 en vdd vdd','w=0.5u l=0.13u ng=1 m=1','en=0 turns Mpb off'),
 ('rh','Rd1','vrb vh','w=0.5e-6 l=%.3fe-6 body=vss m=1' % rl(40e3,'rh'),'divider 2/3 of vrb, 40 kohm: only the ratio matters'),
 ('rh','Rd2','vh vss','w=0.5e-6 l=%.3fe-6 body=vss m=1' % rl(20e3,'rh'),'divider 1/3, 20 kohm: vh = vref/3 keeps the A2 pair and Mq in saturation at 1.14 V'),
 # A2: forces vh across Rx (rppd), I = vref/(3 Rx) = 15 uA
 ('p','Mb2','a2t pg vdd vdd','w=4u l=1u ng=1 m=1','A2 tail 10 uA'),
 ('p','Mb21','a2d x a2t vdd','w=10u l=0.5u ng=2 m=1','A2 input on x (feedback)'),
 ('p','Mb22','q vh a2t vdd','w=10u l=0.5u ng=2 m=1','A2 input on vh, matched'),
 ('n','Mb23','a2d a2d vss vss','w=2u l=1u ng=1 m=1','A2 load diode'),
 ('n','Mb24','q a2d vss vss','w=2u l=1u ng=1 m=1','A2 load mirror'),
 ('cm','Ca2','vdd q','w=25e-6 l=25e-6 m=1','A2 dominant pole ~1 pF'),
 ('p','Mq','x q vqs vdd','w=4u l=2u ng=1 m=1','carries vref/(3 Rx) = 15 uA; saturated (x ~0.33 V); L=2u for matching'),
 ('p','Mqs','vqs enb vdd vdd','w=10u l=0.13u ng=2 m=1','en=0 cuts Mq and Mq2 at their common source (pulling q up fights the A2 pair)'),
 ('n','Mkd','nk enb vss vss','w=0.5u l=0.13u ng=1 m=1','en=0 holds the pump sinks off'),
 R('rp','Rx','x vss',23.6e3,'the pump reference: rppd like Rp, so I_p R_p is corner-free'),
 ('p','Mq2','nk q vqs vdd','w=4u l=2u ng=1 m=1','copy of Mq into the NMOS diode'),
 ('n','Mk','nk nk vss vss','w=4u l=2u ng=1 m=1','NMOS diode 15 uA; L=2u so the x5 copies match at 0.5..0.7 V'),
 ('n','Mip','ip nk vss vss','w=4u l=2u ng=1 m=5','x5 = 75 uA sunk from cp_p.ip'),
 ('n','Mii','ii nk vss vss','w=4u l=2u ng=1 m=5','x5 = 75 uA sunk from cp_i.ii'),
]
write('bias_cgm', ports, devs, ROOT + '/xschem', 'bias_cgm: constant-gm 10 uA core with start-up, PMOS outputs, pump currents vref/(3 Rx)')

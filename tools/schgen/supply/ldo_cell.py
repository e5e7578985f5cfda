import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
import sys; sys.path.insert(0, HERE); from gen import write
W = dict(npass=200, cout='100e-6', ta=2, ad=1, cg='', cff='')
ports = [('vin','inout'),('vref','in'),('vout','inout'),('ib','in'),('en','in'),('pgood','out'),('vss','inout')]
devs = [
 ('n','Mb','ib ib vss vss','w=4u l=1u ng=1 m=1','ib diode: 10 uA in moderate inversion, L=1u so the tail copies match'),
 ('n','Mt','tl ib ts vss','w=4u l=1u ng=1 m=%d' % W['ta'],'fixed EA tail x%d = %d uA: keeps the amplifier alive at no load' % (W['ta'], 10*W['ta'])),
 *([('p','Ms','sn g vin vin','w=10u l=0.13u ng=2 m=1','load sense, 1/%d of the pass: 60 uA at 12 mA' % W['npass']),
    ('n','Msd','sn sn vss vss','w=4u l=1u ng=1 m=%d' % W['ad'],'sense diode, matched to Mta'),
    ('n','Mta','tl sn ts vss','w=4u l=1u ng=1 m=%d' % W['ad'],'adaptive EA tail (+60 uA at 12 mA): gm and speed follow the load, phase margin holds to ~1 mA')] if W['ad'] else []),
 ('n','Mct','ct ib ts vss','w=4u l=1u ng=1 m=1','pgood comparator tail x1 = 10 uA'),
 ('n','Men','ts en vss vss','w=10u l=0.13u ng=2 m=1','enable switch of the tails: ~10 mV drop at 90 uA'),
 ('n','M1','d1 vref tl vss','w=20u l=0.3u ng=4 m=1','EA input on vref: wide, weak inversion, so tl sits high at 1.0 V in'),
 ('n','M2','d2 vout tl vss','w=20u l=0.3u ng=4 m=1','EA input on vout (feedback), matched to M1'),
 ('p','M3','d1 d1 vin vin','w=20u l=0.3u ng=4 m=1','diode load: pair drains at vin-Vsg keep the pair saturated at 1.14 V'),
 ('p','M4','d2 d2 vin vin','w=20u l=0.3u ng=4 m=1','diode load, matched to M3'),
 ('p','M5','n7 d1 vin vin','w=20u l=0.3u ng=4 m=2','x2 copy of the vref side into the NMOS mirror: x2 drive of the pass gate'),
 ('p','M6','g d2 vin vin','w=20u l=0.3u ng=4 m=2','x2 copy of M2 side: pulls the pass gate up, from vin'),
 ('n','M7','n7 n7 vss vss','w=8u l=1u ng=2 m=2','NMOS mirror diode'),
 ('n','M8','g n7 vss vss','w=8u l=1u ng=2 m=2','pulls the pass gate down; L=1u (3x M6): the gate follows vin more than vss, and n7 stays fast'),
 ('p','Mp','vout g vin vin','w=10u l=0.13u ng=2 m=%d' % W['npass'],'pass 2000u/0.13u: 12 mA at 0.19 V drop (slow) with Vsg ~0.55 V; least L for the gate cap'),
 ('p','Mpu','g en vin vin','w=2u l=0.13u ng=1 m=1','en=0 pulls the pass gate to vin: pass off'),
 *([('cm','Ccg','vin g','w=%s l=%s m=1' % (W['cg'], W['cg']),'gate cap to vin: the gate pole dominant, and the gate rides vin')] if W['cg'] else []),
 *([('cm','Cff','vout d1','w=%s l=%s m=1' % (W['cff'], W['cff']),'feed-forward of vout into the mirror diode: phase lead at light load')] if W['cff'] else []),
 ('cm','Cout','vout vss','w=%s l=%s m=1' % (W['cout'], W['cout']),'output decap 15 pF MIM (100x100 um): carries the 50 MHz rejection where the loop has no gain'),
 ('n','Mc1','c1 vout ct vss','w=3u l=0.5u ng=1 m=1','pgood input on vout, 1.5x Mc2: the offset trips pgood ~5 percent below vref'),
 ('n','Mc2','c vref ct vss','w=2u l=0.5u ng=1 m=1','pgood input on vref'),
 ('p','Mc3','c1 c1 vin vin','w=2u l=0.5u ng=1 m=1','comparator mirror diode'),
 ('p','Mc4','c c1 vin vin','w=2u l=0.5u ng=1 m=1','comparator mirror output'),
 ('n','Mcd','c enb vss vss','w=1u l=0.13u ng=1 m=1','en=0 forces pgood low'),
 ('n','Mi1n','enb en vss vss','w=0.5u l=0.13u ng=1 m=1','en inverter, minimum'),
 ('p','Mi1p','enb en vin vin','w=1u l=0.13u ng=1 m=1','en inverter, minimum'),
 ('n','Mi2n','cb c vss vss','w=0.5u l=0.13u ng=1 m=1','comparator output inverter, minimum'),
 ('p','Mi2p','cb c vin vin','w=1u l=0.13u ng=1 m=1','comparator output inverter, minimum'),
 ('n','Mi3n','pgood cb vss vss','w=0.5u l=0.13u ng=1 m=1','pgood driver, minimum'),
 ('p','Mi3p','pgood cb vin vin','w=1u l=0.13u ng=1 m=1','pgood driver, minimum'),
]
write('ldo', ports, devs, ROOT + '/xschem', 'ldo: PMOS-pass regulator, vout = vref, error amp biased from ib (10 uA)')

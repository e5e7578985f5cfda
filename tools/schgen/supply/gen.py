import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
#!/usr/bin/env python3
"""Write an xschem .sch and .sym from a compact device list (helper, not committed)."""
import sys

KIND = {
 'n':  ('sg13g2_pr/sg13_lv_nmos.sym', dict(G=(-20,0),B=(20,0),D=(20,-30),S=(20,30)), 'model=sg13_lv_nmos spiceprefix=X'),
 'p':  ('sg13g2_pr/sg13_lv_pmos.sym', dict(G=(-20,0),B=(20,0),S=(20,-30),D=(20,30)), 'model=sg13_lv_pmos spiceprefix=X'),
 'nrf':('sg13g2_pr/sg13_lv_rf_nmos.sym', dict(G=(-20,0),B=(20,0),D=(20,-30),S=(20,30)), 'model=sg13_lv_nmos rfmode=1 lvs_model=rfnmos spiceprefix=X'),
 'cm': ('sg13g2_pr/cap_cmim.sym', dict(P=(0,-30),M=(0,30)), 'model=cap_cmim spiceprefix=X'),
 'rp': ('sg13g2_pr/rppd.sym', dict(P=(0,-30),M=(0,30)), 'model=rppd spiceprefix=X b=0 m=1'),
 'rh': ('sg13g2_pr/rhigh.sym', dict(P=(0,-30),M=(0,30)), 'model=rhigh spiceprefix=X b=0 m=1'),
 'cp': ('sg13g2_pr/cap_cpara.sym', dict(P=(0,-30),M=(0,30)), 'model=cparasitic spiceprefix=X'),
}
ORDER = {'n':'DGSB','p':'DGSB','nrf':'DGSB','cm':'PM','rp':'PM','rh':'PM','cp':'PM'}

def write(cell, ports, devs, path='.', title=''):
    """ports: [(name, dir)], devs: [(kind, name, 'net net ..', 'params', 'comment')]"""
    L = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    if title:
        L.append('T {%s} -400 -200 0 0 0.3 0.3 {}' % title)
    pin = {'in':'ipin.sym','out':'opin.sym','inout':'iopin.sym'}
    for i,(p,d) in enumerate(ports):
        L.append('C {%s} -400 %d 0 0 {name=p%d lab=%s}' % (pin[d], i*40, i+1, p))
    k = 0
    for i,(kind,name,nets,par,com) in enumerate(devs):
        sym, pins, base = KIND[kind]
        x = 200 + (i % 4) * 700
        y = (i // 4) * 200
        nets = nets.split()
        order = ORDER[kind]
        assert len(nets) == len(order), (name, nets)
        L.append('C {%s} %d %d 0 0 {name=%s %s %s}' % (sym, x, y, name, par, base))
        for pn, net in zip(order, nets):
            dx, dy = pins[pn]
            k += 1
            L.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x+dx, y+dy, k, net))
        L.append('T {%s: %s} %d %d 0 0 0.2 0.2 {}' % (name, com, x+40, y+40))
    L.append("T {written by tools/schgen/" + _os.path.basename(HERE) + "/" + _os.path.basename(__import__("sys").argv[0]) + " (python3 tools/schgen/run.py); edit the script, not this file} -600 -900 0 0 0.25 0.25 {}")
    open(f'{path}/{cell}.sch','w').write('\n'.join(L)+'\n')
    # symbol
    n = len(ports)
    h = 20*n + 20
    S = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}',
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}',
         'L 4 -60 -20 60 -20 {}', 'L 4 -60 %d 60 %d {}' % (h, h), 'L 4 -60 -20 -60 %d {}' % h, 'L 4 60 -20 60 %d {}' % h]
    for i,(p,d) in enumerate(ports):
        y = 20*i
        if d == 'in':
            S.append('B 5 -102.5 %g -97.5 %g {name=%s dir=in}' % (y-2.5, y+2.5, p))
            S.append('L 7 -100 %d -60 %d {}' % (y, y))
            S.append('T {%s} -55 %d 0 0 0.15 0.15 {}' % (p, y-6))
        else:
            S.append('B 5 97.5 %g 102.5 %g {name=%s dir=%s}' % (y-2.5, y+2.5, p, d))
            S.append('L 7 60 %d 100 %d {}' % (y, y))
            S.append('T {%s} 55 %d 0 1 0.15 0.15 {}' % (p, y-6))
    S.append('T {@symname} -30 %d 0 0 0.2 0.2 {}' % (h+5))
    open(f'{path}/{cell}.sym','w').write('\n'.join(S)+'\n')

import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
import sys; sys.path.insert(0, HERE)
from sch import Sch
S = Sch("lockwin: phase_ok = 1 when both UP and DN pulses are narrower than about 400 ps, sampled on ref edges")
for d, nm in [("in","up"),("in","dn"),("in","ref"),("out","phase_ok"),("inout","vddd"),("inout","vss")]:
    S.port(d, nm)
V, G = "vddd", "vss"
# pulse-width detectors: a pulse is wide when it outlasts its own copy delayed by ~400 ps
for h in ("u", "d"):
    src = "up" if h == "u" else "dn"
    # delay: inverter, rppd-MIM RC, inverter; the RC (not gate delays) sets most of ~400 ps, so the
    # 400-500 ps at tt (500-600 slow, 300-400 fast)
    S.inv(f"{h}L0", src, f"{h}d0", V, G, "0.5u", "1u", "drives the RC: its own delay ~30 ps")
    S.rppd(f"R{h}", f"{h}d0", f"{h}d1", G, "0.5u", "3.6u", "2 kOhm: with 23 fF ~50 ps and a slow edge into L1; the gates and latch add the rest of ~400 ps")
    S.cmim(f"C{h}", f"{h}d1", G, "3.9u", "3.9u", "23 fF MIM: the RC's capacitor")
    S.inv(f"{h}L1", f"{h}d1", f"{h}d2", V, G, "0.3u", "0.6u", "squares the RC edge and restores the polarity: d2 is the pulse delayed ~400 ps")
    prev = f"{h}d2"
    # wide_b = NAND(pulse, delayed pulse)
    S.p(f"M{h}n1", f"{h}w", src, V, V, "0.5u", "0.13u", "NAND pull-up")
    S.p(f"M{h}n2", f"{h}w", prev, V, V, "0.5u", "0.13u", "NAND pull-up")
    S.n(f"M{h}n3", f"{h}w", src, f"{h}s", G, "0.5u", "0.13u", "NAND series pull-down")
    S.n(f"M{h}n4", f"{h}s", prev, G, G, "0.5u", "0.13u", "NAND series pull-down")
# set = NAND(uw, dw): high while either pulse is wide
S.p("Ms1", "set", "uw", V, V, "0.5u", "0.13u", "NAND pull-up: set is high while a wide pulse lasts")
S.p("Ms2", "set", "dw", V, V, "0.5u", "0.13u", "NAND pull-up")
S.n("Ms3", "set", "uw", "ss", G, "0.5u", "0.13u", "NAND series pull-down")
S.n("Ms4", "ss", "dw", G, G, "0.5u", "0.13u", "NAND series pull-down")
# clear pulse: from 1 to 6 stages after the falling edge of ref, after the sample; the UP and DN pulses
# sit about the rising edge, so the window from one falling edge to the next holds a whole pulse
S.inv("R0", "ref", "rb", V, G, "0.5u", "1u", "ref inverted: the flag is sampled and cleared at the falling edge, mid-way between the pulses")
S.inv("R1", "rb", "r1", V, G, "0.3u", "0.6u", "clear-pulse start")
for k in range(2, 7):
    S.inv(f"R{k}", f"r{k-1}", f"r{k}", V, G, "0.3u", "0.6u", "clear-pulse delay: five stages, a clear of ~250 ps that ends before a 400 ps UP turns wide", l="0.2u")
S.p("Mc1", "cx", "r1", V, V, "1u", "0.13u", "clear NOR, series pull-up")
S.p("Mc2", "clr", "r6", "cx", V, "1u", "0.13u", "clear NOR, series pull-up")
S.n("Mc3", "clr", "r1", G, G, "0.5u", "0.13u", "clear NOR pull-down")
S.n("Mc4", "clr", "r6", G, G, "0.5u", "0.13u", "clear NOR pull-down")
# flag: NOR set-reset latch, f = 1 once a wide pulse has been seen since the last clear
S.p("Mf1", "fx", "clr", V, V, "3u", "0.13u", "latch NOR f = NOR(clr, fb), series pull-up; 3 um so that a 100 ps set flips the latch at the slow corner")
S.p("Mf2", "f", "fb", "fx", V, "3u", "0.13u", "latch NOR, series pull-up")
S.n("Mf3", "f", "clr", G, G, "0.5u", "0.13u", "latch NOR pull-down: clear wins")
S.n("Mf4", "f", "fb", G, G, "0.5u", "0.13u", "latch NOR pull-down")
S.p("Mg1", "gx", "set", V, V, "1u", "0.13u", "latch NOR fb = NOR(set, f), series pull-up")
S.p("Mg2", "fb", "f", "gx", V, "1u", "0.13u", "latch NOR, series pull-up")
S.n("Mg3", "fb", "set", G, G, "1.5u", "0.13u", "latch NOR pull-down: set pulls fb down fast")
S.n("Mg4", "fb", "f", G, G, "0.5u", "0.13u", "latch NOR pull-down")
# TSPC flip-flop on the falling edge of ref (rb rising): samples f; its inverting output is phase_ok
S.p("Mt1", "t1", "f", V, V, "0.5u", "0.13u", "TSPC stage 1: ta = not f while rb is low")
S.p("Mt2", "ta", "rb", "t1", V, "0.5u", "0.13u", "TSPC stage 1")
S.n("Mt3", "ta", "f", G, G, "0.5u", "0.13u", "TSPC stage 1")
S.p("Mt4", "tb", "rb", V, V, "0.5u", "0.13u", "TSPC stage 2: precharge while rb is low")
S.n("Mt5", "tb", "ta", "t2", G, "0.5u", "0.13u", "TSPC stage 2")
S.n("Mt6", "t2", "rb", G, G, "0.5u", "0.13u", "TSPC stage 2")
S.p("Mt7", "tq", "tb", V, V, "0.5u", "0.13u", "TSPC stage 3: tq = not f, held while rb is low")
S.n("Mt8", "tq", "rb", "t3", G, "0.5u", "0.13u", "TSPC stage 3")
S.n("Mt9", "t3", "tb", G, G, "0.5u", "0.13u", "TSPC stage 3")
S.inv("O1", "tq", "tqb", V, G, "0.3u", "0.6u", "buffer: the dynamic node sees one small gate")
S.inv("O2", "tqb", "phase_ok", V, G, "0.5u", "1u", "output to the logic's synchroniser")
S.cpara("CWO", "phase_ok", G, "10f", "phase_ok wire to the logic: ~100 um at 0.1 fF/um")
S.write(ROOT + "/xschem/lockwin.sch")

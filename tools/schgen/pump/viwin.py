import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
import sys; sys.path.insert(0, HERE)
from sch import Sch
S = Sch("viwin: lo when vi < 0.5 V, hi when vi > 0.7 V; thresholds from a divider of vddd")
for d, nm in [("in","vi"),("inout","vddd"),("inout","vss"),("out","lo"),("out","hi")]:
    S.port(d, nm)
V, G = "vddd", "vss"
# divider: ten equal 10 kOhm rppd units, so the ratios 0.5 and 0.7 hold at every corner (10 uA)
nodes = ["vss", "d1", "d2", "d3", "d4", "t5", "d6", "t7", "d8", "d9", "vddd"]
for k in range(10):
    S.rppd(f"RD{k}", nodes[k+1], nodes[k], G, "0.5u", "19.2u", f"divider unit {k}: 10 kOhm (19.2 um of 0.5 um rppd); equal units set 0.5 and 0.7 of vddd by ratio")
S.cmim("CT5", "t5", G, "8u", "8u", "100 fF: keeps the comparator's kick off the 0.5 V tap")
S.cmim("CT7", "t7", G, "8u", "8u", "100 fF: keeps the comparator's kick off the 0.7 V tap")
# bias: a long PMOS with its gate at vss feeds an NMOS diode: ~2 uA
S.p("MB", "nb", G, V, V, "0.3u", "20u", "long PMOS as a ~2 uA current source from vddd: no bias port on this cell")
S.n("MBD", "nb", "nb", G, G, "2u", "1u", "NMOS diode: tail reference")
for c, inp_diode, inp_out in (("l", "vi", "t5"), ("h", "t7", "vi")):
    # the diode side takes inp_diode; the output side inp_out: the output falls when inp_out > inp_diode
    S.n(f"MT{c}", f"s{c}", "nb", G, G, "4u", "1u", "tail: 4 uA, V_dsat ~60 mV so the pair works at 0.5 V common mode")
    S.n(f"MA{c}", f"k{c}", inp_diode, f"s{c}", G, "4u", "0.5u", "input pair: weak inversion at 0.5-0.7 V common mode")
    S.n(f"MB{c}", f"o{c}", inp_out, f"s{c}", G, "4u", "0.5u", "input pair, output side")
    S.p(f"ML{c}", f"k{c}", f"k{c}", V, V, "2u", "0.5u", "PMOS diode load")
    S.p(f"MM{c}", f"o{c}", f"k{c}", V, V, "2u", "0.5u", "PMOS mirror load: gain ~30 before the inverters")
    # second stage: PMOS common source with an NMOS current-source load, so the output swings to the
    # rails whatever the common mode (the pair's output cannot fall below its tail node)
    S.p(f"MS{c}", f"p{c}", f"o{c}", V, V, "4u", "0.5u", "common source, twice the load diode: balances the 4 uA sink at the trip point")
    S.n(f"MN{c}", f"p{c}", "nb", G, G, "4u", "1u", "current-source load: 4 uA, as the tail")
    S.inv(f"I{c}2", f"p{c}", f"q{c}", V, G, "0.5u", "1u", "restores the edge")
    S.inv(f"I{c}3", f"q{c}", "lo" if c == "l" else "hi", V, G, "0.5u", "1u", "output: drives a level shifter or a synchroniser")
S.cpara("CWL", "lo", G, "10f", "lo wire to the logic: ~100 um at 0.1 fF/um")
S.cpara("CWH", "hi", G, "10f", "hi wire to the logic: ~100 um at 0.1 fF/um")
S.write(ROOT + "/xschem/viwin.sch")

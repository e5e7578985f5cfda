import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
import sys; sys.path.insert(0, HERE)
from sch import Sch
S = Sch("pfd: tri-state TSPC phase-frequency detector on vddd; reset pulse ~250 ps at tt, long enough for a full-swing later output (no dead zone)")
for d, nm in [("in","ref"),("in","fb"),("out","up"),("out","upb"),("out","dn"),("out","dnb"),("inout","vddd"),("inout","vss")]:
    S.port(d, nm)
V, G = "vddd", "vss"
for h, clk in (("u", "ref"), ("d", "fb")):
    # first TSPC stage: n1 precharged high while clk is low, pulled low by reset
    S.p(f"M{h}1", f"{h}x", "rst", V, V, "0.5u", "0.13u", "series pair with M2: charges n1 within 50 ps while clk is low")
    S.p(f"M{h}2", f"{h}n1", clk, f"{h}x", V, "1u", "0.13u", "as M1; least width that keeps n1 up dynamically for 4 ns")
    S.n(f"M{h}3", f"{h}n1", "rst", G, G, "1.5u", "0.13u", "1.5 um: discharges n1 within ~40 ps of the reset")
    # second stage: the clock edge pulls the output node low (output rises)
    S.p(f"M{h}4", f"{h}b", f"{h}n1", V, V, "4u", "0.13u", "restores the output node high on reset: sets the reset half of the pulse")
    S.n(f"M{h}5", f"{h}b", clk, f"{h}y", G, "3u", "0.13u", "series pair with M6: the edge pulls the node down in about 15 ps")
    S.n(f"M{h}6", f"{h}y", f"{h}n1", G, G, "3u", "0.13u", "as M5")
    S.inv(f"{h}i", f"{h}b", f"{h}a", V, G, "1.2u", "2.4u", "internal true output: drives the reset gate and the two output paths")
    # outputs: two inverters to the true output, a transmission gate and one inverter to the complement
    S.inv(f"{h}o1", f"{h}a", f"{h}c", V, G, "1u", "2u", "first of two inverters of the true output")
    o, ob = ("up", "upb") if h == "u" else ("dn", "dnb")
    S.inv(f"{h}o2", f"{h}c", o, V, G, "2u", "4u", "drives a pump's gated switch gates (about 20 fF with wire) in 15 ps")
    S.tg(f"{h}t", f"{h}a", f"{h}t", V, G, V, G, "1u", "2u", "always-on gate: the delay of one inverter, so the complement crosses the true output")
    S.inv(f"{h}o3", f"{h}t", ob, V, G, "2u", "4u", "complement output driver, sized as the true one")
    S.cpara(f"C{h}w", o, G, "5f", "50 um of wire to the pumps at 0.1 fF/um")
    S.cpara(f"C{h}wb", ob, G, "5f", "50 um of wire to the pumps at 0.1 fF/um")
# reset: NOR of the two internal (active-low) output nodes: high when both UP and DN are on
S.p("Mr1p", "rs", "ub", V, V, "4u", "0.13u", "reset NOR, series pull-up: wide, it sets the rising edge of the reset")
S.p("Mr2p", "rn", "db", "rs", V, "4u", "0.13u", "reset NOR, series pull-up")
S.n("Mr1n", "rn", "ub", G, G, "1u", "0.13u", "reset NOR, pull-down: ends the reset once either output node is restored")
S.n("Mr2n", "rn", "db", G, G, "1u", "0.13u", "reset NOR, pull-down")
# the reset delay: two inverters after the NOR, so that the later output completes a full swing
# before the reset arrives (no dead zone, UP - DN equal to the phase error)
S.inv("ri1", "rn", "r1", V, G, "1u", "2u", "reset delay stage: the later output reaches full swing before reset")
S.inv("ri2", "r1", "rst", V, G, "2u", "4u", "reset driver: four gates (M1, M3 of both halves)")
S.write(ROOT + "/xschem/pfd.sch")

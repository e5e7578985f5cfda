import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
import sys; sys.path.insert(0, HERE)
from sch import Sch
S = Sch("cp_i: current-steering integral pump on vdda, I_i = ii = 75 uA onto Cint 20 pF, UP matched to DN at the present vi (DR-9)")
for d, nm in [("in","up"),("in","upb"),("in","dn"),("in","dnb"),("in","en"),("in","hold"),("inout","vi"),("in","vmid"),("inout","ii"),("inout","vdda"),("inout","vss")]:
    S.port(d, nm)
A, G = "vdda", "vss"
# --- bias: the 75 uA sunk from ii; long-L sources with low V_dsat (DR-9), referred to vdda (DR-6)
S.p("MP0", "a0", "ii", A, A, "80u", "1u", "unit PMOS source: L = 1 um for output resistance and match, W for V_dsat ~0.1 V at 75 uA", ng=8)
S.p("MPC0", "ii", "vcp", "a0", A, "20u", "0.13u", "cascode of the diode branch: a0 sits where the output source sits", ng=2)
S.p("MP1", "a1", "ii", A, A, "80u", "1u", "unit copy: 75 uA into the NMOS diode", ng=8)
S.p("MPC1", "nd", "vcp", "a1", A, "20u", "0.13u", "its cascode", ng=2)
S.n("MN0", "b0", "nd", G, G, "20u", "1u", "unit NMOS sink: L = 1 um, V_dsat ~0.1 V at 75 uA", ng=4)
S.n("MNC0", "nd", "vcn", "b0", G, "10u", "0.13u", "cascode of the diode branch", ng=2)
S.p("MP2", "vcn", "ii", A, A, "10u", "1u", "1/8 unit: 9 uA into the vcn diode")
S.n("MNB", "vcn", "vcn", G, G, "0.4u", "2u", "narrow long diode: vcn = V_GS(sink) + ~0.2 V")
S.n("MN2", "vcp", "nd", G, G, "2.5u", "1u", "1/8 unit: 9 uA out of the vcp diode")
S.p("MPB", "vcp", "vcp", A, A, "1u", "1u", "narrow long diode: vcp = vdda - V_SG(source) - ~0.15 V, the source stays saturated at vi = 0.9 V")
# --- output: one unit each side, cascoded; the sink is split in a fixed part and a trimmed part
S.p("MPS", "a2", "ii", A, A, "80u", "1u", "I_i = 75 uA, the same unit as the diode", ng=8)
S.p("MPCS", "cu", "vcp", "a2", A, "20u", "0.13u", "cascode: vi moves the source's V_DS by ro/(gm*ro) only (DR-6)", ng=2)
S.n("MNS", "b2", "nd", G, G, "14u", "1u", "fixed 0.7 of the sink: DN can be trimmed down to 0.7 at least", ng=2)
S.n("MNT", "b2", "vn", G, G, "2u", "2u", "trimmed part, 0.3 unit at vn ~0.6 V: the middle of the OTA output range at every vi")
S.n("MNCS", "cd", "vcn", "b2", G, "10u", "0.13u", "cascode of the sink", ng=2)
# --- steering switches: the current flows to vi or to the dump node r
S.p("MSUo", "vi", "gup", "cu", A, "16u", "0.13u", "UP switch: wide, so it drops < 20 mV at vi = 0.9 V with the gate at 0; off at 1.0 V", ng=4)
S.p("MSUd", "r", "gud", "cu", A, "16u", "0.13u", "UP dump switch, as MSUo", ng=4)
S.n("MSDo", "vi", "gdn", "cd", G, "4u", "0.13u", "DN switch: 75 uA at V_GS ~0.45 V with a 1.0 V gate")
S.n("MSDd", "r", "gdd", "cd", G, "4u", "0.13u", "DN dump switch, as MSDo")
# --- matching loop: the dump node r is held at vi by trimming DN, so UP = DN at the present vi
S.cmim("CDR", "r", G, "36.5u", "36.5u", "2 pF on the dump node r: the loop's second integrator; one switching kick moves it < 3 mV")
# complementary-input OTA (vi from 0.3 to 0.9 V), each pair folded by mirrors so that the output vn
# touches only mirror outputs and swings 0.15..1.0 V at any vi: r > vi raises vn
S.n("MOT", "tn", "nd", G, G, "0.5u", "2u", "NMOS pair tail: about 1 uA")
S.n("MOA", "xa", "r", "tn", G, "4u", "2u", "NMOS pair, weak inversion, L = 2 um: gm ~15 uS; works for vi above ~0.45 V")
S.n("MOB", "xb", "vi", "tn", G, "4u", "2u", "NMOS pair, other side")
S.p("MLA", "xa", "xa", A, A, "1u", "2u", "PMOS diode load of the NMOS pair")
S.p("MLB", "xb", "xb", A, A, "1u", "2u", "PMOS diode load, other side")
S.p("MXA", "vn", "xa", A, A, "1u", "2u", "sources I(r side) into vn; L = 2 um for output resistance")
S.p("MXB", "m", "xb", A, A, "1u", "2u", "copies I(vi side) into the NMOS diode MDM")
S.n("MDM", "m", "m", G, G, "0.5u", "2u", "NMOS diode for the vi-side current")
S.n("MXM", "vn", "m", G, G, "0.5u", "2u", "sinks I(vi side) from vn")
S.p("MOT2", "tp", "ii", A, A, "1u", "1u", "PMOS pair tail: about 1 uA")
S.p("MOC", "ya", "r", "tp", A, "8u", "2u", "PMOS pair, weak inversion, L = 2 um: works for vi below ~0.6 V")
S.p("MOD", "yb", "vi", "tp", A, "8u", "2u", "PMOS pair, other side")
S.n("MLC", "ya", "ya", G, G, "0.5u", "2u", "NMOS diode load of the PMOS pair")
S.n("MLD", "yb", "yb", G, G, "0.5u", "2u", "NMOS diode load, other side")
S.n("MYC", "vn", "ya", G, G, "0.5u", "2u", "sinks I(r side) from vn")
S.n("MYD", "q", "yb", G, G, "0.5u", "2u", "copies I(vi side) into the PMOS diode MQ")
S.p("MQ", "q", "q", A, A, "1u", "2u", "PMOS diode for the vi-side current")
S.p("MYQ", "vn", "q", A, A, "1u", "2u", "sources I(vi side) into vn")
S.rppd("RZ", "vn", "vz", G, "0.5u", "194u", "Rz 100 kOhm: the zero (0.8 MHz) below the loop's ~3 MHz crossing")
S.cmim("CC", "vz", G, "36.5u", "36.5u", "Cc 2 pF: the loop's first integrator")
# --- enable: en = 0 parks both currents in the dump, whatever UP and DN do; the loop keeps running
S.inv("EN", "en", "enb", A, G, "0.5u", "1u", "enb for the gates below; en is a vdda-level static control")
for nm, src, dst, park, kind in (("U1", "upb", "gup", A, "p"), ("U2", "up", "gud", G, "n"),
                                  ("D1", "dn", "gdn", G, "n"), ("D2", "dnb", "gdd", A, "p")):
    S.tg(f"T{nm}", src, dst, "en", "enb", A, G, "1u", "2u", "passes the 0/1.0 V detector level while en = 1; 1 kOhm on 10 fF: 10 ps")
    if kind == "p":
        S.p(f"MK{nm}", dst, "en", A, A, "1u", "0.13u", "en = 0: parks this gate at vdda")
    else:
        S.n(f"MK{nm}", dst, "enb", G, G, "0.5u", "0.13u", "en = 0: parks this gate at vss")
# --- hold: ties vi to vmid
S.inv("HO", "hold", "holdb", A, G, "0.5u", "1u", "holdb for the tie gate")
S.tg("TH", "vi", "vmid", "hold", "holdb", A, G, "4u", "8u", "ties vi to vmid: ~300 Ohm, Cint settles in 30 ns")
# --- the integrating capacitor
S.cmim("CINT", "vi", G, "57.7u", "57.7u", "Cint 20 pF: 4 MIM plates of 5 pF (57.7 um square)", m=4)
S.cmim("CCU", "vcp", A, "8u", "8u", "100 fF: holds the cascode gate against the switching kick")
S.cmim("CCD", "vcn", G, "8u", "8u", "100 fF: holds the cascode gate against the switching kick")
S.cpara("CWI", "vi", G, "20f", "vi wire to the integral varactors and viwin: ~200 um at 0.1 fF/um")
S.write(ROOT + "/xschem/cp_i.sch")

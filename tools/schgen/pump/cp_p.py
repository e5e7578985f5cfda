import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
import sys; sys.path.insert(0, HERE)
from sch import Sch
S = Sch("cp_p: current-steering proportional pump on vdda, I_p = 10 x ip = 0.75 mA into Rp 2.5 kOhm (rppd) to vmid and Cr 2 pF")
for d, nm in [("in","up"),("in","upb"),("in","dn"),("in","dnb"),("in","en"),("inout","vp"),("in","vmid"),("inout","ip"),("inout","vdda"),("inout","vss")]:
    S.port(d, nm)
A, G = "vdda", "vss"
# --- bias: the 75 uA sunk from ip sets every current; PMOS referred to vdda (DR-6)
S.p("MP0", "a0", "ip", A, A, "40u", "0.5u", "unit PMOS source, 75 uA at V_SG ~0.55 V, V_dsat ~0.1 V; the output is 10 of it", ng=4)
S.p("MPC0", "ip", "vcp", "a0", A, "20u", "0.13u", "cascode of the diode branch: a0 sits where the output sources sit", ng=2)
S.p("MP1", "a1", "ip", A, A, "40u", "0.5u", "unit copy: 75 uA into the NMOS diode", ng=4)
S.p("MPC1", "nd", "vcp", "a1", A, "20u", "0.13u", "its cascode", ng=2)
S.n("MN0", "b0", "nd", G, G, "10u", "0.5u", "unit NMOS sink, 75 uA at V_GS ~0.42 V; the output is 10 of it", ng=2)
S.n("MNC0", "nd", "vcn", "b0", G, "10u", "0.13u", "cascode of the diode branch", ng=2)
# cascode gate biases: narrow diodes at 1/8 of the unit current
S.p("MP2", "vcn", "ip", A, A, "5u", "0.5u", "1/8 unit: 9 uA into the vcn diode")
S.n("MNB", "vcn", "vcn", G, G, "0.4u", "2u", "narrow long diode: vcn = V_GS(sink) + ~0.2 V, keeps the sinks saturated")
S.n("MN2", "vcp", "nd", G, G, "1.25u", "0.5u", "1/8 unit: 9 uA out of the vcp diode")
S.p("MPB", "vcp", "vcp", A, A, "1u", "1u", "narrow long diode: vcp = vdda - V_SG(source) - ~0.2 V")
# --- output: 10 units each side, cascoded
S.p("MPS", "a2", "ip", A, A, "40u", "0.5u", "10 units: I_p = 0.75 mA", ng=4, m=10)
S.p("MPCS", "cu", "vcp", "a2", A, "20u", "0.13u", "10 cascode units: the source's output resistance x gm*ro (DR-6)", ng=2, m=10)
S.n("MNS", "b2", "nd", G, G, "10u", "0.5u", "10 units: 0.75 mA", ng=2, m=10)
S.n("MNCS", "cd", "vcn", "b2", G, "10u", "0.13u", "10 cascode units", ng=2, m=10)
# --- steering switches: the current always flows, to vp or to vmid
S.p("MSUo", "vp", "gup", "cu", A, "30u", "0.13u", "UP switch: 0.75 mA at V_SG ~0.5 V with the gate at 0; off with the gate at 1.0 V", ng=4)
S.p("MSUd", "vmid", "gud", "cu", A, "30u", "0.13u", "UP dump switch, as MSUo", ng=4)
S.n("MSDo", "vp", "gdn", "cd", G, "30u", "0.13u", "DN switch: 0.75 mA at V_GS ~0.55 V, so cd stays above the cascode's need with a 1.0 V gate", ng=4)
S.n("MSDd", "vmid", "gdd", "cd", G, "30u", "0.13u", "DN dump switch, as MSDo", ng=4)
# --- enable: en = 0 parks every current in the dump, whatever UP and DN do
S.inv("EN", "en", "enb", A, G, "0.5u", "1u", "enb for the gates below; en is a vdda-level static control")
for nm, src, dst, park, kind in (("U1", "upb", "gup", A, "p"), ("U2", "up", "gud", G, "n"),
                                  ("D1", "dn", "gdn", G, "n"), ("D2", "dnb", "gdd", A, "p")):
    S.tg(f"T{nm}", src, dst, "en", "enb", A, G, "2u", "4u", "passes the 0/1.0 V detector level while en = 1; 0.5 kOhm on 25 fF: 15 ps")
    if kind == "p":
        S.p(f"MK{nm}", dst, "en", A, A, "1u", "0.13u", "en = 0: parks this gate at vdda")
    else:
        S.n(f"MK{nm}", dst, "enb", G, G, "0.5u", "0.13u", "en = 0: parks this gate at vss")
# --- loop filter pieces inside the cell
S.rppd("RP", "vp", "vmid", G, "2u", "19u", "Rp 2.5 kOhm: 19 squares of 2 um rppd, the material of the bias's R, so I_p*R_p is corner-free")
S.cmim("CR", "vp", G, "36.5u", "36.5u", "Cr 2.0 pF: ripple pole 1/(2 pi Rp Cr) = 32 MHz")
S.cmim("CCU", "vcp", A, "8u", "8u", "100 fF: holds the cascode gate against the switching kick")
S.cmim("CCD", "vcn", G, "8u", "8u", "100 fF: holds the cascode gate against the switching kick")
S.cpara("CWP", "vp", G, "15f", "vp wire to the proportional varactors: ~150 um at 0.1 fF/um")
S.write(ROOT + "/xschem/cp_p.sch")

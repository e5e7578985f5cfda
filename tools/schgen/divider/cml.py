import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
import schgen, os
L = "0.13u"
def n(name, d, g, s, w, why, l=L): return ("nmos", name, {"D": d, "G": g, "S": s, "B": "vss"}, {"w": w, "l": l}, why)
def p(name, d, g, s, w, why, l=L): return ("pmos", name, {"D": d, "G": g, "S": s, "B": "vddd"}, {"w": w, "l": l}, why)
def r(name, a, b, w, l, why, kind="rppd"): return (kind, name, {"P": a, "M": b}, {"w": w, "l": l, "body": "vss"}, why)
def c(name, a, b, w, l, why): return ("cmim", name, {"c0": a, "c1": b}, {"w": w, "l": l}, why)
def cw(name, a, C, why): return ("cpara", name, {"c0": a, "c1": "vss"}, {"C": C}, why)

# cml_div2: two tail-less CML latches in a loop. The clock pair is AC-coupled (1.0 V common mode
# in, gates re-biased at the ib diode's V_GS), so each clock transistor is a mirror of the ib
# diode whose current the clock swing switches: only three devices are stacked on 1.0 V.
ports = [("ip", "in"), ("in", "in"), ("op", "out"), ("on", "out"), ("ib", "in"), ("vddd", "inout"), ("vss", "inout")]
WCK, WD, WL, RL = "{WCK}", "{WD}", "{WL}", "{RL}"
def build(WCK, WD, WLT, RLl, CCw, RBl, WB):
    return [
     n("MB", "ib", "ib", "vss", WB, f"bias diode for the 50 uA of ib: each clock transistor mirrors it ({WCK}/{WB} at the same V_GS; the clock swing raises the mean)"),
     r("RBP", "ib", "ckp", "0.5e-6", RBl, "~20 kOhm: re-biases ckp at the diode's V_GS; with ~250 fF the high-pass sits near 30 MHz", "rhigh"),
     r("RBN", "ib", "ckn", "0.5e-6", RBl, "same for ckn", "rhigh"),
     c("CB", "ib", "vss", "8e-6", "8e-6", "~100 fF: holds the bias node quiet against the clock's common-mode feedthrough"),
     c("CCP", "ip", "ckp", CCw, CCw, "12x12 um (~216 fF), ~6x the clock gates: ~85 % of the swing reaches them, needed by #2 at slow"),
     c("CCN", "in", "ckn", CCw, CCw, "same for in"),
     # latch 1 (master): tracks while ckp is high, holds while ckn is high
     n("MC1T", "s1t", "ckp", "vss", WCK, "master track clock switch/source (tail-less: it is the tail); 8u gives ~0.5-0.8 mA a latch with the clock swing"),
     n("MC1H", "s1h", "ckn", "vss", WCK, "master hold clock switch/source, as MC1T"),
     n("M1TA", "mn", "on", "s1t", WD, "master input pair, 10u: at V_GS ~0.6 V (1.0 V rail, 3 devices stacked) it carries the latch current"),
     n("M1TB", "mp", "op", "s1t", WD, "master input pair (divide-by-2 feedback: on -> mp)"),
     n("M1HA", "mn", "mp", "s1h", WLT, "master regeneration pair, 8u: holds against the track pair's overlap at slow (6u lost #2's state at 2 GHz)"),
     n("M1HB", "mp", "mn", "s1h", WLT, "master regeneration pair"),
     r("R1P", "vddd", "mp", "1e-6", RLl, "~1.2 kOhm load: swing ~0.3 V single-ended at slow so that #2 (AC-driven by #1) still toggles; sets fmax by R x C"),
     r("R1N", "vddd", "mn", "1e-6", RLl, "load, as R1P"),
     # latch 2 (slave): tracks while ckn is high, holds while ckp is high
     n("MC2T", "s2t", "ckn", "vss", WCK, "slave track clock switch/source, as MC1T"),
     n("MC2H", "s2h", "ckp", "vss", WCK, "slave hold clock switch/source, as MC1T"),
     n("M2TA", "on", "mp", "s2t", WD, "slave input pair, as M1TA"),
     n("M2TB", "op", "mn", "s2t", WD, "slave input pair"),
     n("M2HA", "on", "op", "s2h", WLT, "slave regeneration pair, as M1HA"),
     n("M2HB", "op", "on", "s2h", WLT, "slave regeneration pair"),
     r("R2P", "vddd", "op", "1e-6", RLl, "load, as R1P"),
     r("R2N", "vddd", "on", "1e-6", RLl, "load, as R1P"),
     cw("CW1", "op", "3f", "wire load: op runs ~30 um to the next stage"),
     cw("CW2", "on", "3f", "wire load: on runs ~30 um to the next stage"),
     cw("CW3", "ckp", "1f", "wire load: ~10 um from the coupling cap to both clock gates"),
     cw("CW4", "ckn", "1f", "wire load: ~10 um from the coupling cap to both clock gates"),
    ]
import sys
WCK = sys.argv[1] if len(sys.argv) > 1 else "8u"
schgen.write(ROOT + "/xschem", "cml_div2", ports,
             build(WCK=WCK, WD=sys.argv[4] if len(sys.argv) > 4 else "10u", WLT=sys.argv[5] if len(sys.argv) > 5 else "8u", RLl=sys.argv[3] if len(sys.argv) > 3 else "4.37e-6", CCw=os.environ.get("CC", "12e-6"), RBl="6.66e-6", WB=sys.argv[2] if len(sys.argv) > 2 else "2u"))

# cml2cmos: a resistor-loaded preamp, then a DC-coupled NMOS pair (CML common mode ~0.75 V) with a PMOS mirror load turns the
# differential 2 GHz CML into one single-ended near-rail swing; two inverters square it.
# No bias port: the pair's tail is a resistor, so its current follows the input common mode.
ports2 = [("ip", "in"), ("in", "in"), ("out", "out"), ("vddd", "inout"), ("vss", "inout")]
devs2 = [
 n("M3", "qn", "ip", "t", "4u", "preamp pair: gain ~3 lifts #2's ~0.23 V (slow) to ~0.6 V differential"),
 n("M4", "qp", "in", "t", "4u", "preamp pair, as M3"),
 r("RT2", "t", "vss", "1e-6", "2.32e-6", "670 Ohm preamp tail: ~0.3 mA with the sources at ~0.2 V (no bias port)"),
 r("RL3", "vddd", "qn", "1e-6", "5.53e-6", "1.5 kOhm preamp load: keeps the output common mode ~0.77 V, like its input"),
 r("RL4", "vddd", "qp", "1e-6", "5.53e-6", "preamp load, as RL3"),
 n("M1", "x", "qp", "s", "6u", "mirror-stage pair: the preamp's ~0.6 V differential steers its ~0.35 mA fully"),
 n("M2", "a", "qn", "s", "6u", "mirror-stage pair, as M1"),
 r("RT", "s", "vss", "1e-6", "0.89e-6", "300 Ohm tail: ~0.35 mA with the pair's sources at ~0.1 V (no bias port)"),
 p("MP1", "x", "x", "vddd", "8u", "mirror diode: wide, so x stays >= 0.35 V (pair saturated) with ss PMOS at 125 C"),
 p("MP2", "a", "x", "vddd", "8u", "mirror output: a swings near rail to rail with the pair's current"),
 n("MN3", "b", "a", "vss", "2u", "first inverter: squares a; NMOS-heavy so its trip (~0.42 V) sits at the middle of a's swing (~0.1-0.87 V at slow)"),
 p("MP3", "b", "a", "vddd", "1.5u", "first inverter PMOS, weaker than the NMOS to lower the trip point"),
 n("MNC", "out", "b", "vss", "2u", "output inverter: drives the first TSPC's clock (~8 fF with wire) in ~20 ps"),
 p("MPC", "out", "b", "vddd", "4u", "output inverter PMOS"),
 cw("CW1", "out", "2f", "wire load: out runs ~20 um to the first TSPC divider"),
]
schgen.write(ROOT + "/xschem", "cml2cmos", ports2, devs2)

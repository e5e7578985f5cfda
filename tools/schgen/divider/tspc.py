import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
import schgen
N, P = "nmos", "pmos"
L = "0.13u"
ports = [("clk", "in"), ("q", "out"), ("qb", "out"), ("vdd", "inout"), ("vss", "inout")]
def n(name, d, g, s, w, why): return (N, name, {"D": d, "G": g, "S": s, "B": "vss"}, {"w": w, "l": L}, why)
def p(name, d, g, s, w, why): return (P, name, {"D": d, "G": g, "S": s, "B": "vdd"}, {"w": w, "l": L}, why)
devs = [
 p("MP1", "a", "z", "vdd", "2u", "stage 1 input PMOS, stacked with MP2: 2u so x rises in the low clock half at 2.5 GHz, slow, 0.95 V"),
 p("MP2", "x", "clk", "a", "2u", "stage 1 clock PMOS, same width as MP1 (series pair)"),
 n("MN1", "x", "z", "vss", "0.5u", "stage 1 input NMOS: x only needs to fall while clk is low; small, it loads z"),
 p("MP3", "y", "clk", "vdd", "1.5u", "stage 2 precharge: y high within the low clock half"),
 n("MN2", "y", "x", "b", "1.5u", "stage 2 evaluate, stacked with MN3: y falls within the high half"),
 n("MN3", "b", "clk", "vss", "1.5u", "stage 2 clock foot, same as MN2"),
 p("MP4", "z", "y", "vdd", "1.5u", "stage 3 pull-up of the state node z"),
 n("MN4", "z", "clk", "c", "1.5u", "stage 3 clock NMOS, stacked with MN5: z falls within the high half"),
 n("MN5", "c", "y", "vss", "1.5u", "stage 3 NMOS, same as MN4"),
 n("MN6", "q", "z", "vss", "1u", "output inverter: buffers the dynamic z from the next stage's clock load (~8 fF)"),
 p("MP6", "q", "z", "vdd", "2u", "output inverter PMOS, 2x the NMOS for equal edges"),
 n("MN7", "qb", "q", "vss", "0.5u", "complement inverter: qb is a light load (lockwin, logic)"),
 p("MP7", "qb", "q", "vdd", "1u", "complement inverter PMOS"),
 ("cpara", "CW1", {"c0": "q", "c1": "vss"}, {"C": "2f"}, "wire load: q runs ~20 um to the next stage"),
 ("cpara", "CW2", {"c0": "qb", "c1": "vss"}, {"C": "2f"}, "wire load: qb runs ~20 um"),
]
schgen.write(ROOT + "/xschem", "tspc_div2", ports, devs)

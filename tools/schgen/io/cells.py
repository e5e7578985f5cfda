import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
from gen import sch, mos, cmim, rppd, cpara

for cell, rail in (("refbuf", "vddd (1.0 V), input from outside at 0/1.2 V: PMOS gate above its source by <= 0.26 V (off), no path from in to vdd"),
                   ("refbuf_a", "vdda (1.2 V), never gated: the logic clock's receiver (DR-1)")):
    sch(cell, [("in", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")], [
        mos("pmos", "M1", "4u", "0.13u", ["x", "in", "vdd", "vdd"], "4u/0.13u, twice M2 for a threshold near mid-rail; only 6 um of gate on the outside driver"),
        mos("nmos", "M2", "2u", "0.13u", ["x", "in", "vss", "vss"], "2u/0.13u, sharpens a slow outside edge into x (about 15 fF) in 20 ps"),
        mos("pmos", "M3", "8u", "0.13u", ["out", "x", "vdd", "vdd"], "8u/0.13u, fan-out 2 from stage 1: rises 20 fF (PFD input + wire) in about 20 ps"),
        mos("nmos", "M4", "4u", "0.13u", ["out", "x", "vss", "vss"], "4u/0.13u, half of M3 for equal rise and fall"),
        cpara("C1", "20f", "in", "vss", "wire from the reference pad, about 200 um"),
        cpara("C2", "5f", "out", "vss", "wire to the load, about 50 um"),
    ], notes=[f"{cell}: two-inverter receiver of the outside CMOS reference, on {rail}"])

sch("outbuf", [("ip", "in"), ("in", "in"), ("op", "out"), ("on", "out"), ("ib", "in"), ("vb", "in"), ("vddv", "inout"), ("vss", "inout")], [
    mos("nmos", "M1", "10u", "0.13u", ["dn", "ip", "tail", "vss"], "10u/0.13u (4 fingers): steers the tail fully at 0.45 V peak input; about 20 fF on the VCO per side (12u: 24 fF)", ng=4),
    mos("nmos", "M2", "10u", "0.13u", ["dp", "in", "tail", "vss"], "10u/0.13u, equal to M1", ng=4),
    mos("nmos", "M3", "4u", "0.5u", ["tail", "ib", "vss", "vss"], "4u/0.5u x50: 2.2 mA from 50 uA (x50 less its lower Vds); L=0.5u for output resistance; tail node 0.18-0.22 V at tt, 0.16-0.18 V at slow", m=50),
    mos("nmos", "M4", "4u", "0.5u", ["ib", "ib", "vss", "vss"], "4u/0.5u: the diode that takes ib (50 uA), unit of M3; wide for a low Vdsat under the pair"),
    rppd("R1", "2u", "1.8u", "vddv", "dn", "vss", "rppd 2u x 1.8u (about 265 ohm): I*R about 0.58 V, the most that keeps dn above the tail node; 2u wide for 2.2 mA"),
    rppd("R2", "2u", "1.8u", "vddv", "dp", "vss", "equal to R1"),
    cmim("C1", "11.55u", "11.55u", "op", "dp", "MIM 200 fF: 12x the switch gate (13 fF) and wire, passes 0.92 of the swing; bottom plate on the driven side"),
    cmim("C2", "11.55u", "11.55u", "on", "dn", "equal to C1"),
    rppd("R3", "0.5u", "2.6u", "op", "vb", "vss", "rppd 0.5u x 2.6u (about 1.5 kOhm): with C1 and the gate a 0.5 GHz high-pass; biases the gate at vb"),
    rppd("R4", "0.5u", "2.6u", "on", "vb", "vss", "equal to R3"),
    cmim("C8", "18.3u", "18.3u", "vb", "vss", "MIM 0.5 pF: returns the gates' 2f current here, not along vref (without it vb rides +-17 mV at 16 GHz from 10 kOhm)"),
    cpara("C3", "3f", "ip", "vss", "wire from the VCO, about 30 um"),
    cpara("C4", "3f", "in", "vss", "wire from the VCO, about 30 um"),
    cpara("C5", "4f", "op", "vss", "wire to the sampler, about 40 um"),
    cpara("C6", "4f", "on", "vss", "wire to the sampler, about 40 um"),
    cpara("C7", "20f", "ib", "vss", "wire from bias_cgm, about 200 um"),
], notes=["outbuf: CML buffer on vddv, resistor loads, AC-coupled outputs biased at vb (DR-7). ip high -> op high."])

sch("sampler", [("clk", "in"), ("vin", "in"), ("vhold", "out"), ("vss", "inout")], [
    mos("nmos", "M1", "10u", "0.13u", ["vin", "clk", "vhold", "vss"], "10u/0.13u (2 fingers): the kit switch of the data converter; 13 fF of gate at vb, 230 ohm on at 1.25 V (sampler deck)", ng=2),
    cmim("C1", "11.55u", "11.55u", "vhold", "vss", "MIM 11.55 um square, 200 fF: the hold capacitor"),
], notes=["sampler: the load of outbuf, a kit NMOS switch and its hold capacitor"])

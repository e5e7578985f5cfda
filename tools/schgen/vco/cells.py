import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
#!/usr/bin/env python3
import sys
sys.path.insert(0, HERE)
from gen import *

S = dict(
    pair_w="96u", pair_ng=48, pair_l="0.13u",
    wire_out="10f",
    ts_unit_w="4u", ts_unit_l="0.4u", ts_diode_m=2, ts_out_m=200, cx_w="36u",
    tb_c="2.3u", tb_sw_w="6u",
    bk_c="2.2u", bk_sw_w="4.6u", bk_cf="5.6u", bk_r_l="32u",
    vp_w="2u", vp_ng=1, vp_m=16, vp_cc="17u", vp_r_l="10u",
    vi_w="2u", vi_m=28, vi_cc="22u", vi_r_l="10u",
)


def inverters(k, inp, mid, out, vdd, vss, why1, why2):
    return [
        pmos(f"MP{k}a", mid, inp, vdd, vdd, "1u", "0.13u", why=why1),
        nmos(f"MN{k}a", mid, inp, vss, vss, "0.5u", "0.13u", why=why1),
        pmos(f"MP{k}b", out, mid, vdd, vdd, "1u", "0.13u", why=why2),
        nmos(f"MN{k}b", out, mid, vss, vss, "0.5u", "0.13u", why=why2),
    ]


def build(S):
    # ---- vco_pair
    d = [
        nmos("M1", "outp", "outn", "tail", "vss", S["pair_w"], S["pair_l"], ng=S["pair_ng"],
             why=f"{S['pair_w']}/{S['pair_l']} in {S['pair_ng']} fingers of 2 um: gm ~22 mS at 2.7 mA, the most gm/Id the tail node's capacitance allows"),
        nmos("M2", "outn", "outp", "tail", "vss", S["pair_w"], S["pair_l"], ng=S["pair_ng"],
             why="the same as M1 (matched pair)"),
        cpara("C1", "outp", "vss", S["wire_out"], why="wire load, ~100 um from the pair to the coil, divider and outbuf"),
        cpara("C2", "outn", "vss", S["wire_out"], why="wire load, ~100 um, as C1"),
    ]
    write_cell("vco_pair", [("outp", "inout"), ("outn", "inout"), ("tail", "inout"), ("vss", "inout")], d,
               "NMOS cross-coupled pair of the VCO (the area-efficient LC VCO paper, section II-C)")
    # ---- vco_tailsrc
    d = [
        nmos("M1", "ib", "ib", "vss", "vss", S["ts_unit_w"], S["ts_unit_l"], m=S["ts_diode_m"],
             why=f"diode of {S['ts_diode_m']} units {S['ts_unit_w']}/{S['ts_unit_l']}: takes ib = 50 uA, long L for matching and low flicker"),
        nmos("M2", "x", "ib", "vss", "vss", S["ts_unit_w"], S["ts_unit_l"], m=S["ts_out_m"],
             why=f"{S['ts_out_m']} units: x{S['ts_out_m'] // S['ts_diode_m']} mirror, 5 mA tail, wide so it stays saturated at the ~0.4 V at x"),
        cmim("C1", "x", "vss", S["cx_w"], S["cx_w"],
             why=f"{S['cx_w']} square MIM (~1.9 pF): shorts the source's noise at 2*f0 (|Z| ~ 5 ohm at 16 GHz)"),
        cpara("C2", "x", "vss", "3f", why="wire load, ~30 um from the source to the tail coil"),
    ]
    write_cell("vco_tailsrc", [("x", "inout"), ("ib", "in"), ("vss", "inout")], d,
               "VCO tail current source x100 of ib, with its 2*f0 noise-shorting capacitor (DR-3)")
    # ---- vco_tailbank
    d = []
    for k in range(5):
        m = 2 ** k
        d += inverters(k, f"t{k}", f"tb{k}", f"g{k}", "vddv", "vss",
                       "minimum inverter: re-buffers the vdda-level code on vddv (static)",
                       "minimum inverter: drives the switch gate to vddv (static)")
        d += [
            cmim(f"C{k}", "tail", f"n{k}", S["tb_c"], S["tb_c"], m=m,
                 why=f"{m} unit(s) {S['tb_c']} square MIM (~8 fF each): binary weight {m}; 31 units pull the tail from ~18 to ~14.7 GHz"),
            nmos(f"MS{k}", f"n{k}", f"g{k}", "vss", "vss", S["tb_sw_w"], "0.13u", m=m,
                 why=f"{m} x {S['tb_sw_w']}/0.13u: on-resistance well below the unit's 1.2 kOhm at 16 GHz"),
            res("rhigh", f"R{k}", f"n{k}", f"tb{k}", "0.5u", "5u", "vss",
                why="rhigh ~14 kOhm: holds the off switch's drain at vddv, on at 0"),
        ]
    write_cell("vco_tailbank", [("tail", "inout")] + [(f"t{k}", "in") for k in (4, 3, 2, 1, 0)] +
               [("vddv", "inout"), ("vss", "inout")], d,
               "5-bit tail bank: tunes the tail node to 2*f0 with the tail coil; t=1 adds capacitance")
    # ---- vco_bank
    d = []
    for k in range(7):
        m = 2 ** k
        d += inverters(k, f"b{k}", f"bb{k}", f"g{k}", "vddv", "vss",
                       "minimum inverter: re-buffers the vdda-level code on vddv (static)",
                       "minimum inverter: drives the switch gate to vddv (static)")
        d += [
            cmim(f"CP{k}", "outp", f"np{k}", S["bk_c"], S["bk_c"], m=m,
                 why=f"{m} unit(s) {S['bk_c']} square MIM (7.3 fF): binary weight {m}; the unit sets the LSB (0.19 % at code 0)"),
            cmim(f"CN{k}", "outn", f"nn{k}", S["bk_c"], S["bk_c"], m=m, why="as CP"),
            nmos(f"MS{k}", f"np{k}", f"g{k}", f"nn{k}", "vss", S["bk_sw_w"], "0.13u", m=m,
                 why=f"{m} x {S['bk_sw_w']}/0.13u: R_on keeps the on unit's Q ~20 at 7.3 GHz; more width adds off capacitance and cuts the range"),
            res("rhigh", f"RP{k}", f"np{k}", f"bb{k}", "0.5u", S["bk_r_l"], "vss", m=m,
                why=f"rhigh ~87 kOhm/{m}, R inversely proportional to C (the paper, II-B): >> 1/(wC), biases the switch nodes"),
            res("rhigh", f"RN{k}", f"nn{k}", f"bb{k}", "0.5u", S["bk_r_l"], "vss", m=m, why="as RP"),
        ]
    d.append(cmim("CF", "outp", "outn", S["bk_cf"], S["bk_cf"],
                  why=f"{S['bk_cf']} square fixed MIM across the tank (~47 fF): places the range at 7.2-9.1 GHz with L = 0.55 nH"))
    write_cell("vco_bank", [("outp", "inout"), ("outn", "inout")] + [(f"b{k}", "in") for k in range(6, -1, -1)] +
               [("vddv", "inout"), ("vss", "inout")], d,
               "7-bit binary switched-capacitor bank (the area-efficient LC VCO paper, section II-B); b=1 switches in")
    # ---- vco_varp
    for cell, ctl, p in (("vco_varp", "vp", "vp"), ("vco_vari", "vi", "vi")):
        d = []
        for side, out in (("P", "outp"), ("N", "outn")):
            d += [
                cmim(f"CC{side}", out, f"g{side}", S[f"{p}_cc"], S[f"{p}_cc"],
                     why=f"{S[p + '_cc']} square coupling MIM, ~3x the varactor's Cmax so the tank sees most of its swing"),
                rfn(f"MV{side}", ctl, f"g{side}", ctl, "vss", S[f"{p}_w"], "0.3u", m=S[f"{p}_m"],
                    why=(f"{S[p + '_m']} x {S[p + '_w']}/0.3u varactor: " + ("K_p ~ 400 MHz/V at vp = vmid, mid-band" if p == "vp" else "band span >= +1.5 % at vi = 0.9 V (K_i ~ 540 MHz/V mean)"))),
                res("rhigh", f"R{side}", f"g{side}", "vbv", "0.5u", S[f"{p}_r_l"], "vss",
                    why="rhigh ~27 kOhm: biases the varactor gate at vbv, >> 1/(w Cc) of ~40 Ohm"),
            ]
        write_cell(cell, [("outp", "inout"), ("outn", "inout"), (ctl, "in"), ("vbv", "in"), ("vss", "inout")], d,
                   f"MOS varactors of the {'proportional' if p == 'vp' else 'integral'} path")


if __name__ == "__main__":
    build(S)

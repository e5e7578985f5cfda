#!/usr/bin/env python3
"""Divider group figures at the corner in force (bench/sim.py's corner()).

Decks (plain ngspice, in bench/decks/):
  cml_div1_fmax.sp  cml_div2 driven like the VCO, one copy a frequency, and its input capacitance
  cml_div2_fmax.sp  cml_div2 driven like cml_div2 #1's output
  tspc_fmax.sp      tspc_div2 on 1.0 V, 0.95 V and vdda, one copy a rail and frequency
  div_chain.sp      the whole divider at 8 GHz: each stage's frequency, fb, tap, current from vddd
                    (a stage that misses edges shows as a wrong frequency, never as a missing one)

A stage "divides" at a frequency when its output has exactly half the input's rising edges in a
16-cycle window (and, for CML, swings at least 0.2 V differential peak-to-peak). Its fmax is the
highest frequency of the deck's fixed list below which every listed frequency divides. When the
top of the list divides, fmax is that top and the figure `..._capped` says so (1).

    python3 bench/divider.py [--corner tt|slow|fast]
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
NAMES = ["cml_div1_fmax", "cml_div2_fmax", "tspc_fmax", "div_chain"]


def fmax(figs, prefix):
    """Highest listed frequency (GHz) up to which every listed frequency divides, and capped."""
    pts = sorted((int(m.group(1)), v) for k, v in figs.items()
                 if (m := re.fullmatch(prefix + r"(\d+)mhz", k)))
    if not pts:
        raise sim.SimError(f"no '{prefix}*' pass/fail figures in the run")
    if pts[0][1] != 1.0:
        raise sim.SimError(f"{prefix}: does not divide even at the lowest listed {pts[0][0]} MHz")
    best = pts[0][0]
    for f, ok in pts:
        if ok != 1.0:
            break
        best = f
    return best / 1000.0, float(best == pts[-1][0])


def need(figs, key):
    if key not in figs:
        raise sim.SimError(f"figure {key} missing from the run")
    return figs[key]


def figures():
    runs = sim.run_many([(n, open(os.path.join(DECKS, n + ".sp")).read()) for n in NAMES])
    out = {}
    d1, d2, t, ch = (runs[n] for n in NAMES)
    out["div1_fmax_ghz"], out["div1_fmax_capped"] = fmax(d1, "ok_")
    out["div1_cin_ff"] = need(d1, "cin_ff")
    out["div2_fmax_ghz"], out["div2_fmax_capped"] = fmax(d2, "ok_")
    out["tspc_fmax_ghz"], out["tspc_fmax_capped"] = fmax(t, "tspc_vddd_ok_")
    out["tspc_fmax_095_ghz"], out["tspc_fmax_095_capped"] = fmax(t, "tspc_v095_ok_")
    out["tspc_fmax_vdda_ghz"], out["tspc_fmax_vdda_capped"] = fmax(t, "tspc_vdda_ok_")
    for k in ["div_fb_mhz", "div_tap_mhz", "div1_mhz", "div2_mhz", "div_cmos_mhz", "div_d8_mhz",
              "div_d16_mhz", "div_i_ma", "div1_out_pp_v", "div1_out_cm_v", "div2_out_pp_v",
              "div2_out_cm_v", "cml2cmos_duty_pct"]:
        out[k] = need(ch, k)
    out["div_p_mw"] = out["div_i_ma"] * 1.0  # vddd = 1.0 V in the block bench
    return out


def main():
    return sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Divider group figures at the corner in force (bench/sim.py's corner()).

Decks (plain ngspice, in bench/decks/):
  cml_div1_fmax.sp  cml_div2_in driven like the VCO (a sine through the tank's source impedance),
                    loaded by cml_div2 and cml2cmos; one transient a frequency; its input capacitance
  cml_div2_fmax.sp  cml_div2 driven like cml_div2_in's output (its least swing, through its load
                    resistor), loaded by cml2cmos and a TSPC
  tspc_fmax.sp      tspc_div2 on 1.0 V, 0.95 V and vdda, clocked through 50 Ohm with 50 ps edges,
                    loaded by the next TSPC
  div_chain.sp      the whole divider at 8 GHz, fb loaded by the PFD, tap by lvl_up: each stage's
                    frequency (a stage that misses edges shows as a wrong frequency), currents, and
                    the stages' waveforms at vddd = 1.0, 0.98 and 1.02 V for the delay

A stage "divides" at a frequency when its output runs at half the input's frequency (within 1 %)
with the deck's least swing. Its fmax is the highest frequency of the deck's list up to which
every listed frequency divides. When the top of the list divides, fmax is that top and the
figure `..._capped` says so (1). A deck stops its list at the first frequency that fails (the CML
decks once the frequency of their current has run): the points above it would not change fmax.

The delay from VCO edge to fb edge is traced back from an fb rising edge through the stages: at
each stage the latest crossing of its input, with the polarity of the edge that clocks it, before
the stage's output edge. A stage slower than its input's period would read one period short: a
stage read faster than MIN_STAGE_S fails (it catches delays up to one period plus that; a stage
a whole period slower and more reads short and is not caught; the stages' figures show it).

    python3 bench/divider.py [--corner tt|slow|fast]
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
NAMES = ["cml_div1_fmax", "cml_div2_fmax", "tspc_fmax", "div_chain"]

# The stages from fb back to the VCO: (stage, its input as columns of chain.txt (a difference when
# two), the input's threshold as a fraction of vddd (CMOS) or 0 (differential), the polarity of the
# input edge that clocks the stage, the input's period at 8 GHz in seconds).
#   TSPC /2s toggle on their clock's rising edge; cml2cmos is a non-inverting buffer; in each CML
#   /2 the slave tracks while ckn (from the 'n' input) is high, so both output edges follow the
#   falling crossings of (p - n).
CHAIN = [
    ("t3", ("v(xdiv.d16)",), 0.5, +1, 2e-9),
    ("t2", ("v(xdiv.d8)",), 0.5, +1, 1e-9),
    ("t1", ("v(xdiv.d4)",), 0.5, +1, 0.5e-9),
    ("cml2cmos", ("v(xdiv.d4p)", "v(xdiv.d4n)"), 0.0, +1, 0.5e-9),
    ("div2", ("v(xdiv.d2p)", "v(xdiv.d2n)"), 0.0, -1, 0.25e-9),
    ("div1", ("v(ip)", "v(in)"), 0.0, -1, 0.125e-9),
]
# The chain deck's vddd steps: the fb edge traced in each segment is the last one before its end.
SEGMENTS = [(1.0, 24e-9), (0.98, 32e-9), (1.02, 40e-9)]
# No stage of this divider switches faster than this: a shorter trace is a period-aliased one.
MIN_STAGE_S = 10e-12


def fmax(figs, prefix):
    """Highest listed frequency (GHz) up to which every listed frequency divides, and capped."""
    pts = sorted((int(m.group(1)), v) for k, v in figs.items()
                 if (m := re.fullmatch(prefix + r"(\d+)mhz", k)))
    if not pts:
        raise sim.SimError(f"no '{prefix}*' pass/fail figures in the run")
    if any(v not in (0.0, 1.0) for _, v in pts):
        raise sim.SimError(f"{prefix}: a pass/fail figure is neither 0 nor 1")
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


def read_chain(path):
    """chain.txt (ngspice wrdata, one time column and a header of names) -> (t, {name: column})."""
    try:
        with open(path) as f:
            names = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except (OSError, ValueError) as e:
        raise sim.SimError(f"{path}: unreadable ({e})")
    if not names or names[0] != "time" or data.shape[1] != len(names) or len(data) < 10:
        raise sim.SimError(f"{path}: not a wrdata table of time and the stages' nodes")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise sim.SimError(f"{path}: time does not rise")
    return t, {n: data[:, i] for i, n in enumerate(names) if i > 0}


def crossings(t, x, level, polarity):
    """Times where x crosses level (linear interpolation); polarity +1 rising, -1 falling."""
    y = x - level
    i = np.nonzero((y[:-1] < 0) != (y[1:] < 0))[0]
    rising = y[i + 1] > y[i]
    tc = t[i] + (t[i + 1] - t[i]) * (-y[i]) / (y[i + 1] - y[i])
    return tc[rising] if polarity > 0 else tc[~rising]


def signal(cols, names):
    missing = [n for n in names if n not in cols]
    if missing:
        raise sim.SimError(f"chain waveforms lack {', '.join(missing)}")
    return cols[names[0]] - cols[names[1]] if len(names) == 2 else cols[names[0]]


def chain_delay(t, cols, t_end, vddd):
    """Delay (s) from the VCO edge to the last fb rising edge before t_end, and each stage's."""
    tf = crossings(t, signal(cols, ("v(fb)",)), 0.5 * vddd, +1)
    tf = tf[(tf < t_end) & (tf > t_end - 4.5e-9)]
    if len(tf) == 0:
        raise sim.SimError(f"no fb rising edge in the 4.5 ns before {t_end * 1e9:g} ns")
    t_out = tf[-1]
    stages = {}
    for name, names, frac, pol, period in CHAIN:
        tc = crossings(t, signal(cols, names), frac * vddd, pol)
        tc = tc[tc < t_out]
        if len(tc) == 0:
            raise sim.SimError(f"{name}: no clocking edge of its input before its output edge")
        d = t_out - tc[-1]
        if not MIN_STAGE_S < d < period:
            raise sim.SimError(f"{name}: delay {d * 1e12:.1f} ps: not between {MIN_STAGE_S * 1e12:g} ps "
                               f"and its input's period (a stage slower than that period reads short)")
        stages[name] = d
        t_out = tc[-1]
    return sum(stages.values()), stages


def delay_figures(t, cols):
    """div_delay_ps at vddd = 1.0 V, its change per volt of vddd, and each stage's delay."""
    d = {v: chain_delay(t, cols, t_end, v) for v, t_end in SEGMENTS}
    out = {"div_delay_ps": d[1.0][0] * 1e12,
           "div_delay_push_ps_per_v": (d[1.02][0] - d[0.98][0]) / 0.04 * 1e12}
    for name, s in d[1.0][1].items():
        out[f"div_delay_{name}_ps"] = s * 1e12
    return out


def run_dir(log, filename):
    """The chain deck's folder: the line its `shell pwd -P` printed."""
    for line in log.splitlines():
        p = line.strip()
        if p.startswith("/") and os.path.isfile(os.path.join(p, filename)):
            return p
    raise sim.SimError(f"the chain deck's folder (with {filename}) is not in its log")


def figures(names=NAMES):
    """The figures of the decks named: every deck, the chain alone (its current, charge per edge
    and delay: what the loop bench's behavioural divider takes), or one fmax deck alone."""
    runs = sim.run_many([(n, open(os.path.join(DECKS, n + ".sp")).read()) for n in names], logs=True)
    out = {}
    if "cml_div1_fmax" in runs:
        d1 = runs["cml_div1_fmax"][0]
        out["div1_fmax_ghz"], out["div1_fmax_capped"] = fmax(d1, "ok_")
        out["div1_cin_ff"] = need(d1, "cin_ff")
        out["div1_i_ma"] = need(d1, "div1_i_ma")
    if "cml_div2_fmax" in runs:
        d2 = runs["cml_div2_fmax"][0]
        out["div2_fmax_ghz"], out["div2_fmax_capped"] = fmax(d2, "ok_")
        out["div2_i_ma"] = need(d2, "div2_i_ma")
    if "tspc_fmax" in runs:
        t = runs["tspc_fmax"][0]
        out["tspc_fmax_ghz"], out["tspc_fmax_capped"] = fmax(t, "tspc_vddd_ok_")
        out["tspc_fmax_095_ghz"], out["tspc_fmax_095_capped"] = fmax(t, "tspc_v095_ok_")
        out["tspc_fmax_vdda_ghz"], out["tspc_fmax_vdda_capped"] = fmax(t, "tspc_vdda_ok_")
    if "div_chain" not in runs:
        return out
    ch = runs["div_chain"][0]
    for k in ["div_fb_mhz", "div_tap_mhz", "div1_mhz", "div2_mhz", "div_cmos_mhz", "div_d8_mhz",
              "div_d16_mhz", "div_i_ma", "div_iddd_ma", "div_q_fb_pc", "div1_out_pp_v",
              "div1_out_cm_v", "div2_out_pp_v", "div2_out_cm_v", "cml2cmos_duty_pct"]:
        out[k] = need(ch, k)
    out["div_p_mw"] = out["div_i_ma"] * 1.0  # vddd = 1.0 V in the block bench
    tt, cols = read_chain(os.path.join(run_dir(runs["div_chain"][1], "chain.txt"), "chain.txt"))
    out.update(delay_figures(tt, cols))
    return out


def main():
    return sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Figures of the io group at the corner in force: the reference receivers, the output buffer
with its samplers, the DR-1 logic clock from vdda alone, and the status level shifter lvl_up.

    THULC8_CORNER=tt python3 bench/io_blocks.py   (signoff sets SIGNOFF_CORNER and friends)

Each figure is read from an ngspice run of a deck in bench/decks/; a failed run or a missing
figure raises, so the command exits non-zero and never prints a default.

Judged here from the decks' raw figures:
  sampler_off_margin_mv, sampler_hold_iso_db  the worst over the sampled input's levels 0.2, 0.3 and
      0.4 V (R3-5, R3-18): the off margin is input + V_T - the gate's low level, and an NMOS switch
      is hardest to turn off at the lowest input
  lvl_up_delay_ps  the larger of its rising and falling delays
  lvl_up_ok        1 when, at this corner's vdda, the output's high level is >= 0.9 vdda and its low
                   <= 0.1 vdda with vddd at 1.0 V, and it stays <= 0.1 vdda with vddd at 0 V (R3-6)
  outbuf_push_<vddv|ib>_<f>mhz_<mag|deg>  the sampling edge's shift by a tone on vddv (fs/mV) or on
                   outbuf's bias current (ps/uA), read in the edge shifts; outbuf_ib_vdda_<f>mhz_*
                   that current's ripple per volt of vdda (uA/V) from bias_cgm
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402
import tonemeas  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")

# deck -> the figures it must print (others it prints are working values)
FIGURES = {
    "refbuf": ["refbuf_delay_ps", "refbuf_fall_ps", "refbuf_i_ua", "refbuf_push_fs_per_mv"],
    "refbuf_a": ["refbuf_a_delay_ps", "refbuf_a_fall_ps", "refbuf_a_i_ua"],
    "outbuf": ["outbuf_gate_swing_v", "outbuf_edge_ps", "outbuf_i_ma", "outbuf_cin_ff",
               "outbuf_push_fs_per_mv"],
    "outbuf_push50": ["outbuf_push50_fs_per_mv"],
    "outbuf_noise": ["outbuf_slew_mv_per_ps", "outbuf_jit_edge_fs", "outbuf_jit_band_fs"],
    "sampler": ["sampler_cg_ff", "sampler_ron_ohm", "sampler_bw_ghz", "sampler_gate_lo_v",
                "sampler_gate_hi_v", "sampler_gate_swing_v", "sampler_vb_v"]
    + [f"sampler_{q}_{mv}mv_{u}" for mv in (200, 300, 400)
       for q, u in (("vt", "v"), ("off_margin", "mv"), ("hold_iso", "db"))],
    "dr1_clk": ["dr1_clk_mhz", "dr1_clk_swing_v"],
    "lvl_up": ["lvl_up_rise_ps", "lvl_up_fall_ps", "lvl_up_hi_v", "lvl_up_lo_v", "lvl_up_off_out_v"],
}
# the sampled input's levels (mV) over which the sampler's hold rows take their worst
SAMPLER_LEVELS_MV = (200, 300, 400)


def worst(figs, name, unit, levels=SAMPLER_LEVELS_MV):
    """Least of figs['<name>_<mv>mv_<unit>'] over the levels; every level must be there."""
    keys = [f"{name}_{mv}mv_{unit}" for mv in levels]
    missing = [k for k in keys if k not in figs]
    if missing:
        raise sim.SimError(f"no figure {', '.join(missing)}")
    return min(figs[k] for k in keys)


def lvl_up_judge(figs, vdda):
    """lvl_up_delay_ps (the larger delay) and lvl_up_ok (1/0) from the deck's raw figures."""
    rise, fall = figs["lvl_up_rise_ps"], figs["lvl_up_fall_ps"]
    if not (rise > 0 and fall > 0):
        raise sim.SimError(f"lvl_up: a delay is not positive (rise {rise} ps, fall {fall} ps)")
    ok = (figs["lvl_up_hi_v"] >= 0.9 * vdda and figs["lvl_up_lo_v"] <= 0.1 * vdda
          and figs["lvl_up_off_out_v"] <= 0.1 * vdda)
    return {"lvl_up_delay_ps": max(rise, fall), "lvl_up_ok": float(ok)}


def figures():
    """Runs the group's decks at the corner in force; returns {figure_name: value}."""
    decks = [(name, open(os.path.join(DECKS, name + ".sp")).read()) for name in FIGURES]
    runs = sim.run_many(decks)
    out = {}
    for name, wanted in FIGURES.items():
        got = runs[name]
        missing = [f for f in wanted if f not in got]
        if missing:
            raise sim.SimError(f"{name}: no figure {', '.join(missing)}")
        out.update({f: got[f] for f in wanted})
    out["sampler_off_margin_mv"] = worst(out, "sampler_off_margin", "mv")
    out["sampler_hold_iso_db"] = worst(out, "sampler_hold_iso", "db")
    out.update(lvl_up_judge(out, sim.corner()["vdd"]))
    out.update(push_figures())
    return out


# outbuf's push by tone, which the supply model interpolates between (model/supply.py)
PUSH_TONES_MHZ = (1, 10, 50)
BIAS_TONES_MHZ = (1, 2, 5, 10, 20, 50)     # the supply model's tones
PUSH_VDDV_V = 10e-3                        # tone on vddv, peak
PUSH_IB_A = 0.5e-6                         # tone on outbuf's bias current, peak: 1 % of it
PUSH_PARAM = re.compile(r"^\.param ftone=\S+ avddv=\S+ aib=\S+ ib0=\S+$", re.M)
PUSH_EDGE = re.compile(r"^push_edge\s+(\S+)\s+(\S+)\s*$", re.M)
IB_TONE = re.compile(r"^ib_tone\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def push_read(printed, log, f, amp):
    """outbuf's push at f (s per unit of the source, a phasor; positive: later) from
    outbuf_push_tone.sp's print: the shifts of its edges, the source's tone a sine of peak amp
    that is at phase 0 where the read starts."""
    try:
        pts = np.array([(float(a), float(b)) for a, b in PUSH_EDGE.findall(log)])
    except ValueError as e:
        raise sim.SimError(f"outbuf_push_tone: a garbled edge line ({e})")
    if "push_tone_read_s" not in printed or len(pts) < 16:
        raise sim.SimError(f"outbuf_push_tone: {len(pts)} edges printed, or no read time")
    return tonemeas.phasor(pts[:, 0], pts[:, 1], f, printed["push_tone_read_s"], 1) / (-1j * amp)


def bias_read(printed, log):
    """(outbuf's bias current in A, {tone MHz: A per V of vdda, a phasor}) from outbuf_bias_ac.sp."""
    try:
        y = {float(t): float(m) * 1e-6 * np.exp(1j * math.radians(float(d))) for t, m, d in IB_TONE.findall(log)}
    except ValueError as e:
        raise sim.SimError(f"outbuf_bias_ac: a garbled tone line ({e})")
    missing = [t for t in BIAS_TONES_MHZ if t not in y]
    if "outbuf_ib_ua" not in printed or missing:
        raise sim.SimError(f"outbuf_bias_ac: no bias current, or no line at {missing} MHz")
    if not all(np.isfinite(v) for v in y.values()) or not printed["outbuf_ib_ua"] > 0:
        raise sim.SimError("outbuf_bias_ac: a figure is not a number, or no bias current")
    return printed["outbuf_ib_ua"] * 1e-6, {t: y[t] for t in BIAS_TONES_MHZ}


def push_decks(text, ib0):
    """outbuf_push_tone.sp at each push tone, with the tone on vddv and on the bias current."""
    decks = []
    for src, avddv, aib in (("vddv", PUSH_VDDV_V, 0), ("ib", 0, PUSH_IB_A)):
        for t in PUSH_TONES_MHZ:
            d, n = PUSH_PARAM.subn(f".param ftone={t * 1e6:g} avddv={avddv:g} aib={aib:g} ib0={ib0:.6g}", text)
            if n != 1:
                raise sim.SimError("outbuf_push_tone.sp: its .param line is gone")
            decks.append((f"outbuf_push_{src}_{t}mhz", d))
    return decks


def push_figures():
    """outbuf's bias current from bias_cgm and its transfer from vdda (outbuf_bias_ac.sp), and
    outbuf's push by tone on vddv (fs/mV) and on that current (ps/uA), magnitude and degrees."""
    ib0, y = bias_read(*sim.run(open(os.path.join(DECKS, "outbuf_bias_ac.sp")).read(), "outbuf_bias_ac"))
    out = {"outbuf_ib_ua": ib0 * 1e6}
    for t, v in y.items():
        out.update({f"outbuf_ib_vdda_{t:g}mhz_mag": abs(v) * 1e6, f"outbuf_ib_vdda_{t:g}mhz_deg": math.degrees(np.angle(v))})
    runs = sim.run_many(push_decks(open(os.path.join(DECKS, "outbuf_push_tone.sp")).read(), ib0), logs=True)
    for src, amp, unit in (("vddv", PUSH_VDDV_V, 1e12), ("ib", PUSH_IB_A, 1e6)):
        for t in PUSH_TONES_MHZ:
            p = push_read(*runs[f"outbuf_push_{src}_{t}mhz"], t * 1e6, amp)
            out.update({f"outbuf_push_{src}_{t}mhz_mag": abs(p) * unit,
                        f"outbuf_push_{src}_{t}mhz_deg": math.degrees(np.angle(p))})
    return out


def main():
    return sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())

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
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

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
    return out


def main():
    return sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Figures of the io group at the corner in force: the reference receivers, the output buffer
with its samplers, and the DR-1 logic clock from vdda alone.

    THULC8_CORNER=tt python3 bench/io_blocks.py   (signoff sets SIGNOFF_CORNER and friends)

Each figure is read from an ngspice run of a deck in bench/decks/; a failed run or a missing
figure raises, so the command exits non-zero and never prints a default.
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
    "sampler": ["sampler_cg_ff", "sampler_ron_ohm", "sampler_bw_ghz"],
    "dr1_clk": ["dr1_clk_mhz", "dr1_clk_swing_v"],
}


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
    return out


def main():
    return sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())

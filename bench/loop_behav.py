#!/usr/bin/env python3
"""The behavioural loop at the corner in force: ideal blocks with the architecture's loop constants.

Prints behav_settled_phase_ps (mean |ref - fb| edge error over the last 50 reference cycles) and
behav_vi_v, behav_vp_v (at the last edge). Used to check the loop's constants and, in the next
issue, as the stimulus that the model comparison shares with the transistor loop.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeas  # noqa: E402
import sim  # noqa: E402

DECK = os.path.join(sim.ROOT, "bench/decks/loop_behav.sp")
FREF = 250e6


def deck(t_stop=2e-6):
    text = open(DECK).read()
    body = text.split(".options method=trap")[0]
    n = int((t_stop - 2e-9) * FREF) - 1
    return body + loopmeas.control(f"{t_stop:g}", "2p", n, 1 / FREF, "0.5", vp="v(vp)", vi="v(vi)")


def figures():
    _, log = sim.run(deck(), "loop_behav")
    rows = loopmeas.edges(log)
    mean_abs, _ = loopmeas.settled_phase_ps(rows)
    return {"behav_settled_phase_ps": mean_abs, "behav_vp_v": rows[-1][3], "behav_vi_v": rows[-1][4]}


if __name__ == "__main__":
    for k, v in figures().items():
        print(f"{k} = {v:.6g}")

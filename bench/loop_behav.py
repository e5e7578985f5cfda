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


def deck(path, t_stop=2e-6):
    text = open(DECK).read()
    body = text.split(".options method=trap")[0]
    return body + loopmeas.record_control(f"{t_stop:g}", "2p", "v(ref) v(fb) v(vp) v(vi)", path)


def figures():
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(sim.ROOT, "build/loop", sim.corner()["name"])
    os.makedirs(d, exist_ok=True)
    path = os.path.abspath(os.path.join(d, "behav.txt"))
    sim.run(deck(path), "loop_behav")
    rec = loopmeas.read_record(open(path).read())
    rows = loopmeas.cycles(rec, 1 / FREF, ref="v(ref)", fb="v(fb)", vp="v(vp)", vi="v(vi)",
                           vdd="-", t_from=0.5e-9)
    s = loopmeas.settling(rows)
    return {"behav_settled_phase_ps": s["settled_phase_ps"], "behav_vp_v": rows[-1][3],
            "behav_vi_v": rows[-1][4]}


if __name__ == "__main__":
    for k, v in figures().items():
        print(f"{k} = {v:.6g}")

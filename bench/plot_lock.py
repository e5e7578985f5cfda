#!/usr/bin/env python3
"""Draws doc/plots/lock_tt.png from the transistor loop's per-cycle record at tt: edge error,
vp and vi against time.

    python3 bench/plot_lock.py [EDGES_CSV] [RUN NAME]

EDGES_CSV defaults to build/loop/tt/edges.csv (written by `make loop CORNER=tt`); a sign-off
run writes it to build/signoff/thulc8/spec/loop/tt/edges.csv."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SRC = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/loop/tt/edges.csv")
RUN = sys.argv[2] if len(sys.argv) > 2 else "make loop CORNER=tt"
OUT = os.path.join(ROOT, "doc/plots/lock_tt.png")


def main():
    if not os.path.exists(SRC):
        print(f"no {SRC}: run `make loop CORNER=tt` first", file=sys.stderr)
        return 1
    rows = [list(map(float, l.split(","))) for l in open(SRC) if not l.startswith("#")]
    t = [r[1] for r in rows]
    fig, ax = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    ax[0].plot(t, [r[2] for r in rows], lw=0.8)
    ax[0].set_ylabel("fb - ref (ps)")
    ax[0].axhline(250, ls=":", c="k", lw=0.6)
    ax[0].axhline(-250, ls=":", c="k", lw=0.6)
    ax[1].plot(t, [r[3] for r in rows], lw=0.8)
    ax[1].set_ylabel("vp (V)")
    ax[2].plot(t, [r[4] for r in rows], lw=0.8)
    ax[2].set_ylabel("vi (V)")
    ax[2].set_xlabel("time (ns)")
    fig.suptitle(f"thulc8 transistor loop at tt, started near lock ({RUN})", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())

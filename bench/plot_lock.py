#!/usr/bin/env python3
"""Draws doc/plots/lock_tt.png from the settling run's per-cycle table at tt (bench/loop.py run 1:
transistor bias, references, regulators, receiver, detector and pumps; VCO and divider
behavioural): edge error, vp and vi against time, the settled window shaded.

    python3 bench/plot_lock.py [SETTLE_EDGES_CSV] [RUN NAME]

SETTLE_EDGES_CSV defaults to build/loop/tt/settle_edges.csv (written by `make loop CORNER=tt`);
a sign-off run writes it to its own folder of the loop bench at tt."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import loop  # noqa: E402
import loopmeas  # noqa: E402

SRC = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/loop/tt/settle_edges.csv")
RUN = sys.argv[2] if len(sys.argv) > 2 else "make loop CORNER=tt"
OUT = os.path.join(ROOT, "doc/plots/lock_tt.png")


def main():
    if not os.path.exists(SRC):
        print(f"no {SRC}: run `make loop CORNER=tt` first", file=sys.stderr)
        return 1
    rows = loopmeas.read_rows(open(SRC).read())
    # the step comes after the settled window: the last cycle whose error jumps by most of it
    k_step = ([b[0] for a, b in zip(rows, rows[1:])
               if abs((b[2] - a[2]) + loop.S_DSTEP) < 0.5 * loop.S_DSTEP] or [None])[-1]
    t = [r[1] * 1e6 for r in rows]
    fig, ax = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    ax[0].plot(t, [r[2] * 1e12 for r in rows], lw=0.8)
    ax[0].set_ylabel("fb - ref (ps)")
    ax[0].set_ylim(-250, 750)
    ax[1].plot(t, [r[3] for r in rows], lw=0.8)
    ax[1].set_ylabel("vp (V)")
    ax[2].plot(t, [r[4] for r in rows], lw=0.8)
    ax[2].set_ylabel("vi (V)")
    ax[2].set_xlabel("time (us)")
    if k_step:
        win = [r[1] * 1e6 for r in rows if k_step - loop.S_WINDOW <= r[0] < k_step]
        for a in ax:
            a.axvspan(win[0], win[-1], color="0.85", lw=0)
        ax[0].annotate(f"{loop.S_DSTEP * 1e12:.0f} ps\nreference\nstep", (t[k_step - 1], 250), fontsize=7,
                       ha="right")
    fig.suptitle("thulc8 settling run at tt: transistor detector, pumps, references and regulators;\n"
                 f"VCO and divider behavioural; settled window shaded ({RUN})", fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())

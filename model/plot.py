"""Phase noise at the output by source, and the total, at the band and vi where rj is worst.

    python3 -m model.plot [--corner tt] [--out doc/plots/pn_by_source_tt.png]

runs the block groups at the corner (model/run.py, no cache) and draws L(f) of each source as
model/noise.py shapes it to the 8 GHz output, 10 kHz to 100 MHz (outbuf, a jitter figure, is
named in the legend). Exits 1, drawing nothing, when a figure is missing.
"""
import argparse
import os
import sys

import numpy as np

from . import noise as NZ
from . import params as P
from . import run as R


def draw(p, figs, path, corner="tt"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    op = NZ.worst_op(p, figs)
    nz = NZ.inputs(figs)
    f = np.logspace(4, 8, 401)
    psd = NZ.output_psd(p, nz, op, f)
    by, total = NZ.jitter_by_source(p, nz, op)
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    order = sorted(psd, key=lambda k: -by[k])
    colours = plt.get_cmap("tab20").colors
    for i, k in enumerate(order):
        ax.semilogx(f, NZ.l_of_s(psd[k]), lw=1.2, color=colours[(2 * i) % 20 + (i >= 10)],
                    ls=("-", "--", ":")[i % 3], label=f"{k} ({by[k] * 1e15:.0f} fs)")
    ax.semilogx(f, NZ.l_of_s(sum(psd.values())), "k", lw=2.2, label=f"total ({total * 1e12:.3f} ps rms)")
    ax.plot([], [], " ", label=f"outbuf, added: {by['outbuf'] * 1e15:.0f} fs")
    ax.set_xlim(1e4, 1e8)
    top = float(np.max(NZ.l_of_s(sum(psd.values()))))
    ax.set_ylim(top - 70, top + 5)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) at the output (dBc/Hz)")
    ax.set_title(f"thulc8 phase noise by source, {corner}: band {op.code}, vi {op.vi:.2f} V, "
                 f"{op.f_vco / 1e9:.3f} GHz (model)", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description="phase noise by source (model)")
    ap.add_argument("--corner", choices=("tt", "slow", "fast"), default="tt")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    os.environ["THULC8_CORNER"] = a.corner
    out = a.out or os.path.join(os.path.dirname(P.BENCH), "doc/plots", f"pn_by_source_{a.corner}.png")
    figs, errors = R.run_groups([g for g, _ in R.GROUPS])
    try:
        p = P.from_figures(figs)
        draw(p, figs, out, a.corner)
    except (P.MissingFigure, ValueError) as e:
        errors.append(str(e))
    for e in errors:
        print(f"model.plot: {e}", file=sys.stderr)
    if errors:
        return 1
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

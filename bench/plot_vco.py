#!/usr/bin/env python3
"""Draw the VCO's tuning curves, or its phase noise by source, from the tables a run of bench/vco.py
wrote (never typed numbers).

    python3 bench/plot_vco.py [--corner tt] [--csv build/vco_tuning_tt.csv] [--out doc/plots/vco_tuning_tt.png]
    python3 bench/plot_vco.py --pn [--corner tt]    from build/vco_pn_tt.csv and build/vco_isf_tt.csv
                                                    (python3 bench/vco.py --noise) to doc/plots/vco_pn_tt.png

Left: f against vi for every measured code (0, each bit alone, 31, 63, 127) and, dashed, the
mid-band code measured at five vi. Right: the fitted bands over all 128 codes at vi = 0.3, 0.6
and 0.9 V, with the spec's 7.84-8.16 GHz and the measured carries.
"""
import argparse
import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(path):
    meas, fit, mid = {}, {}, {}
    with open(path) as f:
        for r in csv.DictReader(f):
            code, vi, fhz = int(r["code"]), float(r["vi_v"]), float(r["f_hz"])
            {"measured": meas, "fit": fit, "measured_mid": mid}[r["source"]].setdefault(code, {})[vi] = fhz
    return meas, fit, mid


def load_pn(path):
    pn = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            pn.setdefault(r["source"], {})[float(r["offset_hz"])] = float(r["l_dbc_hz"])
    if "total" not in pn:
        raise SystemExit(f"{path}: no total")
    return pn


def load_isf(path):
    isf = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            isf.setdefault(r["node"], []).append((float(r["theta_rad"]), float(r["h_rad_per_c"])))
    return {k: sorted(v) for k, v in isf.items()}


def plot_pn(corner, out):
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    pn = load_pn(os.path.join(d, f"vco_pn_{corner}.csv"))
    isf = load_isf(os.path.join(d, f"vco_isf_{corner}.csv"))
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 4.2), dpi=90, gridspec_kw=dict(width_ratios=[3, 2]))
    for src in [s for s in pn if s != "total"] + ["total"]:
        fs = sorted(f for f in pn[src] if pn[src][f] > -300)
        ax1.semilogx(fs, [pn[src][f] for f in fs], "k-" if src == "total" else "-", marker="o", ms=3,
                     lw=2 if src == "total" else 1, label=src)
    ax1.plot([1e6, 1e7], [-108, -130], "rv", ms=7, label="budget")
    ax1.set_xlabel("offset (Hz)")
    ax1.set_ylabel("L (dBc/Hz)")
    ax1.set_ylim(-160, -40)
    ax1.set_title(f"free-running phase noise by source, ~8 GHz ({corner})", fontsize=9)
    ax1.legend(fontsize=7)
    ax1.grid(alpha=0.3, which="both")
    for node, st in (("outp", "b.-"), ("tail", "g.-")):
        if node in isf:
            th, h = zip(*isf[node])
            ax2.plot(th, [x * 1e-12 for x in h], st, ms=4, lw=1, label=node)
    ax2.set_xlabel("kick phase (rad after outp - outn rises)")
    ax2.set_ylabel("h (rad/pC)")
    ax2.set_title("impulse sensitivity from charge kicks", fontsize=9)
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    print(out)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--csv")
    ap.add_argument("--out")
    ap.add_argument("--pn", action="store_true", help="phase noise by source instead of tuning curves")
    a = ap.parse_args()
    if a.pn:
        return plot_pn(a.corner, a.out or os.path.join(ROOT, "doc/plots", f"vco_pn_{a.corner}.png"))
    src = a.csv or os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"),
                                f"vco_tuning_{a.corner}.csv")
    out = a.out or os.path.join(ROOT, "doc/plots", f"vco_tuning_{a.corner}.png")
    meas, fit, mid = load(src)

    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 4.2), dpi=90)
    for code in sorted(meas):
        vis = sorted(meas[code])
        ax1.plot(vis, [meas[code][v] / 1e9 for v in vis], "o-", ms=3, lw=1, label=str(code))
    for code in mid:
        vis = sorted(mid[code])
        ax1.plot(vis, [mid[code][v] / 1e9 for v in vis], "k--", lw=1, label=f"{code} (5 vi)")
    ax1.axhspan(7.84, 8.16, color="0.9", zorder=0)
    ax1.set_xlabel("vi (V)")
    ax1.set_ylabel("f (GHz)")
    ax1.set_title(f"measured codes, vp = 0.6 V ({a.corner})", fontsize=9)
    ax1.legend(fontsize=6, ncol=2, title="code", title_fontsize=6)
    ax1.grid(alpha=0.3)

    codes = sorted(fit)
    for vi, st in ((0.3, "b-"), (0.6, "g-"), (0.9, "r-")):
        ax2.plot(codes, [fit[c][vi] / 1e9 for c in codes], st, lw=1, label=f"fit, vi = {vi} V")
    for code in sorted(meas):
        ax2.plot([code] * len(meas[code]), [meas[code][v] / 1e9 for v in sorted(meas[code])], "k.", ms=3)
    ax2.axhspan(7.84, 8.16, color="0.9", zorder=0)
    ax2.set_xlabel("bank code")
    ax2.set_ylabel("f (GHz)")
    ax2.set_title("bands: fitted weights (lines), measured (dots)", fontsize=9)
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    fig.tight_layout()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    print(out)


if __name__ == "__main__":
    main()

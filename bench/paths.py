#!/usr/bin/env python3
"""Supply paths at the corner in force: a small ripple on vdda into vddv, vddd, vmid and vbv.

    H_p(f) = v_p(f) / v_vdda(f)      p in vddv, vddd, vmid, vbv;  f in 1, 2, 5, 10, 20, 50 MHz

one AC analysis of the chip's supply network at its operating point (bench/decks/path_supply.sp:
bias_cgm, vrefs, ldo_v, ldo_d with their real neighbours as loads, the rails' mean currents made up
to what the block benches measured). Figures, per path p and tone f:

    path_<p>_<f>mhz_mag   |H_p(f)|, volts on the node per volt on vdda (not dB)
    path_<p>_<f>mhz_deg   arg H_p(f) in degrees, (-180, 180]; negative = the node lags vdda

`figures(figs)` takes what the earlier groups measured in the same run; the loads need
vco_i_ma, outbuf_i_ma (vddv) and div_iddd_ma, pfd_idd_ua, refbuf_i_ua, viwin_idd_ua (vddd).
A missing figure, a failed simulation or a missing or garbled print raises.

    python3 bench/paths.py --figs FILE [--corner tt]   (FILE: 'name = value' lines, e.g. the
                                                       blocks bench's output at that corner)
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
TONES_MHZ = (1, 2, 5, 10, 20, 50)
PATHS = ("vddv", "vddd", "vmid", "vbv")
# what each rail carries besides the operating point of the neighbours in the deck
NEEDS = ("vco_i_ma", "outbuf_i_ma", "div_iddd_ma", "pfd_idd_ua", "refbuf_i_ua", "viwin_idd_ua")


def need(figs, names, who):
    missing = [n for n in names if n not in figs]
    if missing:
        raise sim.SimError(f"{who}: figures missing from the run: {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(figs[n])]
    if bad:
        raise sim.SimError(f"{who}: figures not finite: {', '.join(bad)}")
    return [figs[n] for n in names]


def rail_targets(figs):
    """Mean current of each rail's loads (mA): vddv the VCO and outbuf; vddd the divider, the
    detector, the reference receiver and the vi window (lockwin has no current figure: left out)."""
    vco, ob, div, pfd, rb, viw = need(figs, NEEDS, "paths")
    return vco + ob, div + (pfd + rb + viw) / 1000.0


def deck(iv_ma, id_ma):
    with open(os.path.join(DECKS, "path_supply.sp")) as f:
        t = f.read()
    knob = ".param iv_target=0 id_target=0"
    if knob not in t:
        raise sim.SimError("path_supply.sp: its knobs line is gone")
    return t.replace(knob, f".param iv_target={iv_ma:.6g} id_target={id_ma:.6g}")


def complex_of(printed, p, f):
    """H_p at f MHz from the deck's printed real and imaginary parts."""
    re_, im_ = f"path_{p}_{f}mhz_re", f"path_{p}_{f}mhz_im"
    for k in (re_, im_):
        if k not in printed:
            raise sim.SimError(f"path_supply: {k} not printed")
        if not math.isfinite(printed[k]):
            raise sim.SimError(f"path_supply: {k} not finite")
    fk = printed.get(f"path_freq_{f}mhz_hz")
    if fk is None or abs(fk - f * 1e6) > 1e-6 * f * 1e6:
        raise sim.SimError(f"path_supply: the sweep point for {f} MHz is at {fk} Hz")
    return complex(printed[re_], printed[im_])


def read(printed):
    """{name: value} of magnitude and phase (degrees, (-180, 180]) for every path and tone."""
    out = {}
    for p in PATHS:
        for f in TONES_MHZ:
            h = complex_of(printed, p, f)
            if h == 0:
                raise sim.SimError(f"path_supply: {p} at {f} MHz is exactly 0 (no path: a broken deck)")
            deg = math.degrees(math.atan2(h.imag, h.real))
            out[f"path_{p}_{f}mhz_mag"] = abs(h)
            out[f"path_{p}_{f}mhz_deg"] = 180.0 if deg == -180.0 else deg
    return out


def figures(figs):
    iv, idd = rail_targets(figs)
    printed = sim.run(deck(iv, idd), "path_supply")[0]
    out = read(printed)
    # the rails' currents as run, and what the neighbours drew at rest above their target (0 if not)
    ivr, idr, ivo, ido = need(printed, ["path_i_vddv_ma", "path_i_vddd_ma", "path_op_i_vddv_ma",
                                        "path_op_i_vddd_ma"], "path_supply")
    out["path_i_vddv_ma"] = ivr
    out["path_i_vddd_ma"] = idr
    out["path_vddv_excess_ma"] = max(0.0, ivo - iv)
    out["path_vddd_excess_ma"] = max(0.0, ido - idd)
    return out


FIG_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figs_file(path):
    """'name = value' lines (a group bench's or the blocks bench's output); other lines ignored,
    a figure line whose value is not a number raises."""
    figs = {}
    with open(path) as f:
        for line in f:
            m = FIG_LINE.match(line)
            if not m:
                continue
            try:
                figs[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise sim.SimError(f"{path}: figure {m.group(1)} is not a number: {m.group(2)!r}")
    return figs


def main():
    if "--figs" not in sys.argv:
        print("usage: paths.py --figs FILE [--corner C]", file=sys.stderr)
        return 2
    figs = read_figs_file(sys.argv[sys.argv.index("--figs") + 1])
    return sim.print_figures(lambda: figures(figs))


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The whole transistor loop's closed-loop transfer at 7 and 12 MHz, beside the model's.

    python3 bench/loop_tf.py --band B --tail T --vi V [--corner tt|slow|fast] [--ns 520]

B, T and V: a band, its tail code and the vi that puts the VCO at 32 f_ref there, as the loop
bench's bisection gives them (loop_band, loop_tail_code, loop_vi_bisect_v). About 73 CPU-minutes
at tt for 520 ns; outside CI.
"""
import argparse
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import loop  # noqa: E402
import loopmeas as lm  # noqa: E402
import pump  # noqa: E402
import sim  # noqa: E402
import vco  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import params as model_params  # noqa: E402

TONES = (7e6, 12e6)
DEPTH = 10e-12        # s, the reference edge's peak movement at each tone
EDGE_K = 0.057        # tanh of sin / EDGE_K: 80 ps 10-90 % edges at 250 MHz
T_FROM = 160e-9       # the window read, after the pumps' start has settled
GENERATOR = re.compile(r"^vgen1 .*\nvgen2 .*\nvgen3 .*\n", re.M)


def modulated(text, tref0):
    """The loop deck with its stepped reference replaced by one phase-modulated at TONES, held
    low until a quarter period before tref0 (s), its first rising edge."""
    dm = " + ".join(f"{DEPTH:g}*sin(2*pi*{f:g}*time)" for f in TONES)
    t_on = tref0 - 0.25 * loop.PERIOD
    src = (f"bgen refg 0 v = {{vdd}}*0.5*(1+tanh(sin(2*pi*{loop.FREF:g}*(time-{tref0:.6g}-({dm})))"
           f"/{EDGE_K}))*0.5*(1+tanh((time-{t_on:.6g})/50e-12))\n")
    new, n = GENERATOR.subn(src, text)
    if n != 1:
        raise sim.SimError("loop deck: its reference generators were not found once")
    return new


def model_h(band, vi):
    """{f: H} of the model at the band and vi, fed by the blocks measured at this corner."""
    figs = dict(vco.figures())
    figs.update(pump.model_figures())
    op = model_loop.operating_point(model_params.from_figures(figs), band, vi)
    return {f: complex(model_loop.closed_loop(op, float(f))) for f in TONES}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--tail", type=int, required=True)
    ap.add_argument("--vi", type=float, required=True)
    ap.add_argument("--corner", choices=sorted(sim.CORNERS))
    ap.add_argument("--ns", type=float, default=520.0)
    a = ap.parse_args()
    if a.corner:
        os.environ["THULC8_CORNER"] = a.corner
    try:
        io = sim.run_many([("refbuf", open(os.path.join(loop.DECKS, "refbuf.sp")).read())])
        vi, f, fb = loop.free_run(a.band, a.tail, a.vi, "tf")
        t_fb = [t for t in fb if t > loop.W_FIRST_NS * 1e-9]
        if not t_fb:
            raise sim.SimError(f"free run: no feedback edge after {loop.W_FIRST_NS} ns")
        tref0 = t_fb[0] - io["refbuf"]["refbuf_delay_ps"] * 1e-12
        rec_path = os.path.join(loop.out_dir(), "tf.txt")
        vecs = "v(xtop.refd) v(xtop.fb) v(xtop.vddd) v(xtop.vi) v(xtop.vp)"
        loop.run_whole_deck(lambda v, o: modulated(loop.whole_text(
            a.band, a.tail, v, tref0, tref0 + 1e-9, [], a.ns * 1e-9, rec_path, vecs, o), tref0), vi, "loop_tf")
        rec = lm.read_record(open(rec_path).read())
        half = rec["v(xtop.vddd)"] / 2
        h = lm.tone_transfer(lm.rising(rec["time"], rec["v(xtop.refd)"], half),
                             lm.rising(rec["time"], rec["v(xtop.fb)"], half),
                             loop.PERIOD, TONES, T_FROM, a.ns * 1e-9 - loop.PERIOD)
        hm = model_h(a.band, vi)
    except sim.SimError as e:
        print(e, file=sys.stderr)
        return 1
    print(f"tf_f_free_ghz = {f / 1e9:.6g}")
    for fr in TONES:
        m = int(fr / 1e6)
        for who, x in (("", h[fr]), ("model_", hm[fr])):
            print(f"tf_{who}h{m}_db = {20 * np.log10(abs(x)):.4g}")
            print(f"tf_{who}h{m}_deg = {np.degrees(np.angle(x)):.4g}")
    sim.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())

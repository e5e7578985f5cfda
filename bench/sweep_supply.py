#!/usr/bin/env python3
"""usage: python3 bench/sweep_supply.py --corner C [--loop-tone MHZ ... [--periods K] [--reuse-floor | --reread]] [--figures-of JSON]

20 mV peak-to-peak on vdda at each of the model's tones, at one corner. The block groups that
feed the supply model run here (model.run.run_groups, no cache); the model then gives, by tone,
the supply-induced jitter worst over bands and vi and each path's share there, and the sampling
edge's shift per volt of vdda through ldo_v (the model's outbuf path: outbuf's push times vddv's
ripple per volt of vdda). With --loop-tone the whole transistor loop runs started in lock
(bench/loop.py's band choice and bisection) without ripple and with each tone, from the same
start. The edges of a tone's run less those of the run without ripple, read by coherent detection
over whole tone periods (bench/tonemeas.py), give the VCO output's, the feedback's and the
sampling edge's displacement, against the model's at the same tone. --reuse-floor runs only the
tones, against the last run without ripple; --reread reads the last records again. --figures-of
takes the block figures and the VCO's fits that an earlier run at the corner wrote (its
sweep.json) instead of running the groups, and names that run.

Everything goes to build/sweep/C/: sweep.json (the tables, the runs' commit, command, times and
cost) and the records (never committed). Exits 1 when a run or a figure fails.
"""
import argparse
import concurrent.futures as cf
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import loop  # noqa: E402
import loopmeas as lm  # noqa: E402
import sim  # noqa: E402
import tonemeas  # noqa: E402
import vco  # noqa: E402
from model import loop as L  # noqa: E402
from model import params as P  # noqa: E402
from model import run as MR  # noqa: E402
from model import supply as S  # noqa: E402

# the groups that the supply model reads (the noise group feeds rj only)
GROUPS = ("vco", "divider", "pump", "supply", "io_blocks", "paths")

# the transistor tone
RIPPLE_START_CYCLES = 10   # reference cycles after the first edge: the pumps are on, the start done
SETTLE_NS = 100.0          # after the tone starts: 2.5 times 1/(2 pi f_c) at f_c 4 MHz
VECS = ("v(xtop.refd) v(xtop.fb) v(xtop.outp) v(xtop.outn) v(xtop.sgp) v(xtop.sgvb) v(xtop.vddd) "
        "v(xtop.vddv) v(xtop.vp) v(xtop.vi) v(vdda)")
CODE_LINE = re.compile(r"^v([bt][0-9]) ([bt][0-9]) 0 \{vdd\*(.+)\}$", re.M)


def out_dir(corner):
    d = os.path.join(sim.ROOT, "build/sweep", corner)
    os.makedirs(d, exist_ok=True)
    return d


def block_figures():
    figs, errors = MR.run_groups(GROUPS)
    if errors:
        raise sim.SimError("; ".join(errors))
    return figs


def worst_op(rows):
    """(op, displacements, rms) of the worst rms among rows; ties keep the first."""
    return P.worst(rows, key=lambda r: r[2])


def sweep_rows(p, figs, ops):
    """One row a tone: sij (fs rms) worst over ops, where, and each path's share there (fs rms)."""
    sens, ripple = S.inputs(figs)
    out = []
    for t in S.TONES_MHZ:
        op, d, total = worst_op([(op, d, S.rms_total(d)) for op in ops
                                 for d in [S.displacements(p, sens, ripple, op, t)]])
        out.append({"tone_mhz": t, "sij_fs": total * 1e15, "code": op.code, "vi": op.vi,
                    "paths_fs": {k: abs(d[k]) / math.sqrt(2) * 1e15 for k in S.PATHS}})
    return out


def dr7_rows(p, figs, op):
    """The sampling edge's shift per volt of vdda by tone (ps/V, degrees; positive: later), the
    model's outbuf path: outbuf's push by vddv (bench/io_blocks.py, fs/mV) times vddv's ripple per
    volt of vdda, and its push by its bias current (ps/uA) times that current's ripple from
    bias_cgm (uA/V); the push read at S.PUSH_TONES_MHZ, interpolated between."""
    sens, ripple = S.inputs(figs)
    out = []
    for t in S.TONES_MHZ:
        p_v, p_b = S.outbuf_push(sens, t)
        y = S.phasor(sens, f"outbuf_ib_vdda_{t}mhz")
        m = S.displacements(p, sens, ripple, op, t)["outbuf"] / (S.RIPPLE_PP_V / 2)
        out.append({"tone_mhz": t, "measured": t in S.PUSH_TONES_MHZ,
                    "push_vddv": cx(p_v * 1e12), "vddv_per_vdda": abs(ripple["vddv"][t]),
                    "via_vddv": cx(p_v * ripple["vddv"][t] * 1e12), "ib_per_vdda": cx(y),
                    "push_ib": cx(p_b / (y * 1e-6) * 1e6), "via_bias": cx(p_b * 1e12),
                    "model": cx(m * 1e12), "rms_fs": abs(m) * S.RIPPLE_PP_V / 2 / math.sqrt(2) * 1e15})
    return out


# ---------------------------------------------------------------- the transistor tone

def tone_deck(text, ripple, f, t_rip):
    """The whole loop deck with the bank and tail codes at vdda levels (the logic's outputs ride
    vdda), and with the tone on vdda from t_rip (ripple) or without it."""
    text, n = CODE_LINE.subn(lambda m: f"e{m.group(1)} {m.group(2)} 0 vdda 0 {{{m.group(3)}}}", text)
    if n != 12:
        raise sim.SimError(f"loop.sp: {n} code sources found, 12 expected")
    if ripple:
        a = S.RIPPLE_PP_V / 2
        text, n = re.subn(r"^vdda vdda 0 \{vdd\}$", f"vdda vdda 0 sin({{vdd}} {a:g} {f:g} {t_rip:.6g} 0 0)",
                          text, flags=re.M)
        if n != 1:
            raise sim.SimError(f"loop.sp: {n} vdda sources found, 1 expected")
    return text


def loop_start(figs, tones_hz, periods):
    """The runs' common start: band and vi bisected, the reference's first edge, the tone's start,
    the read window's start and the run's end for the slowest tone."""
    c0 = sim.cpu_seconds()
    code, tcode, vi0, ki, first, ratio = loop.whole_band(figs)
    code, tcode, vi, fv, fb, runs = loop.bisect_bands(code, tcode, vi0, ki, first)
    t_fb = [t for t in fb if t > loop.W_FIRST_NS * 1e-9]
    if not t_fb:
        raise sim.SimError("bisection: no feedback edge to start the reference on")
    tref0 = t_fb[0] - figs["refbuf_delay_ps"] * 1e-12
    t_rip = tref0 + RIPPLE_START_CYCLES * loop.PERIOD
    t0 = t_rip + SETTLE_NS * 1e-9
    return {"band": code, "tail": tcode, "vi": vi, "f_bisect_ghz": fv / 1e9, "bisect_runs": runs + 1,
            "vco_vs_bench": ratio, "tref0_s": tref0, "t_rip_s": t_rip, "t0_s": t0,
            "t_stop_s": t0 + periods / min(tones_hz) + 1e-9, "periods": periods,
            "cpu_bisect_min": (sim.cpu_seconds() - c0) / 60}


def record(d, tone_hz):
    return os.path.join(d, "tone_floor.txt" if tone_hz is None else f"tone_{tone_hz / 1e6:g}mhz_ripple.txt")


def loop_tone_runs(st, tones_hz, periods, d, floor=True):
    """The whole-loop runs from the start st, on THULC8_JOBS workers: without ripple (floor) and
    with each tone; each stops where its window of whole periods ends. Returns their CPU-minutes."""
    def make(f):
        t_stop = st["t_stop_s"] if f is None else st["t0_s"] + periods / f + 1e-9
        return lambda v, o: tone_deck(loop.whole_text(st["band"], st["tail"], v, st["tref0_s"], st["tref0_s"] + 1e-9,
                                                      [], t_stop, record(d, f), VECS, o), f is not None, f, st["t_rip_s"])
    c0 = sim.cpu_seconds()
    todo = ([None] if floor else []) + list(tones_hz)
    # each run's operating point as the loop bench finds it (loop.OP_TRIES: vi nudged, options);
    # runs against an earlier floor take only the try that the floor took
    tries = [tuple(st["op_try"])] if "op_try" in st else loop.OP_TRIES
    with cf.ThreadPoolExecutor(max_workers=min(len(todo), sim.jobs())) as ex:
        fu = {f: ex.submit(sim.run_clean, lambda dvi, o, f=f: make(f)(st["vi"] + dvi, o),
                           f"sweep_tone_{'floor' if f is None else f'{f / 1e6:g}mhz'}", tries, 4 * 3600)
              for f in todo}
        got = {f: tuple(fu[f].result()[0]) for f in fu}
    if len(set(got.values())) != 1:
        raise sim.SimError(f"the runs found their operating points by different tries ({got}): not the same start")
    st["op_try"] = list(next(iter(got.values())))
    st["vi_run"] = st["vi"] + st["op_try"][0]
    return (sim.cpu_seconds() - c0) / 60


def edges(rec, t0, t1):
    """Rising edges of the VCO output, the feedback and the sampler's gate within [t0, t1]."""
    t = rec["time"]
    m = (t >= t0) & (t <= t1)
    level = float(np.mean(rec["v(xtop.sgvb)"][m]))
    out = {"vco": lm.rising(t, rec["v(xtop.outp)"] - rec["v(xtop.outn)"], 0.0),
           "fb": lm.rising(t, rec["v(xtop.fb)"], rec["v(xtop.vddd)"] / 2),
           "sample": lm.rising(t, rec["v(xtop.sgp)"], level)}
    return {k: v[(v >= t0) & (v <= t1)] for k, v in out.items()}


TRENDS = (0, 1, 2, 3)      # the orders of the trend read beside the tone: the figure's spread


def loop_tone_read(st, f, periods, d):
    """Each edge's displacement phasor (s, peak) at tone f with a quadratic trend beside it, and
    with each order in TRENDS; from the ripple run, vdda's phasor (V, peak) and vddv's."""
    t0 = st["t0_s"]
    t1 = t0 + periods / f
    recs = {k: lm.read_record(open(record(d, g)).read()) for k, g in (("ripple", f), ("floor", None))}
    er, ef = edges(recs["ripple"], t0 - 1e-9, t1 + 0.5e-9), edges(recs["floor"], t0 - 1e-9, t1 + 0.5e-9)
    out, trends = {}, {}
    for k in ("vco", "fb", "sample"):
        tb, dt = tonemeas.shift(er[k], ef[k])
        out[k] = tonemeas.phasor(tb, dt, f, t0, periods)
        trends[k] = [tonemeas.phasor(tb, dt, f, t0, periods, order=n) for n in TRENDS]
    out["trends"] = trends
    r = recs["ripple"]
    out["vdda"] = tonemeas.phasor(r["time"], r["v(vdda)"], f, t0, periods, order=0)
    out["vddv"] = tonemeas.phasor(r["time"], r["v(xtop.vddv)"], f, t0, periods)
    return out


def model_at(p, figs, op, f_mhz):
    """The model's displacement phasors (s, peak) at f and op: each path, and the sums the
    loop's three edges see (the output without outbuf; the sampling edge with it), with the
    detector's path in its worse sign."""
    sens, ripple = S.inputs(figs)
    if f_mhz not in S.TONES_MHZ:
        raise sim.SimError(f"the model has no paths at {f_mhz} MHz (its tones: {S.TONES_MHZ})")
    d = S.displacements(p, sens, ripple, op, f_mhz)
    rest = sum(v for k, v in d.items() if k not in ("pfd", "outbuf"))
    out_sum = max((rest + d["pfd"], rest - d["pfd"]), key=abs)
    return d, out_sum, out_sum + d["outbuf"]


def cx(z):
    return {"mag": abs(z), "deg": math.degrees(np.angle(z))}


def main():
    ap = argparse.ArgumentParser(description="supply sweeps at one corner")
    ap.add_argument("--corner", required=True, choices=sorted(sim.CORNERS))
    ap.add_argument("--loop-tone", type=float, nargs="+", help="MHz: tones through the whole transistor loop")
    ap.add_argument("--periods", type=int, default=1)
    ap.add_argument("--reread", action="store_true", help="read the records of the last runs again")
    ap.add_argument("--figures-of", metavar="JSON", help="the block figures of an earlier run's sweep.json")
    ap.add_argument("--reuse-floor", action="store_true", help="run the tones alone against the last floor run")
    a = ap.parse_args()
    os.environ["THULC8_CORNER"] = a.corner
    d = out_dir(a.corner)
    path = os.path.join(d, "sweep.json")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sim.ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = bool(subprocess.run(["git", "status", "--porcelain", "--", "bench", "model", "spice", "xschem",
                                 "layout"], cwd=sim.ROOT, capture_output=True, text=True).stdout.strip())
    res = {"corner": a.corner, "commit": commit + ("+" if dirty else ""), "command": " ".join(sys.argv),
           "start_utc": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    c0 = sim.cpu_seconds()
    try:
        if a.figures_of:
            got = json.load(open(a.figures_of))
            if got.get("corner") != a.corner or "figures" not in got or "vco_fits" not in got:
                raise sim.SimError(f"{a.figures_of}: no block figures or VCO fits at {a.corner}")
            figs = got["figures"]
            vco._state["fits"] = {float(vi): (a_, np.asarray(w), q) for vi, (a_, w, q) in got["vco_fits"].items()}
            res["figures_run"] = {k: got[k] for k in ("commit", "command", "start_utc", "end_utc", "model_cpu_min")}
        else:
            figs = block_figures()
        res["figures"] = figs
        res["vco_fits"] = {f"{vi:g}": [a_, list(w), q] for vi, (a_, w, q) in vco._state["fits"].items()}
        p = P.from_figures(figs)
        ops = L.operating_points(p)
        res["model_cpu_min"] = (sim.cpu_seconds() - c0) / 60
        res["sweep"] = sweep_rows(p, figs, ops)
        res["dr7"] = dr7_rows(p, figs, ops[0])
        res["pending_paths"] = dict(S.PENDING)
        if a.loop_tone:
            tones = [t * 1e6 for t in a.loop_tone]
            old = json.load(open(path)) if (a.reread or a.reuse_floor) else {}
            now = lambda: time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())  # noqa: E731
            if a.reread or a.reuse_floor:
                st = old["loop_start"]
            else:
                st = loop_start(figs, tones, a.periods)
            res["loop_start"] = st
            res["loop"] = {k: v for k, v in old.get("loop", {}).items() if float(k) * 1e6 not in tones}
            key = lambda f: f"{f / 1e6:g}"  # noqa: E731
            # with --reuse-floor a tone already recorded against this floor is read, not run again
            done = [f for f in tones if (a.reread or a.reuse_floor) and "run" in old.get("loop", {}).get(key(f), {})
                    and os.path.exists(record(d, f))]
            todo = [] if a.reread else [f for f in tones if f not in done]
            if a.reread and len(done) < len(tones):
                raise sim.SimError("--reread: a tone has no record of an earlier run")
            if a.reuse_floor and todo and st["t0_s"] + a.periods / min(todo) + 1e-9 > st["t_stop_s"] + 1e-15:
                raise sim.SimError("the run without ripple ends before the slowest tone's window")
            if todo:
                t_run = now()
                cpu = loop_tone_runs(st, todo, a.periods, d, floor=not a.reuse_floor)
                run = {"commit": res["commit"], "command": res["command"], "utc": f"{t_run} to {now()[11:]}",
                       "cpu_min": cpu, "runs": len(todo) + (0 if a.reuse_floor else 1)}
                if not a.reuse_floor:
                    st["floor_run"] = run
            for f in tones:
                lp = {"tone_mhz": f / 1e6, "run": old["loop"][key(f)]["run"] if f in done else run,
                      "periods": old["loop"][key(f)].get("periods", st["periods"]) if f in done else a.periods}
                meas = loop_tone_read(st, f, lp["periods"], d)
                vdda = meas.pop("vdda")
                lp["trend_orders"] = list(TRENDS)
                lp["trend_spread_s_per_v"] = {k: [cx(z / vdda) for z in v] for k, v in meas.pop("trends").items()}
                lp["vdda_peak_v"] = cx(vdda)
                lp["vddv_per_vdda"] = cx(meas.pop("vddv") / vdda)
                # the model's phasors are per the vdda phasor A (real, cos); the run's vdda is its own
                per_v = {k: v / vdda for k, v in meas.items()}
                per_v["sample_less_vco"] = per_v["sample"] - per_v["vco"]     # outbuf's own push (DR-7)
                lp["measured_s_per_v"] = {k: cx(v) for k, v in per_v.items()}
                a_pk = S.RIPPLE_PP_V / 2
                lp["measured_rms_fs"] = {k: abs(v) * a_pk / math.sqrt(2) * 1e15 for k, v in per_v.items()}
                for name, op in (("model_8ghz", L.operating_point(p, int(figs["vco_mid_code"]),
                                                                   loop.vi_for(figs, loop.F_TARGET))),
                                 ("model_loop_band", L.operating_point(p, st["band"], st["vi_run"]))):
                    dd, out_sum, samp = model_at(p, figs, op, int(round(f / 1e6)))
                    lp[name] = {
                        "code": op.code, "vi": op.vi, "f_vco_ghz": op.f_vco / 1e9,
                        "paths_rms_fs": {k: abs(v) / math.sqrt(2) * 1e15 for k, v in dd.items()},
                        "output_s_per_v": cx(out_sum / a_pk), "sample_s_per_v": cx(samp / a_pk),
                        "sample_less_vco_s_per_v": cx(dd["outbuf"] / a_pk),
                        "sample_less_vco_rms_fs": abs(dd["outbuf"]) / math.sqrt(2) * 1e15,
                        "output_rms_fs": abs(out_sum) / math.sqrt(2) * 1e15,
                        "sample_rms_fs": abs(samp) / math.sqrt(2) * 1e15}
                res["loop"][key(f)] = lp
    except (sim.SimError, P.ModelError, P.MissingFigure, KeyError, ValueError) as e:
        res["error"] = f"{type(e).__name__}: {e}"
        print(f"sweep_supply: {res['error']}", file=sys.stderr)
    res["cpu_min"] = (sim.cpu_seconds() - c0) / 60
    res["end_utc"] = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    with open(path, "w") as f:
        json.dump(res, f, indent=1, default=float)
    print(json.dumps(res, indent=1, default=float))
    return 1 if "error" in res else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The cold-start bench (bench/decks/coldstart.sp) and the reading of its waveforms.

The deck starts from every node at 0 V, ramps vdda and drives the sequencer's enables in their
order; it writes the logic signals at the simulator's own time points (cs_logic.txt) and the
analog nodes on a 0.5 ns grid (cs_analog.txt), and echoes each node's final value (the operating
point of the end state) on lines "cs_final name value ...". This module reads them:

    settle_time     last time a trace is outside a band about its final value
    crossings       times a trace crosses a threshold, each direction
    glitches        crossings beyond the single final rise of a status signal
    clock_mhz       a clock's frequency over a window, from its rising edges
    figures         the cold-start figures at the corner in force (runs the deck)

Times: cs_ready_us and cs_search_start_us count from the start of the vdda ramp; the settling
figures (cs_vref_settle_us, cs_vmid_settle_us, cs_rails_settle_us) and the *_seq_us figures count
from the sequencer's start (en_bias rising, the power-on reset's release), the moment the plan's
"rails and refs 2 us" budget starts from (DR-2).

    python3 bench/coldstart.py [--corner tt|slow|fast]
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks", "coldstart.sp")

# what "settled" means (DR-2 and the search): vref within 1 % of its final value, vmid within
# 5 mV, each rail within 1 %, each varactor's gate-to-control bias and the tail mirror's gate
# within 5 mV: with K_p + K_i ~ 0.9 GHz/V that is 4.5 MHz, 0.06 %, a thirteenth of the search's
# count (0.78 %), and it decays with the gates' 7 us bias RC once byp opens
VREF_TOL = 0.01
VMID_TOL_V = 0.005
RAIL_TOL = 0.01
GATE_TOL_V = 0.005
# the gate error is read this long after byp opens: the switches' charge is in, the 7 us bias
# RC has not yet moved it
GATE_READ_DELAY_S = 50e-9
GATES = ["xvp.gp", "xvp.gn", "xvi.gp", "xvi.gn", "xts.g"]


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("a trace needs equal, one-dimensional time and value arrays of 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("trace time does not rise")
    return t, v


def settle_time(t, v, final, tol, t0=0.0):
    """Last time after t0 at which |v - final| > tol, less t0: the settling time. A trace that is
    outside the band at its last point has not settled: its whole length (t[-1] - t0) is returned,
    which fails any limit shorter than the run. The band edge is interpolated linearly."""
    t, v = _check_trace(t, v)
    if not (tol > 0):
        raise ValueError("tolerance must be positive")
    e = np.abs(v - final) - tol
    k = t >= t0
    if not np.any(k):
        raise ValueError("t0 lies after the trace")
    t, e = t[k], e[k]
    out = np.nonzero(e > 0)[0]
    if len(out) == 0:
        return 0.0
    i = out[-1]
    if i == len(t) - 1:
        return t[-1] - t0
    # e goes from > 0 at i to <= 0 at i + 1
    tc = t[i] + (t[i + 1] - t[i]) * e[i] / (e[i] - e[i + 1])
    return tc - t0


def crossings(t, v, thr):
    """(rising, falling): the times at which v crosses thr upwards and downwards (linear
    interpolation between points). A point exactly on thr counts with the side it leaves to."""
    t, v = _check_trace(t, v)
    above = v > thr
    idx = np.nonzero(above[1:] != above[:-1])[0]
    rise, fall = [], []
    for i in idx:
        tc = t[i] + (t[i + 1] - t[i]) * (thr - v[i]) / (v[i + 1] - v[i])
        (rise if above[i + 1] else fall).append(tc)
    return rise, fall


def glitches(t, v, thr):
    """Crossings of thr beyond the single final rise of a status signal that should rise once and
    stay high: 0 for a clean signal; a signal that ends low has no final rise, so every crossing
    of it counts."""
    rise, fall = crossings(t, v, thr)
    n = len(rise) + len(fall)
    return n - 1 if np.asarray(v)[-1] > thr else n


def clock_mhz(t, v, thr, t_a, t_b, period_s):
    """Frequency of a clock over the window [t_a, t_b], in MHz, from its rising edges. When the
    edges cover the window (the first and the last within 1.5 expected periods of its ends and no
    gap longer than 1.5 periods) it is (n - 1) over the time from the first to the last edge;
    otherwise the clock stopped or skipped, and the cycles it did make are counted over the whole
    window, which reads low."""
    rise, _ = crossings(t, v, thr)
    e = np.array([x for x in rise if t_a <= x <= t_b])
    if len(e) < 2:
        return 0.0
    gaps = np.diff(e)
    covered = (e[0] - t_a <= 1.5 * period_s and t_b - e[-1] <= 1.5 * period_s
               and gaps.max() <= 1.5 * period_s)
    span = (e[-1] - e[0]) if covered else (t_b - t_a)
    return (len(e) - 1) / span / 1e6


def worst_gate_error(values, finals):
    """The largest |value - final| over the gates (dicts by gate name), with its gate."""
    if set(values) != set(finals) or not values:
        raise ValueError("gate values and finals must name the same gates")
    name = max(values, key=lambda g: abs(values[g] - finals[g]))
    return abs(values[name] - finals[name]), name


def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames: a header of vector names, then
    one row of numbers a time point. Returns {name: array} with names lower-case, v() dropped; of
    rows with the same printed time only the last is kept."""
    with open(path) as f:
        head = f.readline().split()
        rows = [l.split() for l in f if l.strip()]
    if not head or head[0] != "time":
        raise ValueError(f"{path}: no header of vector names")
    try:
        a = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a row that is not numbers")
    if a.ndim != 2 or a.shape[1] != len(head) or len(a) < 2:
        raise ValueError(f"{path}: rows do not match the header")
    # the time is printed to the deck's digits: two of the simulator's points closer than that
    # print as one time, and the later row stands
    a = a[np.append(a[1:, 0] != a[:-1, 0], True)]
    names = [re.sub(r"^v\((.*)\)$", r"\1", h).lower() for h in head]
    return {n: a[:, i] for i, n in enumerate(names)}


def read_finals(log):
    """The echoed 'cs_final name value ...' lines: {name: value}."""
    out = {}
    for line in log.splitlines():
        if line.startswith("cs_final"):
            f = line.split()[1:]
            if len(f) % 2:
                raise ValueError(f"unparsed line: {line}")
            for k in range(0, len(f), 2):
                out[f[k].lower()] = float(f[k + 1])
    return out


def measure(logic, analog, finals, vdd):
    """The figures from the two tables and the final values (all in SI units inside)."""
    thr = vdd / 2
    need = ["vref", "vmid", "vbv", "vddv", "vddd", "gvpp", "gvpn", "gvip", "gvin", "gts"]
    missing = [n for n in need if n not in finals]
    if missing:
        raise ValueError(f"final values missing: {missing}")
    tl, ta = logic["time"], analog["time"]
    # the sequencer's start (en_bias) and the search's (byp opens)
    t_seq = crossings(tl, logic["en_bias"], thr)[0]
    t_open = crossings(tl, logic["byp"], thr)[1]
    if len(t_seq) != 1 or len(t_open) != 1:
        raise ValueError("en_bias must rise once and byp fall once")
    t_seq, t_open = t_seq[0], t_open[0]
    f = {}
    f["cs_seq_start_us"] = t_seq * 1e6
    f["cs_byp_open_us"] = t_open * 1e6
    f["cs_vref_settle_us"] = settle_time(ta, analog["vref"], finals["vref"],
                                         VREF_TOL * finals["vref"], t_seq) * 1e6
    f["cs_vmid_settle_us"] = settle_time(ta, analog["vmid"], finals["vmid"], VMID_TOL_V, t_seq) * 1e6
    rails = [settle_time(ta, analog[r], finals[r], RAIL_TOL * finals[r], t_seq) for r in ("vddv", "vddd")]
    f["cs_rails_settle_us"] = max(rails) * 1e6
    f["cs_rail_max_v"] = float(max(np.max(analog["vddv"]), np.max(analog["vddd"])))
    # status signals: clean, and when all are high for good
    st = ["pgood_v", "pgood_d", "refs_ready"]
    f["cs_pgood_glitches"] = float(glitches(tl, logic["pgood_v"], thr) + glitches(tl, logic["pgood_d"], thr))
    f["cs_ready_glitches"] = float(glitches(tl, logic["refs_ready"], thr))
    last_low = []
    for s in st:
        if logic[s][-1] <= thr:
            last_low.append(tl[-1])     # never ready: reads as the run's length
        else:
            r, fl = crossings(tl, logic[s], thr)
            last_low.append(max(r + fl) if r + fl else tl[0])
    t_ready = max(last_low)
    f["cs_ready_us"] = t_ready * 1e6
    f["cs_ready_seq_us"] = (t_ready - t_seq) * 1e6
    # the schedule keeps the sequencer's handshake: the rails are enabled only after refs_ready
    # rose (>= 0 when it did)
    t_rails = crossings(tl, logic["en_ldo_v"], thr)[0]
    ready_rise = crossings(tl, logic["refs_ready"], thr)[0]
    if len(t_rails) != 1:
        raise ValueError("en_ldo_v must rise once")
    f["cs_rails_wait_us"] = ((t_rails[0] - ready_rise[0]) if ready_rise else -1.0) * 1e6
    # gates: settled (within GATE_TOL_V) while byp is closed, and their error when it opens. A
    # varactor's capacitance follows its gate less its control (vp, vi, both at vmid until the
    # search closes the loop), so its gate is read against vmid; the tail mirror's gate against
    # vss. The absolute gate voltages are printed too (cs_gate_abs_err_mv).
    keys = dict(zip(GATES, ["gvpp", "gvpn", "gvip", "gvin", "gts"]))
    ref = {g: (analog["vmid"], finals["vmid"]) if g != "xts.g" else (0.0 * ta, 0.0) for g in GATES}
    bias = {g: analog[g] - ref[g][0] for g in GATES}
    bias_final = {g: finals[keys[g]] - ref[g][1] for g in GATES}
    before = ta <= t_open
    gate_settle = [settle_time(ta[before], bias[g][before], bias_final[g], GATE_TOL_V, t_seq)
                   for g in GATES]
    f["cs_gate_settle_seq_us"] = max(gate_settle) * 1e6
    t_read = t_open + GATE_READ_DELAY_S
    if t_read > ta[-1]:
        raise ValueError("the run ends before the gates can be read after byp opens")
    vals = {g: float(np.interp(t_read, ta, bias[g])) for g in GATES}
    f["cs_gate_err_mv"] = worst_gate_error(vals, bias_final)[0] * 1e3
    # and the worst over the rest of the run (the search's first half microsecond): with byp open
    # the gates float on their MOhm bias, so the tank's rail (vddv, which follows vref as it
    # finishes settling) moves them through the coupling capacitors, and byp's own edge kicks vbv
    after = ta >= t_read
    f["cs_gate_drift_mv"] = max(float(np.max(np.abs(bias[g][after] - bias_final[g]))) for g in GATES) * 1e3
    vals = {g: float(np.interp(t_read, ta, analog[g])) for g in GATES}
    f["cs_gate_abs_err_mv"] = worst_gate_error(vals, {g: finals[keys[g]] for g in GATES})[0] * 1e3
    # the search may start once every one of these holds (times from the sequencer's start)
    t_may = t_seq + max(f["cs_vref_settle_us"], f["cs_vmid_settle_us"], f["cs_rails_settle_us"],
                        f["cs_gate_settle_seq_us"]) * 1e-6
    t_may = max(t_may, t_ready)
    f["cs_search_start_us"] = t_may * 1e6
    f["cs_search_start_seq_us"] = (t_may - t_seq) * 1e6
    f["cs_search_margin_us"] = (t_open - t_may) * 1e6
    # the logic clock from vdda alone: over the reference's burst, from the sequencer's start
    ref_rise, _ = crossings(tl, logic["ref"], 0.6)
    if len(ref_rise) < 3:
        raise ValueError("the reference never ran")
    t_b = ref_rise[-1]
    f["cs_clk_mhz"] = clock_mhz(tl, logic["clk"], thr, t_seq, t_b, 2 * np.median(np.diff(ref_rise)))
    win = (tl >= t_seq) & (tl <= t_b)
    f["cs_clk_vddd_max_mv"] = float(np.max(logic["vddd"][win])) * 1e3
    return f


def figures():
    """Run the cold-start deck at the corner in force and read it. Raises sim.SimError when the
    simulation fails or a table cannot be read."""
    c = sim.corner()
    d = sim.workdir("coldstart_data")
    text = open(DECK).read()
    for name in ("cs_logic.txt", "cs_analog.txt"):
        text = text.replace(f"wrdata {name}", f"wrdata {os.path.join(d, name)}")
    _, log = sim.run(text, "coldstart")
    try:
        logic = read_table(os.path.join(d, "cs_logic.txt"))
        analog = read_table(os.path.join(d, "cs_analog.txt"))
        return measure(logic, analog, read_finals(log), c["vdd"])
    except (OSError, ValueError, KeyError) as e:
        raise sim.SimError(f"coldstart: {e}")


def main():
    return sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())

"""Measurement of a closed loop from its waveform record, shared by the loop benches.

A record is what ngspice's `wrdata` writes with `set wr_singlescale` and `set wr_vecnames`: a
header line of names (time first), then one line of numbers a time point. read_record() refuses
a record with a short, long or non-numeric line, or with time going back.

Edges are rising crossings of a threshold, placed by linear interpolation between points. At each
reference edge the nearest feedback edge within half a reference period gives the edge error
fb - ref (positive: fb lags, so UP is wider and vi rises). The figures:
  settled_phase_ps     mean |fb - ref| over the window (the specification's loop_lock)
  settle_halves_ps     |mean error of the window's first half - of its second half|
  settle_vi_slope_mv   |least-squares slope of vi at the reference edges|, mV a cycle
  settle_vp_dev_mv     greatest |vp at an edge - vp's final value| (mean of the window's last 5)
  settle_vp_ripple_mv  least peak-to-peak of vp within one cycle of the window
  count errors         feedback cycles whose VCO count (rising zero crossings of outp - outn
                       between successive fb edges) is not N
  vi slope ratio       least-squares slope of vi's change over each cycle against I_i e / C_int
  step error           largest |response - model| after a reference phase step, % of the step
"""
import math

import numpy as np

import sim


def read_record(text):
    """{name: array} from a wrdata record (text). Any malformed line fails."""
    lines = [l for l in text.splitlines() if l.strip()]
    if len(lines) < 3:
        raise sim.SimError("record: fewer than two data lines")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise sim.SimError(f"record: header does not start with time: {lines[0][:60]!r}")
    rows = []
    for n, l in enumerate(lines[1:], 2):
        f = l.split()
        if len(f) != len(names):
            raise sim.SimError(f"record line {n}: {len(f)} fields, {len(names)} expected")
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            raise sim.SimError(f"record line {n}: not a number: {l[:60]!r}")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise sim.SimError("record: a value is not finite")
    d = np.diff(a[:, 0])
    if np.any(d < 0):
        raise sim.SimError("record: time goes back")
    a = a[np.concatenate([d > 0, [True]])]      # ngspice may repeat a time point: keep the last
    return {k: a[:, i] for i, k in enumerate(names)}


def record_control(t_stop, t_max, vecs, path, options=""):
    """The .control section of a loop deck: one transient (trap, steps of at most t_max) that
    writes the vectors vecs to the record at path."""
    return f"""
.options method=trap {options}
.control
set num_threads=1
save {vecs}
tran {t_max} {t_stop} 0 {t_max}
set wr_singlescale
set wr_vecnames
wrdata {path} {vecs}
.endc
.end
"""


def rising(t, v, th):
    """Times where v rises through th (th a number or an array like v)."""
    d = v - th
    i = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    return t[i] - d[i] * (t[i + 1] - t[i]) / (d[i + 1] - d[i])


def at(t, v, times):
    return np.interp(times, t, v)


def edge_errors(t_ref, t_fb, period):
    """[(k, t_ref, err)] with err = nearest fb edge - ref edge (s), nan where no fb edge lies
    within half a period of the reference edge."""
    out = []
    for k, tr in enumerate(t_ref, 1):
        j = np.searchsorted(t_fb, tr)
        cand = [t_fb[i] - tr for i in (j - 1, j) if 0 <= i < len(t_fb)]
        e = min(cand, key=abs) if cand else math.nan
        out.append((k, tr, e if abs(e) < period / 2 else math.nan))
    return out


def mean_over(t, v, t0, t1):
    """v's mean over t0..t1 (trapezoids between the record's points, ends interpolated)."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    vv = np.concatenate([at(t, v, [t0]), v[m], at(t, v, [t1])])
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def cycles(rec, period, ref="refd", fb="fb", vp="vp", vi="vi", vdd="vddd", t_from=0.0, window=0.0):
    """Per reference cycle from t_from: (k, t_ref_s, err_s, vp, vi, vp_pp). vp and vi are read half
    a period after the reference edge, where the pumps are quiet (so a cycle's pump charge lies
    between one row's vi and the next's), as their means over window (s) centred there: a whole
    number of VCO cycles takes out the tank's ripple, which a point would alias (0: the point);
    vp_pp is vp's peak-to-peak from this reference edge to the next (nan on the last).
    Thresholds: half the rail (vdd's record, else 0.5 V)."""
    t = rec["time"]
    th = rec[vdd] / 2 if vdd in rec else 0.5
    tr = rising(t, rec[ref], th)
    tr = tr[tr >= t_from]
    tf = rising(t, rec[fb], th)
    rows = []
    for (k, t0, e), t1 in zip(edge_errors(tr, tf, period), list(tr[1:]) + [math.nan]):
        if math.isnan(t1):
            pp = math.nan
        else:
            m = (t >= t0) & (t <= t1)
            seg = np.concatenate([at(t, rec[vp], [t0, t1]), rec[vp][m]])
            pp = float(seg.max() - seg.min())
        tm = t0 + period / 2
        if tm + window / 2 > t[-1]:
            break
        if window > 0:
            a, b = tm - window / 2, tm + window / 2
            rows.append((k, t0, e, mean_over(t, rec[vp], a, b), mean_over(t, rec[vi], a, b), pp))
        else:
            rows.append((k, t0, e, float(at(t, rec[vp], tm)), float(at(t, rec[vi], tm)), pp))
    return rows


ROWS_HEAD = "cycle, t_ref_ns, fb_minus_ref_ps, vp_v, vi_v, vp_pp_mv"


def rows_text(rows, what):
    """The per-cycle table of cycles() as CSV text (ns, ps, V, mV), with a comment line first."""
    out = [f"# {what}: {ROWS_HEAD}"]
    for k, tr, e, vp, vi, pp in rows:
        out.append(f"{k},{tr * 1e9:.6f},{e * 1e12:.4f},{vp:.6f},{vi:.6f},{pp * 1e3:.4f}")
    return "\n".join(out) + "\n"


def read_rows(text):
    """The rows of a table written by rows_text() (seconds and volts); a malformed line fails."""
    rows = []
    for n, l in enumerate(text.splitlines(), 1):
        if not l.strip() or l.startswith("#"):
            continue
        f = l.split(",")
        if len(f) != 6:
            raise sim.SimError(f"table line {n}: {len(f)} fields, 6 expected")
        try:
            k, tr, e, vp, vi, pp = (float(x) for x in f)
        except ValueError:
            raise sim.SimError(f"table line {n}: not a number: {l[:60]!r}")
        if k != int(k):
            raise sim.SimError(f"table line {n}: cycle {k} is not a whole number")
        rows.append((int(k), tr * 1e-9, e * 1e-12, vp, vi, pp * 1e-3))
    if any(b[0] != a[0] + 1 for a, b in zip(rows, rows[1:])):
        raise sim.SimError("table: cycles are not consecutive")
    return rows


def settling(rows, last=50):
    """The settling judgement over the last `last` cycles of rows (from cycles()); a missing
    feedback edge in the window fails."""
    if len(rows) < last:
        raise sim.SimError(f"only {len(rows)} reference cycles measured, {last} needed")
    w = rows[-last:]
    err = np.array([r[2] for r in w]) * 1e12
    if np.any(np.isnan(err)):
        raise sim.SimError("a feedback edge is missing in the settling window")
    vi = np.array([r[4] for r in w])
    vp = np.array([r[3] for r in w])
    pp = np.array([r[5] for r in w if not math.isnan(r[5])])
    h = last // 2
    slope = np.polyfit(np.arange(last), vi, 1)[0]
    vp_final = vp[-5:].mean()
    dev = float(np.max(np.abs(vp - vp_final)))
    rip = float(pp.min()) if len(pp) else math.nan
    return {
        "settled_phase_ps": float(np.mean(np.abs(err))),
        "settled_phase_signed_ps": float(np.mean(err)),
        "settle_halves_ps": float(abs(err[:h].mean() - err[h:].mean())),
        "settle_vi_slope_mv": float(abs(slope) * 1e3),
        "settle_vp_dev_mv": dev * 1e3,
        "settle_vp_ripple_mv": rip * 1e3,
        "settle_vp_ok": float(dev <= rip),
    }


def supplies(rec, t0, t1, rails=(("vddv", "v(vddv)", "i(vsv)"), ("vddd", "v(vddd)", "i(vsd)"))):
    """Each regulated rail's mean level, peak-to-peak ripple and its regulator's load (mean, least
    and greatest; the sense source's current from rail to load) over t0 to t1, as figures
    settle_<rail>_v, _pp_mv, settle_<rail>_load_ma, _min_ma, _max_ma. A window with fewer than two
    points fails."""
    t = rec["time"]
    w = (t >= t0) & (t <= t1)
    if np.count_nonzero(w) < 2:
        raise sim.SimError(f"supplies: fewer than two points in {t0:.4g} to {t1:.4g} s")
    out = {}
    for name, v, i in rails:
        if v not in rec or i not in rec:
            raise sim.SimError(f"supplies: {v} or {i} not in the record")
        vw, iw = rec[v][w], rec[i][w] * 1e3
        out[f"settle_{name}_v"] = float(vw.mean())
        out[f"settle_{name}_pp_mv"] = float(vw.max() - vw.min()) * 1e3
        out[f"settle_{name}_load_ma"] = float(iw.mean())
        out[f"settle_{name}_load_min_ma"] = float(iw.min())
        out[f"settle_{name}_load_max_ma"] = float(iw.max())
    return out


def vco_counts(t, vd, t_fb):
    """VCO cycles in each feedback cycle, counted in the VCO's own phase: crossing i (the rising
    zero crossings of the VCO's differential output, in order) is phase i, and an fb edge between
    crossings i and i+1 is at phase i + its fraction of that cycle. Each fb edge is given the whole
    cycle number n_k = round(phase - mean fraction), and a feedback cycle holds n_(k+1) - n_k VCO
    cycles. This is the count of crossings between marks half a VCO cycle from the fb edges' mean
    phase, so a few ps of divider-delay jitter cannot move a crossing across a mark (a plain window
    from fb edge to fb edge counts 31 and 33 with no slip when the edges fall on a crossing); a
    divider that slips still shows as 31 or 33. Only fb edges with a crossing on both sides count."""
    c = rising(t, vd, 0.0)
    t_fb = np.asarray([x for x in t_fb if len(c) > 1 and c[0] <= x < c[-1]])
    if len(t_fb) < 2:
        return []
    j = np.searchsorted(c, t_fb, side="right") - 1       # c[j] <= fb < c[j+1]
    frac = (t_fb - c[j]) / (c[j + 1] - c[j])
    mean = (np.angle(np.mean(np.exp(2j * np.pi * frac))) / (2 * np.pi)) % 1.0
    n = np.round(j + frac - mean).astype(int)
    return [int(b - a) for a, b in zip(n[:-1], n[1:])]


def count_errors(counts, n=32):
    """Feedback cycles whose VCO count is not n; no counted cycle at all is an error too."""
    if not counts:
        raise sim.SimError("no whole feedback cycle to count VCO cycles in")
    return sum(1 for c in counts if c != n)


def vi_slope_ratio(rows, ii, cint):
    """Least-squares slope of vi's change over each cycle against the integral pump's prediction
    I_i e / C_int (e the cycle's edge error), with an intercept for the pump's static offset.
    1 is the ideal; a swapped sign reads -1."""
    d, p = [], []
    for a, b in zip(rows[:-1], rows[1:]):
        if math.isnan(b[2]):
            continue
        d.append(b[4] - a[4])          # vi from mid-cycle to mid-cycle: the pump pulse of b's edge
        p.append(ii * b[2] / cint)
    if len(d) < 3:
        raise sim.SimError("fewer than three cycles to fit vi's slope on")
    p = np.array(p)
    if np.ptp(p) <= 0:
        raise sim.SimError("the edge error does not vary: vi's slope ratio is undefined")
    return float(np.polyfit(p, np.array(d), 1)[0])


def shrinks(rows, steps, base):
    """For each reference step (cycle k0 of its first moved edge, its size), |e - base| at the
    last cycle before the next step (or the end) against the first cycle after it. base: the
    error the loop would have had without the steps, a number or a function of the cycle.
    Returns (1 if every step's deviation shrank else 0, the worst ratio last/first)."""
    b = base if callable(base) else (lambda k: base)
    worst = 0.0
    ks = sorted(k for k, _ in steps) + [rows[-1][0] + 1]
    by_k = {r[0]: r for r in rows}
    for k0, k1 in zip(ks[:-1], ks[1:]):
        first, last = by_k.get(k0), by_k.get(k1 - 1)
        if first is None or last is None or math.isnan(first[2]) or math.isnan(last[2]):
            return 0, math.inf
        a, z = abs(first[2] - b(k0)), abs(last[2] - b(k1 - 1))
        worst = max(worst, z / a if a > 0 else math.inf)
    return int(worst < 1.0), worst


def twin_baseline(rows, twin, k_step, tol=0.1e-12):
    """The baseline of a run with reference steps, from its twin run without them: a function of
    the cycle giving the twin's edge error there. The two are the same deck until the first moved
    edge (cycle k_step), so their errors before it must agree within tol (s); a cycle of rows that
    the twin lacks or has no edge in fails."""
    by_k = {r[0]: r[2] for r in twin}
    for r in rows:
        if r[0] not in by_k or math.isnan(by_k[r[0]]):
            raise sim.SimError(f"the twin run has no edge error at cycle {r[0]}")
    before = [abs(r[2] - by_k[r[0]]) for r in rows if r[0] < k_step and not math.isnan(r[2])]
    if not before:
        raise sim.SimError("no cycle before the first step to compare the twin run on")
    if max(before) > tol:
        raise sim.SimError(f"the twin run differs from the run by {max(before) * 1e12:.3f} ps "
                           "before the first step: not the same deck")
    return lambda k: by_k[k]


def trend(rows, k_lo, k_hi):
    """The edge error's straight line over cycles k_lo..k_hi, as a function of the cycle: the
    baseline a loop still finishing its start would have kept without a step."""
    pts = [(r[0], r[2]) for r in rows if k_lo <= r[0] <= k_hi and not math.isnan(r[2])]
    if len(pts) < 3:
        raise sim.SimError(f"fewer than three edge errors in cycles {k_lo}..{k_hi} for the baseline")
    slope, icpt = np.polyfit([k for k, _ in pts], [e for _, e in pts], 1)
    return lambda k: icpt + slope * k


def step_error_pct(t, e, steps, resp):
    """Largest |e - sum over steps of resp(t - t_s, size_s)| as a % of the largest step.
    t: times of the reference edges (s); e: edge errors (s) with the pre-step baseline removed;
    steps: [(t_s, size_s)], t_s the first reference edge after the step, size_s the reference
    edge's delay; resp(taus, size): the model's error (fb - ref) at the array taus >= 0 after a step.
    Only edges from the first step on are compared."""
    t, e = np.asarray(t, dtype=float), np.asarray(e, dtype=float)
    m = (t >= steps[0][0]) & ~np.isnan(e)
    if not np.any(m):
        raise sim.SimError("no reference edge after the step to compare")
    t, e = t[m], e[m]
    model = np.zeros_like(t)
    for ts, size in steps:
        after = t >= ts
        model[after] += resp(t[after] - ts, size)
    big = max(abs(s) for _, s in steps)
    return float(100.0 * np.max(np.abs(e - model)) / big)


def model_in_our_sign(step_response, p, **kw):
    """The model's step response (model.loop.step_response(p, t_s, step_s)) in this module's sign.
    A reference edge delayed by `size` makes fb - ref = -size at once; the model's own sign is read
    from its value just after a step, which must be the full step within 10 % (else this fails)."""
    probe = float(np.ravel(step_response(p, np.array([1e-12]), 1e-10, **kw))[0])
    if not 0.9e-10 <= abs(probe) <= 1.1e-10:
        raise sim.SimError(f"the model's error just after a 100 ps step is {probe * 1e12:.1f} ps, "
                           "not the step: its sign cannot be read")
    sign = -1.0 if probe > 0 else 1.0   # the model's error for a delayed reference, as fb - ref

    def resp(taus, size):
        return sign * np.asarray(step_response(p, np.asarray(taus, dtype=float), size, **kw), dtype=float)
    return resp


def tone_transfer(t_ref, t_fb, period, freqs, t_from, t_to):
    """{f: H(f)} of the closed loop, reference edge phase to feedback edge phase, from edge times
    (s) under a reference phase-modulated at the tones freqs (Hz). Each edge's deviation from a
    uniform grid, over t_from..t_to, is fitted by least squares to an offset, a drift and a cosine
    and a sine at every tone; H is the feedback's phasor over the reference's. Every reference
    edge in the window needs a feedback edge within half a period, and the window at least two
    periods of the lowest tone."""
    t_ref, t_fb = np.asarray(t_ref, dtype=float), np.asarray(t_fb, dtype=float)
    rows = [(tr, e) for _, tr, e in edge_errors(t_ref, t_fb, period) if t_from <= tr <= t_to]
    if len(rows) < 8 or (t_to - t_from) * min(freqs) < 2:
        raise sim.SimError(f"tone transfer: {len(rows)} edges over {(t_to - t_from) * 1e9:.0f} ns, "
                           f"too few for {min(freqs) / 1e6:g} MHz")
    tr = np.array([r[0] for r in rows])
    e = np.array([r[1] for r in rows])
    if np.any(np.isnan(e)):
        raise sim.SimError(f"tone transfer: {int(np.count_nonzero(np.isnan(e)))} reference edges "
                           "without a feedback edge")
    k = np.round((tr - tr[0]) / period)
    grid = tr[0] + k * period
    cols = [np.ones_like(k), k]
    for f in freqs:
        cols += [np.cos(2 * np.pi * f * grid), np.sin(2 * np.pi * f * grid)]
    a = np.column_stack(cols)
    c_ref = np.linalg.lstsq(a, tr - grid, rcond=None)[0]
    c_fb = np.linalg.lstsq(a, tr + e - grid, rcond=None)[0]
    out = {}
    for i, f in enumerate(freqs):
        ref = complex(c_ref[2 + 2 * i], -c_ref[3 + 2 * i])
        if abs(ref) < 1e-13:
            raise sim.SimError(f"tone transfer: no reference modulation at {f / 1e6:g} MHz")
        out[f] = complex(c_fb[2 + 2 * i], -c_fb[3 + 2 * i]) / ref
    return out

"""phasor(t, x, f, t0, periods) and shift(edges, base): a tone in edge displacements.

    shift(edges, base)   each edge of a run less the nearest edge of the run without ripple:
                         (times, displacements), later edges positive
    phasor(...)          the complex peak amplitude P of the tone at f in x(t), read by least
                         squares over whole periods from t0, with a polynomial trend beside it:
                         x(t) = Re(P exp(j 2 pi f (t - t0))) + c0 + c1 u + c2 u^2

A missing, short, unsorted or non-finite input raises sim.SimError.
"""
import math

import numpy as np

import sim


def shift(edges, base):
    """Edges matched to the nearest base edge; an edge without one within a quarter of the base's
    spacing raises (a slipped or missing cycle)."""
    e, b = np.asarray(edges, float), np.asarray(base, float)
    if len(e) < 2 or len(b) < 2:
        raise sim.SimError("shift: fewer than two edges")
    if not (np.all(np.isfinite(e)) and np.all(np.isfinite(b))):
        raise sim.SimError("shift: an edge is not finite")
    if np.any(np.diff(b) <= 0) or np.any(np.diff(e) <= 0):
        raise sim.SimError("shift: edges not in order")
    k = np.clip(np.searchsorted(b, e), 1, len(b) - 1)
    k = np.where(np.abs(e - b[k - 1]) < np.abs(e - b[k]), k - 1, k)
    d = e - b[k]
    if np.any(np.abs(d) > 0.25 * np.median(np.diff(b))):
        raise sim.SimError(f"shift: an edge {np.max(np.abs(d)) * 1e12:.1f} ps from the nearest base edge")
    if len(np.unique(k)) != len(k):
        raise sim.SimError("shift: two edges matched to one base edge")
    return b[k], d


def phasor(t, x, f, t0, periods, order=2):
    """Complex peak amplitude of the tone f (Hz) in x over [t0, t0 + periods / f]."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    if t.shape != x.shape or t.ndim != 1:
        raise sim.SimError("phasor: times and values differ in shape")
    if not (f > 0 and periods >= 1 and int(periods) == periods):
        raise sim.SimError(f"phasor: tone {f} Hz over {periods} periods: whole periods of a tone needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise sim.SimError("phasor: a value is not finite")
    if np.any(np.diff(t) <= 0):
        raise sim.SimError("phasor: times not in order")
    t1 = t0 + periods / f
    m = (t >= t0) & (t < t1)
    if np.count_nonzero(m) < 16 * periods:
        raise sim.SimError(f"phasor: {np.count_nonzero(m)} points in {periods} period(s)")
    gap = np.max(np.diff(np.concatenate([[t0], t[m], [t1]])))
    if gap > 0.05 / f:
        raise sim.SimError(f"phasor: a gap of {gap * f:.3f} of a period in the window")
    u = (t[m] - t0) * f / periods                      # 0..1 over the window
    w = 2 * math.pi * f * (t[m] - t0)
    cols = [np.cos(w), np.sin(w)] + [u ** k for k in range(order + 1)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), x[m], rcond=None)
    return complex(coef[0], -coef[1])

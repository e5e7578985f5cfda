"""The loop's parameters, each a figure that the block benches measured at the corner in force.

    p = params.from_figures(figs)      figs: {name: float} printed by the blocks bench's groups

Nothing here is typed in but N = 32 (the specification's ratio), the reference range 245-255 MHz
(the specification's) and physical constants. A figure that is missing or not a finite number
raises MissingFigure with its name and the bench that prints it.

The VCO, from bench/vco.py's fit of the bank at vi = 0.3, 0.6 and 0.9 V (vco._state["fits"],
each 1/f^2 = a + s + q s^2 of the switched capacitance s) and its five measured points of the
mid band (vi = 0.3, 0.45, 0.6, 0.75, 0.9 V: vco_mid_f_ghz, vco_span_lo/hi_pct, vco_ki_lo/hi_mhz_per_v):

    f(code, vi)   = Q_code(vi) + s_code R(vi)                                  [Hz]
        Q_code    the quadratic in vi through the band's three fitted frequencies
        R(vi)     = M(vi) - Q_mid(vi): the mid band's quartic through its five points less its
                    quadratic through 0.3, 0.6, 0.9 V (zero there): the varactors' S-shaped C(V),
                    which three points cannot show (at tt its secants over the four 0.15 V steps
                    are 574, 781, 535, 279 MHz/V: the steepest lies inside the range, not at 0.3 V)
        s_code    = (f_code(0.9) - f_code(0.3)) / (M(0.9) - M(0.3)): the band's span over the mid's
    K_i(code, vi) = df/dvi                                                      [Hz/V]
    K_p(f)        = K_p,mid (f / f_mid)^3                                       [Hz/V]

The pumps, from bench/pump.py: each pump's gain is its charge per ps of lead near lock, read on
the detector's deck with its real load (pfd_cpp_gain_ua, pfd_cpi_gain_ua at vi = 0.6 V), not its
DC current; the integral pump's gain at the other vi is its DC current there times the same ratio.
The pump decks sink an ideal 75 uA from each pump; on the chip bias_cgm sets it (bias_ip_ua,
bias_ii_ua, bench/supply.py's bias deck), and each pump mirrors it:

    I_p           = pfd_cpp_gain_ua * bias_ip_ua / 75 uA                       [A]
    I_i(vi)       = (UP(vi) + DN(vi)) / 2 * pfd_cpi_gain_ua / ((UP(0.6) + DN(0.6)) / 2)
                    * bias_ii_ua / 75 uA

K_p is measured at the mid band (vco_kp_mhz_per_v at f_mid = vco_mid_f_ghz). A varactor's
dC/dV is the same in every band, and f = 1/(2 pi sqrt(L C)), so
    df/dV = -(f/2) (dC/dV) / C,   C = 1/((2 pi f)^2 L)   =>   df/dV ~ f^3.
"""
import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np

BENCH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench")
if BENCH not in sys.path:
    sys.path.insert(0, BENCH)
import vco  # noqa: E402  (bench/vco.py: the fit's formula f_fit, and the fits of this run)

N = 32                              # the divider's ratio (specification)
F_REF_MIN, F_REF_MAX = 245e6, 255e6  # reference range (specification)
VI_LO, VI_HI = 0.3, 0.9             # integral control range (specification)
VI_FIT = (0.3, 0.6, 0.9)            # where bench/vco.py fits the bank
K_BOLTZMANN = 1.380649e-23
DECK_BIAS_UA = 75.0                 # the pump decks' ideal bias sinks

# Which bench prints a figure, by its prefix (for the error message).
PRINTED_BY = (("vco_", "bench/vco.py"), ("cp_", "bench/pump.py"), ("pfd_", "bench/pump.py"),
              ("pump_", "bench/pump.py"), ("div_", "bench/divider.py"), ("noise_", "bench/noise.py"),
              ("path_", "bench/paths.py"), ("outbuf_", "bench/io_blocks.py"),
              ("refbuf_", "bench/io_blocks.py"), ("viwin_", "bench/pump.py"), ("bias_", "bench/supply.py"))


class ModelError(RuntimeError):
    """The model could not make its figures (the message names every part and figure)."""


class MissingFigure(KeyError):
    """A figure the model needs is not in the run's figures, or is not a finite number."""

    def __init__(self, names):
        self.names = sorted(set(names))
        KeyError.__init__(self, self.names)

    def __str__(self):
        def who(n):
            return next((b for pre, b in PRINTED_BY if n.startswith(pre)), "no bench")
        groups = {}
        for n in self.names:       # path_<node>_<f>mhz_<q>: one entry a node
            key = "_".join(n.split("_")[:2]) + "_*" if n.startswith("path_") else n
            groups.setdefault(key, []).append(n)
        return "figure(s) missing or not a number: " + ", ".join(
            f"{k} ({who(k)}{'' if len(v) == 1 else f', {len(v)} figures'})" for k, v in groups.items())


def need(figs, name):
    """figs[name] as a float; a missing, non-numeric or non-finite figure raises MissingFigure."""
    try:
        v = float(figs[name])
    except (KeyError, TypeError, ValueError):
        raise MissingFigure([name])
    if not math.isfinite(v):
        raise MissingFigure([name])
    return v


def need_all(figs, names):
    """{name: value} for every name; raises one MissingFigure naming all that are missing."""
    out, missing = {}, []
    for n in names:
        try:
            out[n] = need(figs, n)
        except MissingFigure:
            missing.append(n)
    if missing:
        raise MissingFigure(missing)
    return out


def bias_ratio(figs, name):
    """bias_cgm's current into a pump (figure name, uA) over the pump decks' 75 uA."""
    b = need(figs, name)
    if not b > 0:
        raise ValueError(f"against the sign convention or not positive: {name} {b}")
    return b / DECK_BIAS_UA


def i_i_dc(figs):
    """A: the integral pump's DC current at vi = 0.6 V on the chip, the mean of UP and DN on its
    deck times bias_cgm's ratio (the reference of the loop bench's vi slope)."""
    f = need_all(figs, ["cp_i_up_ua_06", "cp_i_dn_ua_06", "bias_ii_ua"])
    return 0.5e-6 * (f["cp_i_up_ua_06"] + f["cp_i_dn_ua_06"]) * bias_ratio(f, "bias_ii_ua")


@dataclass
class Params:
    kp_mid: float        # Hz/V, proportional varactors' gain at the mid band (vp = vmid, vi = 0.6 V)
    f_mid: float         # Hz, the mid band's frequency where K_p was measured
    fits: dict           # {vi: (a, w[7], q)}: bench/vco.py's bank fit at vi = 0.3, 0.6, 0.9 V
    i_p: float           # A, proportional pump's near-lock gain
    i_i_up: dict         # {vi: A}, integral pump's UP current at vi = 0.3, 0.6, 0.9 V, times its gain ratio
    i_i_dn: dict         # {vi: A}, its DN current, likewise
    r_p: float           # Ohm, R_p from vp to vmid
    c_r: float           # F, ripple capacitor on vp
    c_int: float         # F, integral capacitor on vi
    t_pfd: float         # s, the detector's delay (reference edge to UP)
    temp_k: float        # K, the corner's temperature (R_p's thermal noise)
    mid_points: dict     # {vi: Hz}: the mid band's five measured points (vp = vmid)
    n: int = N
    vi_fit: tuple = field(default=VI_FIT)
    curves: dict = field(default_factory=dict, repr=False)   # {code: f(vi)'s coefficients}, made once


def from_figures(figs, fits=None, temp_c=None):
    """Params from the figures of this run. fits: {vi: (a, w, q)}, by default bench/vco.py's
    fits of this process (vco._state, left by vco.figures()); temp_c: the corner's temperature,
    by default bench/sim.py's corner in force."""
    names = ["vco_kp_mhz_per_v", "vco_mid_f_ghz", "pfd_cpp_gain_ua", "pfd_cpi_gain_ua", "cp_p_rp_kohm",
             "cp_p_cr_pf", "cp_i_cint_pf", "pfd_delay_ps", "bias_ip_ua", "bias_ii_ua"]
    names += [f"cp_i_{d}_ua_{v}" for d in ("up", "dn") for v in ("03", "06", "09")]
    names += ["vco_span_lo_pct", "vco_span_hi_pct", "vco_ki_lo_mhz_per_v", "vco_ki_hi_mhz_per_v"]
    f = need_all(figs, names)
    if fits is None:
        if "fits" not in vco._state:
            raise MissingFigure(["vco_fits (bench/vco.py's figures() was not run in this process)"])
        fits = vco._state["fits"]
    fits = {float(vi): (float(a), np.asarray(w, dtype=float), float(q)) for vi, (a, w, q) in fits.items()}
    if sorted(fits) != list(VI_FIT):
        raise ValueError(f"the VCO's fits are at vi {sorted(fits)}, not {VI_FIT}")
    if temp_c is None:
        import sim
        temp_c = sim.corner()["temp"]
    f6 = f["vco_mid_f_ghz"] * 1e9
    f3, f9 = f6 * (1 + f["vco_span_lo_pct"] / 100), f6 * (1 + f["vco_span_hi_pct"] / 100)
    mid_points = {0.3: f3, 0.45: f3 + 0.15 * f["vco_ki_lo_mhz_per_v"] * 1e6, 0.6: f6,
                  0.75: f9 - 0.15 * f["vco_ki_hi_mhz_per_v"] * 1e6, 0.9: f9}
    bp, bi = bias_ratio(f, "bias_ip_ua"), bias_ratio(f, "bias_ii_ua")
    gi = f["pfd_cpi_gain_ua"] / (0.5 * (f["cp_i_up_ua_06"] + f["cp_i_dn_ua_06"])) * bi
    p = Params(
        kp_mid=f["vco_kp_mhz_per_v"] * 1e6,
        f_mid=f["vco_mid_f_ghz"] * 1e9,
        fits=fits,
        i_p=f["pfd_cpp_gain_ua"] * bp * 1e-6,
        i_i_up={vi: f[f"cp_i_up_ua_{tag}"] * gi * 1e-6 for vi, tag in zip(VI_FIT, ("03", "06", "09"))},
        i_i_dn={vi: f[f"cp_i_dn_ua_{tag}"] * gi * 1e-6 for vi, tag in zip(VI_FIT, ("03", "06", "09"))},
        r_p=f["cp_p_rp_kohm"] * 1e3,
        c_r=f["cp_p_cr_pf"] * 1e-12,
        c_int=f["cp_i_cint_pf"] * 1e-12,
        t_pfd=f["pfd_delay_ps"] * 1e-12,
        temp_k=float(temp_c) + 273.15,
        mid_points=mid_points,
    )
    check(p)
    return p


def check(p):
    """The sign convention (f rises with vp and vi, UP raises both: DR-8) and positive elements.
    A garbled or sign-swapped figure stops the model here rather than giving a loop that looks
    stable with the wrong sign."""
    bad = [n for n, v in (("vco_kp_mhz_per_v", p.kp_mid), ("vco_mid_f_ghz", p.f_mid),
                          ("pfd_cpp_gain_ua", p.i_p), ("cp_p_rp_kohm", p.r_p), ("cp_p_cr_pf", p.c_r),
                          ("cp_i_cint_pf", p.c_int)) if not v > 0]
    bad += [f"cp_i_up/dn at vi {vi}" for vi in VI_FIT if not (p.i_i_up[vi] > 0 and p.i_i_dn[vi] > 0)]
    if p.t_pfd < 0:
        bad.append("pfd_delay_ps")
    vis = sorted(p.mid_points)
    if vis != [0.3, 0.45, 0.6, 0.75, 0.9] or not all(p.mid_points[a] < p.mid_points[b]
                                                      for a, b in zip(vis, vis[1:])):
        bad.append("VCO mid band: f does not rise with vi (vco_span_*, vco_ki_lo/hi)")
    for code in (0, 64, 127):
        fs = [f_fit(p, code, vi) for vi in VI_FIT]
        if not (fs[0] < fs[1] < fs[2]):
            bad.append(f"VCO fit: f does not rise with vi in band {code}")
    if bad:
        raise ValueError("against the sign convention or not positive: " + ", ".join(bad))


# ---- The VCO's curve and gains

def f_fit(p, code, vi_fit):
    """Hz: bench/vco.py's fitted frequency of a band at one of the fitted vi."""
    return float(vco.f_fit(*p.fits[vi_fit], code))


def _poly(x, y):
    """Coefficients, lowest first, of the polynomial through the points (x, y)."""
    x = np.asarray(x, dtype=float)
    return np.linalg.solve(np.vander(x, len(x), increasing=True), np.asarray(y, dtype=float))


def _quadratic(p, code):
    """Q_code: the quadratic in vi through the band's three fitted frequencies."""
    return _poly(p.vi_fit, [f_fit(p, code, vi) for vi in p.vi_fit])


def _shape(p):
    """(R, M(0.9) - M(0.3)): R's coefficients (degree 4) and the mid band's measured span."""
    vis = sorted(p.mid_points)
    m = _poly(vis, [p.mid_points[v] for v in vis])
    q = _poly(p.vi_fit, [p.mid_points[v] for v in p.vi_fit])
    return m - np.concatenate([q, np.zeros(len(m) - len(q))]), p.mid_points[vis[-1]] - p.mid_points[vis[0]]


def _curve(p, code):
    """f(code, vi)'s coefficients in vi, lowest first: Q_code + s_code R."""
    if code not in p.curves:
        p.curves[code] = _make_curve(p, code)
    return p.curves[code]


def _make_curve(p, code):
    r, span_mid = _shape(p)
    q = _quadratic(p, code)
    s = (f_fit(p, code, p.vi_fit[-1]) - f_fit(p, code, p.vi_fit[0])) / span_mid
    return np.concatenate([q, np.zeros(len(r) - len(q))]) + s * r


def f_vco(p, code, vi):
    """Hz: the band's frequency at vi (vp at vmid)."""
    return float(np.polynomial.polynomial.polyval(vi, _curve(p, code)))


def k_i(p, code, vi):
    """Hz/V: K_i(vi) = df/dvi of the band's curve."""
    return float(np.polynomial.polynomial.polyval(vi, np.polynomial.polynomial.polyder(_curve(p, code))))


def k_p(p, f):
    """Hz/V: K_p(f) = K_p,mid (f/f_mid)^3 (module docstring)."""
    return p.kp_mid * (f / p.f_mid) ** 3


def i_i(p, vi):
    """A: the integral pump's gain current at vi, (UP + DN)/2, linear between the measured vi."""
    x = list(p.vi_fit)
    return float(np.interp(vi, x, [0.5 * (p.i_i_up[v] + p.i_i_dn[v]) for v in x]))


def bands(p):
    """Every band that the search can choose for a reference in 245-255 MHz: its span over
    vi 0.3-0.9 V reaches some N f_ref in N * (245..255) MHz."""
    lo, hi = p.n * F_REF_MIN, p.n * F_REF_MAX
    out = []
    for code in range(128):
        fa, fb = f_vco(p, code, VI_LO), f_vco(p, code, VI_HI)
        if min(fa, fb) <= hi and max(fa, fb) >= lo:
            out.append(code)
    if not out:
        raise ValueError(f"no band reaches {lo / 1e9:.2f}-{hi / 1e9:.2f} GHz over vi 0.3-0.9 V")
    return out


def mid_band(p, f_target=N * 250e6):
    """The band whose frequency at vi = 0.6 V is nearest f_target (bench/vco.py's band_for)."""
    return min(range(128), key=lambda k: abs(f_fit(p, k, 0.6) - f_target))


def worst(items, key=lambda kv: kv[1]):
    """The (name, value) pair with the greatest key among items; ties keep the first."""
    items = list(items)
    if not items:
        raise ValueError("worst of nothing")
    best = items[0]
    for it in items[1:]:
        if key(it) > key(best):
            best = it
    return best

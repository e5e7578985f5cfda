"""The loop in the phase domain: open-loop gain, closed loop, bandwidth, peaking, phase step.

At an operating point (band, vi), with K in Hz/V, currents in A, phases in rad:

    detector          I / 2 pi                          A per rad of reference phase
    proportional      Z_p(s) = R_p / (1 + s R_p C_r)    R_p to vmid, C_r on vp
    integral          1 / (s C_int)
    VCO               2 pi (K_p v_p + K_i v_i) / s      rad/s per V
    divider           1 / N
    sampling          exp(-s tau),  tau = T_ref / 2 + t_pfd

    G(s) = [I_p K_p Z_p(s) + I_i K_i / (s C_int)] / (s N) * exp(-s tau)
    H(s) = G / (1 + G)      reference (or feedback-edge) phase to output phase, over N
    E(s) = 1 / (1 + G)      VCO phase to output phase; the error at the detector after a step

so that w_c = K_p I_p R_p / N and w_z = K_i I_i / (C_int K_p I_p R_p) (architecture: Loop).
T_ref = N / f_vco; K_p and K_i from params at the band and vi; I_i = (UP + DN)/2 at vi.
"""
import cmath
import math
from dataclasses import dataclass

import numpy as np

from . import params as P

VI_SWEEP = np.round(np.arange(0.30, 0.9001, 0.05), 3)   # vi 0.3 .. 0.9 V
F_GRID = np.logspace(3, 9.5, 3251)                      # Hz, 1 kHz .. 3.2 GHz, 500 a decade


@dataclass
class Op:
    """One operating point of the loop: every element of G(s) as a number."""
    f_vco: float   # Hz
    kp: float      # Hz/V
    ki: float      # Hz/V
    ip: float      # A
    ii: float      # A
    rp: float      # Ohm
    cr: float      # F
    cint: float    # F
    n: int
    tau: float     # s, loop delay: half a reference period and the detector's delay
    code: int = -1
    vi: float = float("nan")

    @property
    def f_ref(self):
        return self.f_vco / self.n


def operating_point(p, code, vi):
    f = P.f_vco(p, code, vi)
    return Op(f_vco=f, kp=P.k_p(p, f), ki=P.k_i(p, code, vi), ip=p.i_p, ii=P.i_i(p, vi),
              rp=p.r_p, cr=p.c_r, cint=p.c_int, n=p.n, tau=0.5 * p.n / f + p.t_pfd, code=code, vi=vi)


def z_p(op, s):
    """Ohm: R_p to vmid in parallel with C_r."""
    return op.rp / (1 + s * op.rp * op.cr)


def open_loop(op, f):
    """G(j 2 pi f), dimensionless."""
    if isinstance(f, float):       # one frequency (searches): the same formula in plain Python
        s = 2j * math.pi * f
        return ((op.ip * op.kp * op.rp / (1 + s * op.rp * op.cr) + op.ii * op.ki / (s * op.cint))
                / (s * op.n) * cmath.exp(-s * op.tau))
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (op.ip * op.kp * z_p(op, s) + op.ii * op.ki / (s * op.cint)) / (s * op.n) * np.exp(-s * op.tau)


def closed_loop(op, f):
    """H = G / (1 + G)."""
    g = open_loop(op, f)
    return g / (1 + g)


def error_transfer(op, f):
    """E = 1 / (1 + G)."""
    return 1 / (1 + open_loop(op, f))


def _db(x):
    if isinstance(x, complex):
        return 20 * math.log10(abs(x))
    return 20 * np.log10(np.abs(x))


def _bisect(fun, lo, hi, n=32):
    """Root of fun on [lo, hi] in log frequency (fun(lo) > 0 > fun(hi))."""
    a, b = math.log(lo), math.log(hi)
    for _ in range(n):
        m = 0.5 * (a + b)
        if fun(math.exp(m)) > 0:
            a = m
        else:
            b = m
    return math.exp(0.5 * (a + b))


def crossover_hz(op):
    """Hz where |G| = 1 (|G| falls monotonically here: Z_p and 1/s both fall)."""
    g = np.abs(open_loop(op, F_GRID))
    i = np.nonzero(g < 1)[0]
    if len(i) == 0 or i[0] == 0:
        raise ValueError(f"|G| does not cross 1 in {F_GRID[0]:.0f}-{F_GRID[-1]:.3g} Hz")
    return _bisect(lambda f: abs(open_loop(op, float(f))) - 1, F_GRID[i[0] - 1], F_GRID[i[0]])


def phase_margin_deg(op):
    """180 deg + arg G at the crossover, the phase followed continuously from the grid's lowest
    frequency, where a type-2 loop of the right sign has G = -|G| (arg -180 deg). A loop with |G|
    falling monotonically is stable when this is > 0; one of the wrong sign reads about +180 deg
    low and is refused."""
    fc = crossover_hz(op)
    f = np.concatenate([F_GRID[F_GRID < fc], [fc]])
    ph = np.angle(open_loop(op, f))
    if ph[0] > math.pi / 2:         # -180 deg + a little, read as +180 - a little
        ph[0] -= 2 * math.pi
    ph = np.unwrap(ph)
    if not (-1.5 * math.pi < ph[0] < -0.5 * math.pi):
        return float("-inf")         # G > 0 at low offsets: the loop's sign is wrong
    return 180.0 + math.degrees(ph[-1])


def stable(op):
    return phase_margin_deg(op) > 0


def _require_stable(op):
    pm = phase_margin_deg(op)
    if not pm > 0:
        raise ValueError(f"loop unstable at band {op.code}, vi {op.vi} V (phase margin {pm:.1f} deg)")
    return pm


def bandwidth_hz(op):
    """The -3 dB frequency of H: the first fall below -3 dB above the peak."""
    _require_stable(op)
    return _bandwidth(op)


def _bandwidth(op):
    h = _db(closed_loop(op, F_GRID))
    k = int(np.argmax(h))
    below = np.nonzero(h[k:] < -3.0)[0]
    if len(below) == 0:
        raise ValueError("|H| does not fall to -3 dB on the grid")
    j = k + below[0]
    return _bisect(lambda f: _db(closed_loop(op, f)) + 3.0, F_GRID[j - 1], F_GRID[j])


def peaking_db(op):
    """The greatest |H| in dB (0 where H never rises above 1), refined by golden section."""
    _require_stable(op)
    return _peaking(op)


def _peaking(op):
    h = _db(closed_loop(op, F_GRID))
    k = int(np.argmax(h))
    if k == 0 or k == len(F_GRID) - 1:
        return max(0.0, float(h[k]))
    a, b = math.log(F_GRID[k - 1]), math.log(F_GRID[k + 1])
    r = (math.sqrt(5) - 1) / 2
    fun = lambda x: -float(_db(closed_loop(op, math.exp(x))))  # noqa: E731
    c, d = b - r * (b - a), a + r * (b - a)
    for _ in range(30):
        if fun(c) < fun(d):
            b = d
        else:
            a = c
        c, d = b - r * (b - a), a + r * (b - a)
    return max(0.0, -fun(0.5 * (a + b)))


def operating_points(p):
    """Every band the search can choose, each at vi 0.3 .. 0.9 V."""
    return [operating_point(p, code, float(vi)) for code in P.bands(p) for vi in VI_SWEEP]


def bandwidth_figures(p, ops=None):
    """DR-4: bandwidth and peaking over vi 0.3-0.9 V in every band the search can choose."""
    rows = []
    for op in (ops if ops is not None else operating_points(p)):
        pm = _require_stable(op)
        rows.append((op, _bandwidth(op), _peaking(op), pm))
    lo = min(rows, key=lambda r: r[1])
    hi = P.worst(rows, key=lambda r: r[1])
    pk = P.worst(rows, key=lambda r: r[2])
    pm = min(rows, key=lambda r: r[3])
    codes = sorted({r[0].code for r in rows})
    return {
        "bw_min_mhz": lo[1] / 1e6, "bw_max_mhz": hi[1] / 1e6, "peaking_db": pk[2],
        "model_bw_min_code": lo[0].code, "model_bw_min_vi_v": lo[0].vi,
        "model_bw_max_code": hi[0].code, "model_bw_max_vi_v": hi[0].vi,
        "model_peaking_code": pk[0].code, "model_peaking_vi_v": pk[0].vi,
        "model_pm_min_deg": pm[3], "model_bands": len(codes),
        "model_band_first": codes[0], "model_band_last": codes[-1],
    }


# ---- Phase step, by stepping the state equations

def expm(a):
    """Matrix exponential by scaling and squaring of a Taylor series (small matrices)."""
    a = np.asarray(a, dtype=float)
    nrm = np.linalg.norm(a, 1)
    k = max(0, int(math.ceil(math.log2(nrm))) + 1) if nrm > 0.5 else 0
    b = a / 2 ** k
    out, term = np.eye(len(a)), np.eye(len(a))
    for j in range(1, 20):
        term = term @ b / j
        out = out + term
    for _ in range(k):
        out = out @ out
    return out


def step_error_op(op, t_s, step_s, steps_per_ref=40):
    """Phase error at the detector (s) at times t_s after a reference phase step of step_s at
    t = 0, the loop in lock before it. e = t_fb - t_ref of the edges at the detector: a step of
    +step_s moves the reference edges step_s earlier, so e(0+) = +step_s and e falls to 0.
    State x = (v_p - vmid, v_i - its lock value, e):

        C_r dv_p/dt   = I_p u / T_ref - v_p / R_p
        C_int dv_i/dt = I_i u / T_ref
        de/dt         = -(K_p v_p + K_i v_i) / (N f_ref)        e(0+) = step_s
        u(t)          = e(t - tau)   (the pumps' mean current is I e / T_ref, tau later)

    stepped exactly over each step dt (x' = A x + B u with u held at its mean over the step),
    dt = tau / m with about steps_per_ref steps a reference period."""
    t_s = np.asarray(t_s, dtype=float)
    T = 1.0 / op.f_ref
    a = np.array([[-1 / (op.rp * op.cr), 0, 0],
                  [0, 0, 0],
                  [-op.kp / (op.n * op.f_ref), -op.ki / (op.n * op.f_ref), 0]])
    b = np.array([op.ip / (T * op.cr), op.ii / (T * op.cint), 0])
    t_end = max(float(np.max(t_s)), 0.0)
    if op.tau > 0:
        m = max(1, int(round(op.tau / (T / steps_per_ref))))
        dt = op.tau / m
    else:
        m, dt = 0, T / steps_per_ref
        a = a + np.outer(b, [0, 0, 1])   # u = e: no delay
    # exact step: [x; u] -> expm([[A, B], [0, 0]] dt)
    aug = np.zeros((4, 4))
    aug[:3, :3], aug[:3, 3] = a, b
    ea = expm(aug * dt)
    phi, gam = ea[:3, :3], ea[:3, 3]
    if m == 0:
        gam = np.zeros(3)
    n_steps = int(math.ceil(t_end / dt)) + 1
    e = np.zeros(n_steps + 1)
    x = np.array([0.0, 0.0, step_s])
    e[0] = step_s
    for k in range(n_steps):
        if m:
            i0 = k - m     # this step's input spans e's step i0 (before t = 0: none)
            u = 0.5 * (e[i0] + e[i0 + 1]) if i0 >= 0 else 0.0
        else:
            u = 0.0
        x = phi @ x + gam * u
        e[k + 1] = x[2]
    t = np.arange(n_steps + 1) * dt
    return np.where(t_s < 0, 0.0, np.interp(t_s, t, e))


def step_response(p, t_s, step_s, code=None, vi=0.6):
    """Phase error at the detector (s) at times t_s after a reference phase step of step_s at
    t = 0, in the band (default: the one nearest 32 x 250 MHz at vi = 0.6 V) and at vi."""
    if code is None:
        code = P.mid_band(p)
    return step_error_op(operating_point(p, code, vi), t_s, step_s)

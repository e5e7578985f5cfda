#!/usr/bin/env python3
"""The VCO group's figures at the corner in force (bench/sim.py's corner(), signoff's environment).

Ideal sources: vddv = 1.0 V, vp = vmid = 0.6 V, vbv = VBV (1.0 V: vmid + the varactor replica's
threshold, 0.39 V for sg13_lv_nmos 2u/0.3u at V_SB = 0.6 V and 2 uA), ib = 50 uA into the tail
source, codes at vdda levels. Each figure comes from a transient of bench/decks/vco_tran.sp (the
tank kicked by a 500 fC pulse, trap with 4 ps steps, period over 4 cycles in 1.75..2.5 ns, the
frequency corrected for trap's warping (trap_unwarp); the
start-up bypass byp open, as in operation), from the tank's AC impedance
(bench/decks/vco_tank.sp) or from the tail node's AC resonance (vco_tailres.sp).

The tank's load is its next stages: the divider's first CML /2 (cml_div2_in, with cml_div2 and
cml2cmos behind it) and outbuf with its two samplers, on ideal 1.0 V vddd and vddv. With the cells
in every transient a run costs ~1.5x (the group ~6 CPU-minutes instead of ~5), so the decks carry
their measured equivalent: vco_load.sp drives the cells with the tank's sine (0.4 V a side) at this
corner and reads C and G a side at 7, 8 and 9.2 GHz (~84 fF and ~3 kOhm at tt). The cells
themselves run at the band's ends (code 0, vi 0.9: f_high; code 127, vi 0.3: f_low), which the
rows take, and at the mid band. A linear equivalent reads f low by 0.1-0.2 % at the top of the
range (the clocks' capacitance falls with the swing, and the cells' harmonic currents pull the
tank), so each band's frequencies are scaled by the cells' ratio at the two ends, linear in the
band's f (load_correction); the mid band's run with the cells checks it (vco_load_equiv_err_pct).

    figures()          tuning, gains, current, swing, stress (the blocks bench's rows)
    noise_figures()    phase noise at ~8 GHz by source: ISF from charge kicks (vco_isf.sp) and
                       .noise at 16 frozen points of the cycle (vco_pnoise.sp)
    supply_figures()   pushing by vddv (core and code re-buffers apart), df/dvbv, drift from -40 to
                       125 C (vco_push.sp), the start-up bypass of the cells (vco_bypass.sp) and
                       vbv's path to the varactor gates (vco_vbv.sp)
    curve(), band_for(), tail_for(), ki_hz_per_v()   the loop bench's and the model's view

    python3 bench/vco.py              figures of the blocks bench, printed as name = value
    python3 bench/vco.py --noise      also the phase noise by source (noise_figures)
    python3 bench/vco.py --supply     also pushing, df/dvbv, drift and the bypass (supply_figures)
    python3 bench/vco.py --extras     also start-up time and the sensitivities to vbv and vddv
    python3 bench/vco.py --analog     the tuning figures alone, with K_p also as kp_mhz_per_v: the
                                      bench `vco` of signoff/thulc8_vco.toml (the drawn core)

A 5 ns run reads the frequency within ~0.03 % of the settled one: the varactor gates keep the
charge they had before the swing grew, and their bias relaxes only over microseconds (a 300 ns run
at code 67, tt, byp closed: 8.0007 GHz at 3.5 ns, 8.0024 GHz from 150 ns on; 0.1 % with the first
cut's 17u coupling capacitors, whose gates moved more as the swing grew).
The 500 fC kick starts the tank near its final swing, so the window opens at 1.75 ns instead of
3.5 ns (the 50 fC kick's). At slow (tt's load equivalent), against a 50 fC kick's 3.5..5 ns window,
it reads f 26 ppm high and the swing 0.3 % low at code 127, vi 0.3 V, and 44 ppm and 0.2 % at code
0, vi 0.9 V (runs of 14:00 UTC; an 8 ns run at code 127 moves f another 7 ppm after 3.5 ns).

Bit weights: 1/f^2 is linear in the tank's capacitance, so at each vi
    1/f(code)^2 = a + sum_k w_k * bit_k(code)
plus a second-order term for the swing's effect (see fit()), is fitted to codes 0, 1, 2, 4, ..,
64, 127 at vi = 0.6 V, and to 0, 16, 32, 64, 127 at 0.3 and 0.9 V with the small bits' weights
scaled from 0.6 V's (EDGE_CODES); codes 31 and 63 (the carries 31/32 and 63/64) are measured at
each vi and checked against the fit.
"""
import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
VBV = 1.0          # V, the vbv the varactors are designed for (vmid 0.6 + replica threshold 0.39)
VDDV = 1.0         # V, ldo_v's rail
VMID = 0.6         # V
TAIL_CODE = 0      # the tail code of the tuning runs (the gains, noise and push runs take the table's)
VIS = (0.3, 0.6, 0.9)
FIT_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 127)
CARRY_CODES = (31, 63)
# at vi 0.3 and 0.9 V the bits below 16 are not run: their weights are vi = 0.6 V's scaled by bit
# 4's ratio (fit()). With every single run (5 ns runs, 13:56 and 14:17 UTC) the ratios
# w_k(vi)/w_k(0.6) of bits 0..4 agree within 0.3 % at tt and 0.6 % at slow, and the fit so made
# from those runs stays within 26 ppm (tt) and 89 ppm (slow) of the one with every single: overlap
# -0.05 and -0.15 points, lsb -0.001 and -0.006 points, carry error -0.001 and -0.004 points
EDGE_CODES = (0, 16, 32, 64, 127)
T_STOP = 2.5e-9    # s; the window is the last 0.75 ns: 5 rising crossings (4 cycles) fit in it down
                   # to 6.7 GHz (the lowest run, f_low at slow, is 7.33 GHz); swing, current and
                   # stress are read over the same 0.75 ns.
                   # 4 cycles from 1.75 ns read 8.11861 GHz against 8 cycles' 8.11855 (code 64, vi
                   # 0.6 V, tt, extracted core, 4 ps steps; 23 Dec 02:40 UTC): 7 ppm, for 22 % less
                   # CPU than the 3.15 ns runs of 8 cycles
T_STEP = 4e-12     # s; the transients' fixed step (the kit's OSDI devices give ngspice no truncation
                   # error, so the steps are this bound: 816 points in 3.15 ns). Trap reads an LC
                   # tank's frequency low by ~(pi f h)^2 / 3, 0.35 % at 8 GHz and 4 ps: trap_unwarp
                   # takes it out. Code 64, vi 0.6 V, tt, extracted core (runs of 00:40 UTC on
                   # 23 Dec): read 8.1381 / 8.1299 / 8.1186 GHz at 2 / 3 / 4 ps, unwarped 8.1452 /
                   # 8.1459 / 8.1468, and the h^2 extrapolation of the three reads 8.1446; 4 ps costs
                   # 2.4 CPU-s a run against 4.1 at 2 ps
T_WIN = 0.75e-9
Q_KICK = 500e-15   # C; the kick that starts the tank near its final swing (bench/decks/vco_tran.sp)
Q_KICK_START = 50e-15   # C; the small kick of the start-up time (extras)
T_BYP = 1e-12      # s; the bypass opens here (bench/decks/vco_tran.sp): at once, as in operation
                   # (the DC point is the same either way)

_memo = {}


def _tran(code, vi, vp=VMID, tail=TAIL_CODE, vbv=VBV, vddv=VDDV, tstop=T_STOP, tbyp=T_BYP, load=None,
          qkick=Q_KICK):
    """vco_tran.sp at a band and vi; load: (C in F, G in S) a side, the next stages' equivalent,
    or "cells" for the next stages themselves (vco_load.sp's lines)."""
    t = open(os.path.join(HERE, "decks/vco_tran.sp")).read()
    t = _with_cells(t) if load == "cells" else _with_load(t, *(load or _load_now()))
    tm = tstop - T_WIN
    t, n = re.subn(r"^\.param code=.*$",
                   f".param code={code} vival={vi} vpval={vp} vbvval={vbv} vddvval={vddv} "
                   f"tailcode={tail} tstop={tstop:.4g} tmeas={tm:.4g} tstep={T_STEP:.4g} tbyp={tbyp:.4g} "
                   f"qkick={qkick:.4g}",
                   t, count=1, flags=re.M)
    t, n2 = re.subn(r"^let tmeas = .*$", f"let tmeas = {tm:.4g}", t, count=1, flags=re.M)
    t, n3 = re.subn(r"^let tstop = .*$", f"let tstop = {tstop:.4g}", t, count=1, flags=re.M)
    if (n, n2, n3) != (1, 1, 1):
        raise RuntimeError("vco_tran.sp: knobs not found")
    return t


# ---------------------------------------------------------------------------------------------
# The next stages: the divider's first CML /2 (with the rest of its chain) and outbuf with its
# samplers, as the tank sees them. vco_load.sp drives the cells with the tank's sine at the corner
# and reads each side's fundamental current: C and G a side at 7, 8 and 9.2 GHz. The VCO decks
# carry them as cld (to ground) and rld (to the coil's centre tap); the runs cost ~1.5x with the
# cells themselves in every transient, so figures() puts the cells in only at the band's ends and
# middle, where it checks the equivalent against them (vco_load_equiv_err_pct).
LOAD_FREQS = (7.0e9, 8.0e9, 9.2e9)   # Hz, the points of vco_load.sp's sweep
LOAD_F0 = 8.0e9                      # Hz, the equivalent used in the transients (C moves < 0.3 %
                                     # from 7 to 9.2 GHz; G ~1.5x, which moves f far less)


def load_figures(figs):
    """{f_hz: (C in F, G in S)} a side from vco_load.sp's figures, both sides' mean. Fails when a
    frequency is missing, a value is not positive, or the sides' C differ by more than 5 % or their
    G by more than 20 % (the divider's master and slave load the two clock phases unequally: G
    differs by ~7 % at tt)."""
    out = {}
    for f in LOAD_FREQS:
        k = f"{f / 1e6:.0f}"
        try:
            c = [figs[f"vco_load_c_ff_{k}"], figs[f"vco_load_cn_ff_{k}"]]
            g = [figs[f"vco_load_g_us_{k}"], figs[f"vco_load_gn_us_{k}"]]
        except KeyError as e:
            raise ValueError(f"vco_load: figure {e} missing")
        if min(c + g) <= 0 or not np.all(np.isfinite(c + g)):
            raise ValueError(f"vco_load: C {c} fF or G {g} uS at {k} MHz not positive")
        if abs(c[0] - c[1]) > 0.05 * max(c) or abs(g[0] - g[1]) > 0.2 * max(g):
            raise ValueError(f"vco_load: the sides differ at {k} MHz: C {c} fF, G {g} uS")
        out[f] = (np.mean(c) * 1e-15, np.mean(g) * 1e-6)
    return out


def load_at(load, f_hz):
    """(C, G) a side at f_hz, linear between vco_load.sp's points (held beyond them)."""
    fs = sorted(load)
    return (float(np.interp(f_hz, fs, [load[f][0] for f in fs])),
            float(np.interp(f_hz, fs, [load[f][1] for f in fs])))


def _with_load(text, c, g):
    """A VCO deck with the next stages' equivalent set: cld = C, rld = 1/G."""
    text, n = re.subn(r"^\.param cld=.*$", f".param cld={c:.6g} rld={1.0 / g:.6g}", text, count=1, flags=re.M)
    if n != 1:
        raise RuntimeError("the load's .param cld line not found")
    return text


def _with_cells(text):
    """vco_tran.sp with the next stages themselves in place of their equivalent."""
    src = open(os.path.join(HERE, "decks/vco_load.sp")).read()
    m = re.search(r"^\* --- next stages\n(.*?)^\* --- end of next stages\n", src, flags=re.M | re.S)
    if not m:
        raise RuntimeError("vco_load.sp: the next stages' marks not found")
    text, n = re.subn(r"^\* the next stages a side.*?^rldn [^\n]*\n", lambda _: m.group(1), text,
                      count=1, flags=re.M | re.S)
    if n != 1:
        raise RuntimeError("vco_tran.sp: the next stages' equivalent not found")
    return text


def _load_now():
    if "load" not in _state:
        raise RuntimeError("the next stages' equivalent is not measured yet (figures() first)")
    return load_at(_state["load"], _state.get("f_mid", LOAD_F0))


def measure_load():
    """The next stages' C and G a side at this corner (vco_load.sp)."""
    c = sim.corner()
    figs = sim.run(open(os.path.join(HERE, "decks/vco_load.sp")).read(), f"vco_{c['name']}_load")[0]
    try:
        return load_figures(figs)
    except ValueError as e:
        raise sim.SimError(str(e))


def _coded(deck, code, load):
    """A deck of bench/decks/ with its band code and the next stages' equivalent (C, G) set."""
    t = _with_load(open(os.path.join(HERE, "decks", deck)).read(), *load)
    t, n = re.subn(r"^\.param code=\S+", f".param code={code}", t, count=1, flags=re.M)
    if n != 1:
        raise RuntimeError(f"{deck}: knobs not found")
    return t


def _tank(code, load):
    return _coded("vco_tank.sp", code, load)


def _tailres(code, load):
    return _coded("vco_tailres.sp", code, load)


def bits(code):
    return np.array([(code >> k) & 1 for k in range(7)], dtype=float)


def trap_unwarp(f_read, h=T_STEP):
    """Hz: the frequency of an LC tank whose trapezoidal transient with fixed step h reads f_read.
    Trap maps a resonance w to 2 atan(w h / 2) / h a step, so w = 2 tan(w_read h / 2) / h."""
    x = np.pi * f_read * h
    if not (f_read > 0 and h > 0 and x < 0.5):
        raise sim.SimError(f"trap_unwarp: {f_read} Hz at a {h} s step is not a resolved oscillation")
    return float(np.tan(x) / (np.pi * h))


def _f(figs, tag):
    """Hz: a vco_tran.sp run's frequency, trap's warping taken out."""
    return trap_unwarp(_need(figs, tag, "vco_f_hz"))


def _need(figs, tag, name):
    if name not in figs:
        raise sim.SimError(f"{tag}: figure {name} missing")
    v = figs[name]
    if not np.isfinite(v):
        raise sim.SimError(f"{tag}: figure {name} not finite")
    return v


def fit(freqs, w_ref=None):
    """freqs: {code: f_hz} at one vi. Returns (a, w[7], q) with
        1/f^2 = a + s + q s^2,   s = w . bits(code):
    s is linear in the switched capacitance; q s^2 is one global second-order term for the swing,
    which falls as capacitance is added and so changes the varactors' mean capacitance (the singles
    alone sum short of code 127 by a few %). a is code 0; w_k from the single bits 2^k, q from
    code 127, solved together by a few fixed-point passes. Codes 31 and 63 are left to check it.
    A single bit 2^k (k < 4) missing from freqs takes w_ref[k] (another vi's weights) scaled by
    bit 4's ratio w_4 / w_ref[4]; without w_ref every single must be there."""
    need = {0, 127} | {1 << k for k in range(4, 7)} | (set() if w_ref is not None else set(FIT_CODES))
    if not need <= set(freqs):
        raise ValueError(f"fit: codes {sorted(need - set(freqs))} missing")
    y = {c: 1.0 / freqs[c] ** 2 for c in FIT_CODES if c in freqs}
    a = y[0]
    d = np.array([y[1 << k] - a if (1 << k) in y else np.nan for k in range(7)])
    q = 0.0
    for _ in range(30):
        w = d if q == 0 else (np.sqrt(1 + 4 * q * d) - 1) / (2 * q)
        if np.isnan(w).any():
            w = np.where(np.isnan(w), np.asarray(w_ref, float) * w[4] / w_ref[4], w)
        s = w.sum()
        q = (y[127] - a - s) / s ** 2
    return a, w, q


def f_fit(a, w, q, code):
    s = w @ bits(code)
    return 1.0 / np.sqrt(a + s + q * s * s)


def _out_dir():
    return os.environ.get("SIGNOFF_DIR") or os.path.join(os.path.dirname(HERE), "build")


def load_correction(ends, f_band):
    """The equivalent's frequency error, fitted to the runs with the cells: ends = [(f_band, ratio)]
    at the band's two ends, ratio = f(cells) / f(equivalent), f_band the band's equivalent f at
    vi = 0.6 V. Returns the ratio at f_band, linear in f between (and beyond) the ends. One factor
    a band: the swing, through which the cells' capacitance differs, moves little with vi."""
    (f1, r1), (f2, r2) = sorted(ends)
    if not f2 > f1:
        raise ValueError("load_correction: the band's ends at the same frequency")
    return r1 + (r2 - r1) * (f_band - f1) / (f2 - f1)


LOAD_RAW_MAX_PCT = 1.0   # an equivalent further off than this from the cells is a broken measurement


def figures():
    c = sim.corner()
    _state.clear()
    load = _state["load"] = measure_load()
    eq = load_at(load, LOAD_F0)
    codes = sorted(set(FIT_CODES) | set(CARRY_CODES))
    # every code at vi = 0.6 V; at 0.3 and 0.9 V the ends, bits 4..6 and the carries (fit())
    runs = {code: VIS if code in set(EDGE_CODES) | set(CARRY_CODES) | {c + 1 for c in CARRY_CODES}
            else (0.6,) for code in codes}
    decks = [(f"vco_{c['name']}_c{code}_vi{vi}", _tran(code, vi, load=eq))
             for code in codes for vi in runs[code]]
    decks += [(f"vco_{c['name']}_tailres64", _tailres(64, eq))]
    # the next stages themselves at the band's ends: f rises with vi (DR-8), so the ends are code 0
    # at vi 0.9 (f_high) and code 127 at vi 0.3 (f_low)
    checks = {"high": (0, 0.9), "low": (127, 0.3)}
    decks += [(f"vco_{c['name']}_cells_{k}", _tran(code, vi, load="cells")) for k, (code, vi) in checks.items()]
    res = sim.run_many(decks)

    Feq = {code: {vi: _f(res[f"vco_{c['name']}_c{code}_vi{vi}"], f"c{code} vi{vi}")
                  for vi in runs[code]} for code in codes}
    if max(Feq[0].values()) != Feq[0][0.9] or min(Feq[127].values()) != Feq[127][0.3]:
        raise sim.SimError("vco: f does not rise with vi at the band's ends")
    fc = {k: _f(res[f"vco_{c['name']}_cells_{k}"], f"cells {k}") for k in checks}
    # the equivalent corrected band by band to the cells' frequency at the ends (load_correction)
    ends = [(Feq[code][0.6], fc[k] / Feq[code][vi]) for k, (code, vi) in checks.items()]
    raw = [abs(r - 1) for _, r in ends]
    try:
        corr = {code: load_correction(ends, Feq[code][0.6]) for code in codes}
    except ValueError as e:
        raise sim.SimError(str(e))
    F = {code: {vi: Feq[code][vi] * corr[code] for vi in runs[code]} for code in codes}
    fits = {0.6: fit({code: F[code][0.6] for code in codes})}
    for vi in (0.3, 0.9):
        fits[vi] = fit({code: F[code][vi] for code in codes if vi in F[code]}, w_ref=fits[0.6][1])

    def fpair(n, vi):
        """f of codes n and n + 1: measured at the carries 31/32 and 63/64, else both fitted."""
        if n in CARRY_CODES:
            return F[n][vi], F[n + 1][vi]
        return f_fit(*fits[vi], n), f_fit(*fits[vi], n + 1)

    # band for the K runs: the code whose fitted f at vi = 0.6 V is nearest 8 GHz; the cells run
    # there too, the check of the corrected equivalent
    mid = min(range(128), key=lambda k: abs(f_fit(*fits[0.6], k) - 8.0e9))
    # the tail filter: the logic's table, 16 entries by the band's top 4 bits (the tail code whose
    # resonance is nearest 2 f0 at the centre code 8 g + 4, vi = 0.6 V)
    try:
        tail = tail_span({k: _need(res[f"vco_{c['name']}_tailres64"], "tailres", f"vco_tailres_hz_{k}")
                          for k in range(32)})
    except ValueError as e:
        raise sim.SimError(f"tailres: {e}")
    table = tail_table(tail, [2 * f_fit(*fits[0.6], 8 * g + 4) for g in range(16)])
    # the gains at the mid band with its tail code, as it runs (the tail code moves K_p by ~7 %:
    # 327.5 / 350.5 MHz/V at codes 0 / 12, code 74, tt, 23 Dec 19:34 UTC)
    tm = table[mid >> 3]
    kdecks = [(f"vco_{c['name']}_k_vp{vp}", _tran(mid, 0.6, vp=vp, tail=tm, load=eq)) for vp in (0.55, 0.65)]
    kdecks += [(f"vco_{c['name']}_k_vi{vi}", _tran(mid, vi, tail=tm, load=eq)) for vi in (0.3, 0.45, 0.6, 0.75, 0.9)]
    # Rp at the band's ends, with the next stages' loss at each end's frequency
    kdecks += [(f"vco_{c['name']}_tank{code}", _tank(code, load_at(load, Feq[code][0.6]))) for code in (0, 127)]
    kdecks += [(f"vco_{c['name']}_cells_mid", _tran(mid, 0.6, tail=tm, load="cells"))]
    res.update(sim.run_many(kdecks))
    fk = {key: _f(res[f"vco_{c['name']}_k_{key}"], key)
          for key in ("vp0.55", "vp0.65", "vi0.3", "vi0.45", "vi0.6", "vi0.75", "vi0.9")}
    kcorr = load_correction(ends, fk["vi0.6"])
    raw.append(abs(_f(res[f"vco_{c['name']}_cells_mid"], "cells mid") / fk["vi0.6"] - 1))
    fk = {key: v * kcorr for key, v in fk.items()}
    fc["mid"] = _f(res[f"vco_{c['name']}_cells_mid"], "cells mid")
    if 100 * max(raw) > LOAD_RAW_MAX_PCT:
        raise sim.SimError(f"vco: the next stages' equivalent is {100 * max(raw):.2f} % off the cells")

    out = {}
    # the rows come from the runs with the next stages themselves
    out["f_low_ghz"] = fc["low"] / 1e9
    out["f_high_ghz"] = fc["high"] / 1e9
    out["vco_load_equiv_raw_pct"] = 100 * max(raw)                       # uncorrected, worst of three
    out["vco_load_equiv_err_pct"] = 100 * abs(fk["vi0.6"] / fc["mid"] - 1)   # corrected, mid band
    out["vco_load_corr_high_pct"] = 100 * (ends[0][1] - 1)
    out["vco_load_corr_low_pct"] = 100 * (ends[1][1] - 1)
    out["vco_load_c_ff"] = eq[0] * 1e15
    out["vco_load_r_ohm"] = 1.0 / eq[1]
    out["vco_load_r_9g2_ohm"] = 1.0 / load[9.2e9][1]

    # adjacent-code overlap over vi 0.3..0.9 (f rises with vi; code n+1 is the lower band)
    ov = []
    for n in range(127):
        (lo_n, lo_m), (hi_n, hi_m) = fpair(n, 0.3), fpair(n, 0.9)
        span = min(hi_n - lo_n, hi_m - lo_m)
        ov.append(100.0 * (hi_m - lo_n) / span)
    out["overlap_min_pct"] = min(ov)
    out["vco_overlap_min_code"] = int(np.argmin(ov))
    lsb = {vi: [100.0 * (fpair(n, vi)[0] - fpair(n, vi)[1]) / fpair(n, vi)[0] for n in range(127)]
           for vi in VIS}
    out["vco_lsb_pct"] = max(max(v) for v in lsb.values())
    out["vco_lsb_min_pct"] = min(min(v) for v in lsb.values())
    lsb = lsb[0.6]
    out["vco_carry_err_pct"] = max(100.0 * abs(f_fit(*fits[vi], k) - F[k][vi]) / F[k][vi]
                                   for k in CARRY_CODES for vi in VIS)
    out["vco_mid_code"] = mid
    out["vco_mid_f_ghz"] = fk["vi0.6"] / 1e9
    out["vco_kp_mhz_per_v"] = (fk["vp0.65"] - fk["vp0.55"]) / 0.1 / 1e6
    out["vco_ki_mhz_per_v"] = (fk["vi0.9"] - fk["vi0.3"]) / 0.6 / 1e6
    out["vco_ki_lo_mhz_per_v"] = (fk["vi0.45"] - fk["vi0.3"]) / 0.15 / 1e6
    out["vco_ki_hi_mhz_per_v"] = (fk["vi0.9"] - fk["vi0.75"]) / 0.15 / 1e6
    kis = [(fk[b] - fk[a]) / 0.15 for a, b in (("vi0.3", "vi0.45"), ("vi0.45", "vi0.6"),
                                                ("vi0.6", "vi0.75"), ("vi0.75", "vi0.9"))]
    out["vco_ki_ratio"] = max(kis) / min(kis)
    out["vco_span_lo_pct"] = 100.0 * (fk["vi0.3"] / fk["vi0.6"] - 1)
    out["vco_span_hi_pct"] = 100.0 * (fk["vi0.9"] / fk["vi0.6"] - 1)

    tr = [v for k, v in res.items() if "_tank" not in k and "_tailres" not in k]
    out["vco_i_ma"] = _need(res[f"vco_{c['name']}_k_vi0.6"], "mid", "vco_i_ma")
    out["vco_i_max_ma"] = max(_need(r, "i", "vco_i_ma") for r in tr)
    out["vco_swing_v"] = max(_need(r, "swing", "vco_swing_v") for r in tr)
    out["vco_swing_min_v"] = min(_need(r, "swing", "vco_swing_v") for r in tr)
    out["vco_pair_vgs_max_v"] = max(_need(r, "pair", "pair_vgs_v") for r in tr)
    out["vco_pair_vgd_max_v"] = max(_need(r, "pair", "pair_vgd_v") for r in tr)
    out["vco_sw_vgs_max_v"] = max(_need(r, "sw", f"sw{k}_vgs_v") for r in tr for k in range(7))
    out["vco_sw_vgd_max_v"] = max(_need(r, "sw", f"sw{k}_vgd_v") for r in tr for k in range(7))
    var = max(_need(r, "var", n) for r in tr for n in ("varp_p_v", "varp_n_v", "vari_p_v", "vari_n_v"))
    out["vco_var_vgs_max_v"] = var   # source and drain are both on the control: V_GS = V_GD
    out["vco_var_vgd_max_v"] = var

    # start-up margin: gm of one pair device (DC bias) against the tank's differential Rp
    t0, t127 = res[f"vco_{c['name']}_tank0"], res[f"vco_{c['name']}_tank127"]
    out["vco_gm_ms"] = _need(t0, "tank", "vco_gm_ms")
    out["vco_rp_min_ohm"] = min(_need(t0, "tank", "vco_rp_ohm"), _need(t127, "tank", "vco_rp_ohm"))
    out["vco_gm_margin"] = out["vco_gm_ms"] * 1e-3 * out["vco_rp_min_ohm"] / 2.0

    # tail filter: the tail code whose resonance is nearest 2 f0 at mid-band
    f2 = 2 * fk["vi0.6"]
    out["vco_tail_code_mid"] = min(tail, key=lambda k: abs(tail[k] - f2))
    out["vco_tailres_ghz"] = tail[out["vco_tail_code_mid"]] / 1e9
    out["vco_tailres_max_ghz"] = max(tail.values()) / 1e9
    out["vco_tailres_min_ghz"] = min(tail.values()) / 1e9
    out["vco_tail_codes_usable"] = len(tail)
    # every band's 2 f0 over vi 0.3..0.9 V inside the filter's span
    out["vco_tail_margin_pct"] = tail_margin_pct(tail, [2 * f_fit(*fits[vi], n) for n in range(128) for vi in VIS])
    out["vco_tail_code_run"] = tm
    out["vco_tail_table_monotonic"] = float(all(a <= b for a, b in zip(table, table[1:])))
    _write_tail_table(c["name"], table, tail, fits)

    _state.update(F=F, fits=fits, corner=c["name"], mid=mid, tail=tail, table=table,
                  f_mid=fk["vi0.6"])
    _write_csv(c["name"], F, fits, mid, fk)
    return out


_state = {}
TAILRES_SWEEP = (10e9, 26e9)    # Hz, vco_tailres.sp's AC sweep


def tail_span(res_hz, sweep=TAILRES_SWEEP):
    """{code: Hz} of the tail codes whose |Z| peak lies inside the sweep (a peak at its ends has
    left the filter's range); fails when none does or when the peak does not fall as the code
    rises (each bit adds capacitance)."""
    lo, hi = sweep
    step = (hi - lo) / 640
    tail = {k: v for k, v in res_hz.items() if lo + step < v < hi - step}
    if not tail:
        raise ValueError(f"no tail code resonates inside {lo / 1e9:g}-{hi / 1e9:g} GHz")
    ks = sorted(tail)
    if any(tail[b] > tail[a] + step for a, b in zip(ks, ks[1:]) if b == a + 1):
        raise ValueError("the tail resonance rises with the code")
    return tail


def tail_margin_pct(tail, f2s):
    """The least margin (%) of any 2 f0 in f2s inside the tail filter's span: the nearer end's
    distance over 2 f0; negative when one lies outside."""
    lo, hi = min(tail.values()), max(tail.values())
    return min(100.0 * min(hi - f, f - lo) / f for f in f2s)


def tail_table(tail, f2s):
    """The tail code whose resonance is nearest each 2 f0."""
    return [min(tail, key=lambda k: abs(tail[k] - f)) for f in f2s]


def _write_csv(name, F, fits, mid, fk):
    d = _out_dir()
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, f"vco_tuning_{name}.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["code", "vi_v", "f_hz", "source"])
        for code in sorted(F):
            for vi in sorted(F[code]):
                w.writerow([code, vi, f"{F[code][vi]:.6e}", "measured"])
        for code in range(128):
            for vi in VIS:
                w.writerow([code, vi, f"{f_fit(*fits[vi], code):.6e}", "fit"])
        for key, v in sorted(fk.items()):
            if key.startswith("vi"):
                w.writerow([mid, float(key[2:]), f"{v:.6e}", "measured_mid"])


def _write_tail_table(name, table, tail, fits):
    d = _out_dir()
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, f"vco_tailtable_{name}.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["top4", "centre_code", "f0_hz", "tail_code", "tail_res_hz"])
        for g, k in enumerate(table):
            w.writerow([g, 8 * g + 4, f"{f_fit(*fits[0.6], 8 * g + 4):.6e}", k, f"{tail[k]:.6e}"])


def curve():
    """{code: {vi: f_hz}} for the codes measured by figures() in this process."""
    if not _state:
        figures()
    return {k: dict(v) for k, v in _state["F"].items()}


def band_for(f_target_hz):
    """(code, vi_start): the code whose fitted f at vi = 0.6 V is nearest f_target, and 0.6 V."""
    if not _state:
        figures()
    fv = _state["fits"][0.6]
    code = min(range(128), key=lambda k: abs(f_fit(*fv, k) - f_target_hz))
    return code, 0.6


def tail_for(code):
    """The tail code of the logic's table for this band (indexed by the band's top 4 bits)."""
    if not _state:
        figures()
    return _state["table"][code >> 3]


def ki_hz_per_v(code, vi):
    """Local K_i (Hz/V) of a band at vi, from the fitted curves at the measured vi points."""
    if not _state:
        figures()
    vis = sorted(_state["fits"])
    lo = max([v for v in vis if v <= vi] or [vis[0]])
    hi = min([v for v in vis if v > vi] or [vis[-1]])
    if hi == lo:
        lo, hi = vis[0], vis[-1]
    return (f_fit(*_state["fits"][hi], code) - f_fit(*_state["fits"][lo], code)) / (hi - lo)


def extras():
    """Once at tt: start-up time, df/dvbv and df/dvddv at the mid band (code 64 if not measured)."""
    c = sim.corner()
    mid = _state.get("mid", 64)
    decks = [("vco_x_start", _tran(mid, 0.6, tstop=8e-9, qkick=Q_KICK_START).replace(
        "meas tran ta when", "* start-up: first time the differential swing exceeds 90 % of its final peak\n"
        "meas tran vdfin max vd from=6.5e-9 to=8e-9\nlet v90 = 0.9*vdfin\n"
        "meas tran vco_tstart_s when vd=$&v90 cross=1\necho \"vco_tstart_s = $&vco_tstart_s\"\n"
        "meas tran ta when", 1))]
    for key, kw in (("vbv_lo", dict(vbv=VBV - 0.05)), ("vbv_hi", dict(vbv=VBV + 0.05)),
                    ("vddv_lo", dict(vddv=VDDV - 0.05)), ("vddv_hi", dict(vddv=VDDV + 0.05))):
        decks.append((f"vco_x_{key}", _tran(mid, 0.6, **kw)))
    r = sim.run_many(decks)
    f = {k: _f(r[f"vco_x_{k}"], k) for k in ("vbv_lo", "vbv_hi", "vddv_lo", "vddv_hi")}
    return {
        "vco_tstart_ns": _need(r["vco_x_start"], "start", "vco_tstart_s") * 1e9,
        "vco_dfdvbv_mhz_per_v": (f["vbv_hi"] - f["vbv_lo"]) / 0.1 / 1e6,
        "vco_dfdvddv_mhz_per_v": (f["vddv_hi"] - f["vddv_lo"]) / 0.1 / 1e6,
        "vco_extras_code": mid,
    }



# ---------------------------------------------------------------------------------------------
# Phase noise by source (R3-7, R3-8): the impulse sensitivity function (ISF) from small charge
# kicks in one transient (bench/decks/vco_isf.sp), the noise currents at 16 frozen points of the
# cycle (bench/decks/vco_pnoise.sp), and the varactor gates' noise through their frequency
# sensitivity. Hajimiri and Lee: a charge q into a node at phase theta moves the phase by
# h(theta) q, h = Gamma/q_max. Then, with single-sided densities,
#     white:   S_phi(fm) = mean over the cycle of (sum_nodes h * i_n)^2 / (2 pi fm)^2
#     flicker: S_phi(fm) = (mean over the cycle of sum_nodes h * i_n(fm))^2 / (2 pi fm)^2
#     gates:   S_phi(fm) = sum_gates (df/dv_gate)^2 S_vgate(fm) / fm^2
#     L(fm)  = S_phi(fm) / 2   (small angle, single sideband)
ISF_NK = 16          # kicks, one cycle's phases
ISF_MK = 8           # periods between kicks: the amplitude's disturbance mostly decays in between
                     # (what is left lands on the next kick: the cycle's mean, the flicker's
                     # path, keeps it all)
ISF_Q = 4e-15        # C into outp (the tail gets 2 ISF_Q); ~0.007 rad, small and linear
ISF_TSTART = 4e-9    # s; the first kick, after start-up
ISF_DVBV = 0.02      # V; the varactor sets' vbv step for df/dv_gate
PN_OFFSETS = (1e4, 1e5, 1e6, 1e7)      # Hz, the offsets of the low-frequency part (vco_pnoise.sp)
PN_SOURCES = ("tank", "pair", "tail", "varbias", "bank", "load")
ISF_HARM = 5         # harmonics of the Fourier fit of h(theta)


def _knob_lines(text, values):
    """Rewrite 'let NAME = ...' and 'compose NAME values ...' control knobs, each exactly once."""
    for name, v in values.items():
        if isinstance(v, (list, tuple, np.ndarray)):
            # a negative entry goes in parentheses: ngspice reads "a -b" in a list as a - b
            new = f"compose {name} values " + " ".join(f"({x:.9g})" if x < 0 else f"{x:.9g}" for x in v)
            text, n = re.subn(rf"^compose {name} values .*$", new, text, count=1, flags=re.M)
        else:
            text, n = re.subn(rf"^let {name} = .*$", f"let {name} = {v:.9g}", text, count=1, flags=re.M)
        if n != 1:
            raise RuntimeError(f"control knob {name} not found")
    return text


def _param_line(text, code, vi, extra=""):
    """The knobs, with the band's tail code from the table (TAIL_CODE before figures())."""
    tail = _state["table"][code >> 3] if "table" in _state else TAIL_CODE
    text, n = re.subn(r"^\.param code=.*$",
                      f".param code={code} vival={vi} vpval={VMID} vbvval={VBV} vddvval={VDDV} "
                      f"tailcode={tail}{extra}", text, count=1, flags=re.M)
    if n != 1:
        raise RuntimeError("knobs not found")
    return text


def _isf_deck(code, vi, t0):
    t = open(os.path.join(HERE, "decks/vco_isf.sp")).read()
    t = _param_line(t, code, vi, f" t0={t0:.9g} nk={ISF_NK} mk={ISF_MK} tstart={ISF_TSTART:.6g} "
                                 f"qk={ISF_Q:.6g} dvbv={ISF_DVBV}")
    return _knob_lines(t, dict(tper=t0, nkick=ISF_NK, mkick=ISF_MK, tstart=ISF_TSTART, vbv0=VBV,
                               dvbv=ISF_DVBV))


def parse_isf_log(log):
    """The lines that vco_isf.sp echoes: {run: {n: dt_fs}}, tc offset, points, fvbv (kHz)."""
    zc, pts, fv, tc = {0: {}, 1: {}, 2: {}}, {}, {}, None
    num = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
    for l in log.splitlines():
        m = re.match(rf"^isf_zc (\d) (\d+) {num}\s*$", l)
        if m:
            zc[int(m.group(1))][int(m.group(2))] = float(m.group(3))
            continue
        m = re.match(rf"^isf_pt (\d+) {num} {num} {num}\s*$", l)
        if m:
            pts[int(m.group(1))] = tuple(float(m.group(i)) for i in (2, 3, 4))
            continue
        m = re.match(rf"^isf_fvbv (\d) {num}\s*$", l)
        if m:
            fv[int(m.group(1))] = float(m.group(2))
            continue
        m = re.match(rf"^isf_tc {num}\s*$", l)
        if m:
            tc = float(m.group(1))
    return zc, tc, pts, fv


def isf_steps(ref, kick, t0, tfrom, tstart, per, nk, q, avg=3):
    """Phase steps of a kicked run against its reference, kick by kick.
    ref, kick: rising zero-crossing times (s, sorted, same count). Kick k acts at
    tstart + k per + 2.5 ps (the middle of its pulse). The cumulative phase lead
    D_j = 2 pi (ref_j - kick_j) / T is averaged over the `avg` crossings before each kick; kick k's
    step is the change of D between kick k and kick k + 1.
    Returns (theta, h): the kick's phase in the cycle (rad, from the reference's rising crossing
    of outp - outn) and h = step / q (rad/C)."""
    ref, kick = np.asarray(ref, float), np.asarray(kick, float)
    if ref.shape != kick.shape or ref.size < nk * 2:
        raise ValueError("isf: crossing lists of unequal or short length")
    T = float(np.mean(np.diff(ref)))
    if not (0.5 * t0 < T < 1.5 * t0):
        raise ValueError(f"isf: period {T:.4g} s far from the expected {t0:.4g} s")
    D = 2 * np.pi * (ref - kick) / T
    tk = tstart + np.arange(nk + 1) * per + 2.5e-12
    Dk = []
    for t in tk:
        idx = np.nonzero(ref < t)[0]
        if idx.size < avg:
            raise ValueError("isf: too few crossings before a kick")
        Dk.append(float(np.mean(D[idx[-avg:]])))
    theta = []
    for t in tk[:-1]:
        j = np.nonzero(ref < t)[0][-1]
        theta.append(2 * np.pi * ((t - ref[j]) / T % 1.0))
    return np.array(theta), np.diff(Dk) / q


def fourier_fit(theta, h, nh=ISF_HARM):
    """Least-squares Fourier series of h(theta) to nh harmonics: returns a function of theta."""
    theta, h = np.asarray(theta, float), np.asarray(h, float)
    if theta.size < 2 * nh + 1:
        raise ValueError("fourier_fit: fewer points than coefficients")
    cols = [np.ones_like(theta)]
    for n in range(1, nh + 1):
        cols += [np.cos(n * theta), np.sin(n * theta)]
    c = np.linalg.lstsq(np.stack(cols, 1), h, rcond=None)[0]

    def f(x):
        x = np.asarray(x, float)
        y = c[0] * np.ones_like(x)
        for n in range(1, nh + 1):
            y = y + c[2 * n - 1] * np.cos(n * x) + c[2 * n] * np.sin(n * x)
        return y
    return f


def l_white_dbc(h_rms2, s_i, fm):
    """L(fm) in dBc/Hz of a white current of single-sided density s_i (A^2/Hz) into a node whose
    ISF has mean square h_rms2 ((rad/C)^2): S_phi = h_rms2 s_i / (2 pi fm)^2, L = S_phi / 2."""
    if h_rms2 <= 0 or s_i <= 0 or fm <= 0:
        raise ValueError("l_white_dbc: non-positive input")
    return 10 * np.log10(h_rms2 * s_i / (2 * (2 * np.pi * fm) ** 2))


def l_fm_dbc(s_f, fm):
    """L(fm) in dBc/Hz of a frequency noise of single-sided density s_f (Hz^2/Hz):
    S_phi = s_f / fm^2, L = S_phi / 2."""
    if s_f <= 0 or fm <= 0:
        raise ValueError("l_fm_dbc: non-positive input")
    return 10 * np.log10(s_f / (2 * fm ** 2))


def group_of(dev):
    """The source a noisy device belongs to (device paths as ngspice's onoise_ vectors name them)."""
    d = dev.lower()
    if d == "rin":
        return None            # the bench's dummy input (vco_pnoise.sp), not the VCO's
    if d in ("rldp", "rldn"):
        return "load"          # the next stages' loss (their equivalent's rld: its thermal noise)
    if d.startswith("n.xpair."):
        return "pair"
    if d.startswith(("n.xts.", "r.xts.", "n.xmr.", "n.xmo.")):
        return "tail"
    if re.match(r"^n\.xv[pi]\.x(rs|rb|mb|mi)", d):
        return "varbias"
    if ".xbank." in d or d.startswith("n.xbank."):
        return "bank"
    if re.match(r"^(n|r)\.(xlm|xlt|xtb|xvp|xvi)\.", d):
        return "tank"
    raise ValueError(f"noise source {dev!r} belongs to no group")


_NUM = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


def parse_pnoise_log(log):
    """vco_pnoise.sp's printout: per point k and frequency, {device: density}; the gains it used
    {k: (hp, hn, ht)}; the gates' output
    densities {(set, f): density}; the tail filter's corner (kHz) and low-frequency gain.
    Device totals only: a name that extends another printed name by '_...' is one of its generators."""
    blocks, gates, cur, corner, gain, gains, tailn = {}, {}, None, None, None, {}, {}
    for l in log.splitlines():
        m = re.match(rf"^pn_gains (\d+) {_NUM} {_NUM} {_NUM}\s*$", l)
        if m:
            gains[int(m.group(1))] = tuple(float(m.group(i)) for i in (2, 3, 4))
            continue
        m = re.match(rf"^pn_point (\d+) {_NUM}\s*$", l)
        if m:
            cur = blocks.setdefault((int(m.group(1)), float(m.group(2))), {})
            continue
        m = re.match(rf"^pn_gate (varp|vari) {_NUM}\s*$", l)
        if m:
            cur = None
            gates[(m.group(1), float(m.group(2)))] = {}
            gkey = (m.group(1), float(m.group(2)))
            continue
        m = re.match(rf"^pn_tail_corner_khz {_NUM}\s*$", l)
        if m:
            corner = float(m.group(1))
            continue
        m = re.match(rf"^pn_tailnoise (open|closed) {_NUM} {_NUM}\s*$", l)
        if m:
            tailn[(m.group(1), float(m.group(2)))] = float(m.group(3))
            continue
        m = re.match(rf"^pn_vbv_corner (varp|vari) {_NUM}\s*$", l)
        if m:
            gains[m.group(1)] = float(m.group(2))      # kHz, kept beside the points' gains
            continue
        m = re.match(rf"^pn_tail_gain {_NUM}\s*$", l)
        if m:
            gain = float(m.group(1))
            continue
        m = re.match(rf"^onoise_(\S+) = {_NUM}\s*$", l)
        if m:
            if cur is not None:
                cur[m.group(1)] = float(m.group(2))
            elif gates:
                gates[gkey][m.group(1)] = float(m.group(2))
    for b in list(blocks.values()):
        names = set(b)
        for n in list(b):
            if n == "spectrum" or any(n.startswith(o + "_") for o in names if o != n):
                del b[n]
    gate_tot = {k: v["spectrum"] for k, v in gates.items() if "spectrum" in v}
    return blocks, gate_tot, corner, gain, gains, tailn


def tail_side(dev):
    """A device that reaches the tank only through the tail node (held in vco_pnoise.sp): its
    white noise counts at 2 f0, where the tail node's impulse sensitivity lives."""
    return dev.lower().startswith(("n.xts.", "r.xts.", "r.xlt.", "n.xtb.", "r.xtb.", "n.xmr.", "n.xmo."))


def pn_by_source(blocks, sign, dfdvg, gate_density, fms=PN_OFFSETS, f0=None, parts=None, f2=None):
    """L(fm) in dBc/Hz by source from the frozen-point densities.
    blocks: {(k, f): {device: density of y, where d(phase)/dt = 1e12 y}} for 16 points k;
    sign: {device: [s_k]} the sign of each point's h-sum for the devices whose low-frequency
    (flicker) noise enters through the cycle's mean (pair, tail); dfdvg: {set: df/dv of one
    gate, Hz/V}; gate_density: {(set, fm): V/rtHz}. The white part is read at f0, and at f2 (2 f0,
    if given) for the devices behind the tail node. Returns {source: {fm: dBc/Hz}}; a dict given as
    parts gets {source: {fm: (white, low-frequency)}} in (rad/s)^2/Hz of d(phase)/dt."""
    ks = sorted({k for k, _ in blocks})
    f0 = f0 if f0 is not None else max(f for _, f in blocks)
    white = {}
    for k in ks:
        for dev, e in blocks[(k, f0)].items():
            g = group_of(dev)
            if g is None:
                continue
            if f2 is not None and tail_side(dev):
                e = blocks[(k, f2)][dev]
            white[g] = white.get(g, 0.0) + (1e12 * e) ** 2 / len(ks)
    out = {}
    for src in PN_SOURCES:
        out[src] = {}
        for fm in fms:
            s_w = white.get(src, 0.0)              # (rad/s)^2/Hz, white, through every harmonic
            s_lf = 0.0
            for dev, s in sign.items():
                if group_of(dev) != src:
                    continue
                c = np.mean([s[k] * 1e12 * blocks[(k, fm)].get(dev, 0.0) for k in ks])
                s_lf += c * c                       # flicker and low-frequency noise, through h's mean
            if src == "varbias":                    # the gates' noise through df/dv_gate, as d(phase)/dt
                s_lf += sum(2 * (2 * np.pi * dfdvg[st]) ** 2 * gate_density[(st, fm)] ** 2 for st in dfdvg)
            if parts is not None:
                parts.setdefault(src, {})[fm] = (s_w, s_lf)
            s_phi = (s_w + s_lf) / (2 * np.pi * fm) ** 2
            out[src][fm] = 10 * np.log10(s_phi / 2) if s_phi > 0 else -np.inf
    return out


def pn_total(by_src):
    fms = sorted(next(iter(by_src.values())))
    return {fm: 10 * np.log10(sum(10 ** (by_src[s][fm] / 10) for s in by_src)) for fm in fms}


def flicker_corner_hz(total, white_1mhz_dbc=None):
    """The 1/f^3 corner: the offset where L(f) f^2 is twice its white (1/f^2) level, found on the
    offsets' log scale. total: {fm: dBc/Hz}; the white level is L f^2 at the highest offset."""
    fms = sorted(total)
    y = [total[f] + 20 * np.log10(f) for f in fms]     # L f^2, flat where white
    w = y[-1]
    for i in range(len(fms) - 1, 0, -1):
        if y[i - 1] - w >= 10 * np.log10(2) > y[i] - w:
            a, b = y[i - 1] - w - 3.0103, y[i] - w - 3.0103
            x = np.log10(fms[i - 1]) + (np.log10(fms[i]) - np.log10(fms[i - 1])) * a / (a - b)
            return 10 ** x
    if y[0] - w < 10 * np.log10(2):
        return fms[0]          # no 1/f^3 region above the lowest offset: the corner is below it
    raise ValueError("flicker_corner_hz: L f^2 not monotonic")


def noise_figures():
    """Phase noise at 8 GHz (the band nearest it, vi = 0.6 V) by source, at the corner in force."""
    if not _state:
        figures()
    c = sim.corner()
    code = _state["mid"]
    f_mid = _state["f_mid"]
    t0 = 1.0 / f_mid
    per = (ISF_MK + 1.0 / ISF_NK) * t0
    tfrom = ISF_TSTART - 4 * t0
    _, log = sim.run(_with_load(_isf_deck(code, 0.6, t0), *_load_now()), f"vco_{c['name']}_isf")
    zc, tc, pts, fv = parse_isf_log(log)
    n = ISF_NK * ISF_MK + 6
    if any(len(zc[r]) != n for r in zc) or len(pts) != 16 or len(fv) != 3 or tc is None:
        raise sim.SimError("vco_isf: crossings, points or df/dvbv missing from the log")
    cross = {r: [tfrom + (j - 1) * t0 + zc[r][j] * 1e-15 for j in range(1, n + 1)] for r in zc}
    th_p, h_p = isf_steps(cross[0], cross[1], t0, tfrom, ISF_TSTART, per, ISF_NK, ISF_Q)
    th_t, h_t = isf_steps(cross[0], cross[2], t0, tfrom, ISF_TSTART, per, ISF_NK, 2 * ISF_Q)
    hp, ht = fourier_fit(th_p, h_p), fourier_fit(th_t, h_t)
    theta = 2 * np.pi * np.arange(16) / 16          # the frozen points, from the crossing at tc
    hpk, hnk, htk = hp(theta), hp(theta - np.pi), ht(theta)   # outn is outp half a cycle later

    t = _with_load(open(os.path.join(HERE, "decks/vco_pnoise.sp")).read(), *_load_now())
    t = _param_line(t, code, 0.6)
    vt = [pts[k][2] for k in range(16)]
    t = _knob_lines(t, dict(vpv=[pts[k][0] for k in range(16)], vnv=[pts[k][1] for k in range(16)],
                            vtv=vt, hpv=hpk * 1e-12, hnv=hnk * 1e-12, htv=htk * 1e-12,
                            fzero=f_mid, vtdc=float(np.mean(vt)), vddvdc=VDDV, vbyph=c["vdd"]))
    _, plog = sim.run(t, f"vco_{c['name']}_pnoise")
    blocks, gates, corner, gain, gains, tailn = parse_pnoise_log(plog)
    if len(blocks) != 16 * (2 + len(PN_OFFSETS)) or len(gates) != 2 * len(PN_OFFSETS) or corner is None:
        raise sim.SimError("vco_pnoise: points, gate densities or the tail corner missing from the log")
    if "varp" not in gains or "vari" not in gains:
        raise sim.SimError("vco_pnoise: the gates' vbv corners missing from the log")
    vbv_corner = {s: gains.pop(s) for s in ("varp", "vari")}
    want = np.stack([hpk, hnk, htk], 1) * 1e-12
    got = np.array([gains.get(k, (np.nan,) * 3) for k in range(16)])
    if not np.allclose(got, want, rtol=1e-4, atol=1e-6):
        raise sim.SimError("vco_pnoise: the ISF gains in force differ from those written")
    fz = min(f for _, f in blocks if f > 1e9)          # f0 as printed (6 digits); 2 f0 above it
    f2 = max(f for _, f in blocks)
    sign = {}
    for dev in blocks[(0, PN_OFFSETS[0])]:
        g = group_of(dev)
        if dev.startswith("n.xpair.xm1."):
            sign[dev] = np.sign(htk - hpk)        # drain on outp, source on the tail
        elif dev.startswith("n.xpair.xm2."):
            sign[dev] = np.sign(htk - hnk)
        elif g == "tail":
            sign[dev] = np.sign(htk)              # through the tail current into the tail node
    dfdvg = {"varp": (fv[1] - fv[0]) * 1e3 / ISF_DVBV / 2, "vari": (fv[2] - fv[0]) * 1e3 / ISF_DVBV / 2}
    parts = {}
    by = pn_by_source(blocks, sign, dfdvg, gates, f0=fz, parts=parts, f2=f2)
    tot = pn_total(by)
    out = {"vco_pn_1mhz_dbc": tot[1e6], "vco_pn_10mhz_dbc": tot[1e7],
           "vco_pn_fc_khz": flicker_corner_hz(tot) / 1e3}
    for s in PN_SOURCES:
        out[f"vco_pn_1mhz_{s}_dbc"] = by[s][1e6]
    out["vco_pn_10mhz_tail_dbc"] = by["tail"][1e7]
    # the tail's low-frequency part alone (ib, the diode, the filter resistor, the mirror's
    # flicker through h's mean: R3-8)
    lf = parts["tail"][1e6][1]
    out["vco_pn_1mhz_tail_lf_dbc"] = 10 * np.log10(lf / (2 * np.pi * 1e6) ** 2 / 2) if lf > 0 else -999.0
    out["vco_pn_varbias_below_tank_db"] = by["tank"][1e6] - by["varbias"][1e6]
    out["vco_tail_corner_khz"] = corner
    out["vco_vbv_corner_varp_khz"] = vbv_corner["varp"]
    out["vco_vbv_corner_vari_khz"] = vbv_corner["vari"]
    if len(tailn) != 2 * len(PN_OFFSETS):
        raise sim.SimError("vco_pnoise: the tail current's noise, filter in and bypassed, missing")
    # R3-8: how far the filter puts the tail current's noise below the unfiltered mirror's
    out["vco_tail_filter_gain_1mhz_db"] = 20 * np.log10(tailn[("closed", 1e6)] / tailn[("open", 1e6)])
    out["vco_tail_in_1mhz_pa"] = tailn[("open", 1e6)] * 1e12
    out["vco_isf_hp_rms_per_pc"] = float(np.sqrt(np.mean(hp(np.linspace(0, 2 * np.pi, 256)) ** 2))) * 1e-12
    out["vco_isf_ht_mean_per_pc"] = float(np.mean(ht(np.linspace(0, 2 * np.pi, 256)))) * 1e-12
    out["vco_dfdvgate_varp_mhz_per_v"] = dfdvg["varp"] / 1e6
    out["vco_dfdvgate_vari_mhz_per_v"] = dfdvg["vari"] / 1e6
    _state["pn"] = dict(by=by, tot=tot, th_p=th_p, h_p=h_p, th_t=th_t, h_t=h_t)
    _write_pn_csv(c["name"], by, tot, th_p, h_p, th_t, h_t)
    return out


def _write_pn_csv(name, by, tot, th_p, h_p, th_t, h_t):
    d = _out_dir()
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, f"vco_pn_{name}.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["source", "offset_hz", "l_dbc_hz"])
        for s in PN_SOURCES:
            for fm in sorted(by[s]):
                w.writerow([s, f"{fm:.6g}", f"{by[s][fm]:.4f}"])
        for fm in sorted(tot):
            w.writerow(["total", f"{fm:.6g}", f"{tot[fm]:.4f}"])
    with open(os.path.join(d, f"vco_isf_{name}.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["node", "theta_rad", "h_rad_per_c"])
        for th, h in zip(th_p, h_p):
            w.writerow(["outp", f"{th:.6f}", f"{h:.6e}"])
        for th, h in zip(th_t, h_t):
            w.writerow(["tail", f"{th:.6f}", f"{h:.6e}"])


# ---------------------------------------------------------------------------------------------
# Supplies, vbv and temperature (bench/decks/vco_push.sp): one run a case, central differences.
PUSH_DV = 0.05       # V, each supply's and vbv's step either way
PUSH_CASES = 11


def parse_push_log(log):
    """{case: f offset in kHz} from vco_push.sp's 'push_f case df_khz' lines."""
    out = {}
    for l in log.splitlines():
        m = re.match(rf"^push_f (\d+) {_NUM}\s*$", l)
        if m:
            out[int(m.group(1))] = float(m.group(2))
    return out


def push_figures(df_khz, f_hz, dv=PUSH_DV, t_lo=-40.0, t_hi=125.0):
    """The sensitivities from the case offsets (kHz from a common reference): central differences
    in MHz/V, and the drift (f(t_hi) - f(t_lo)) / f / (t_hi - t_lo) in ppm/K."""
    if set(df_khz) != set(range(PUSH_CASES)):
        raise ValueError(f"push: cases {sorted(df_khz)} instead of 0..{PUSH_CASES - 1}")
    d = lambda a, b: (df_khz[a] - df_khz[b]) * 1e3 / (2 * dv) / 1e6
    core, code, codein, vbv = d(1, 2), d(3, 4), d(5, 6), d(7, 8)
    return {
        "vco_push_vddv_mhz_per_v": core + code,     # the whole rail moves both
        "vco_push_core_mhz_per_v": core,
        "vco_code_push_mhz_per_v": code,
        "vco_code_in_push_mhz_per_v": codein,
        "vco_kvbv_mhz_per_v": vbv,
        "vco_drift_ppm_per_k": (df_khz[10] - df_khz[9]) * 1e3 / f_hz / (t_hi - t_lo) * 1e6,
    }


VBV_SETS = ("p", "i")


def vbv_filter(figs):
    """{set: (pole in Hz, floor a)} of vbv's path to each varactor set's gates (vco_vbv.sp),
    T(f) = (1 - a) / (1 + j f / f_pole) + a: the floor a is T's real part well above the pole,
    relative to T at 10 Hz, and the pole follows from where |T| falls through 0.7071 of it,
    |T|^2 = (1 + a^2 x^2) / (1 + x^2), x = f / f_pole. Fails on a missing figure, T at 10 Hz
    off 1 by more than 1 %, a floor of 0.1 or more, or a crossing that is not above 0."""
    out = {}
    for s in VBV_SETS:
        try:
            t0, fh, a = (figs[f"vbv_{k}_{s}"] for k in ("t0", "f707_hz", "floor"))
        except KeyError as e:
            raise ValueError(f"vco_vbv: figure {e} missing")
        if not all(np.isfinite((t0, fh, a))) or abs(t0 - 1) > 0.01 or fh <= 0 or abs(a) >= 0.1:
            raise ValueError(f"vco_vbv: set {s}: T(10 Hz) {t0}, f_0.707 {fh} Hz, floor {a}")
        a /= t0
        m2 = 0.5
        out[s] = (fh / np.sqrt((1 - m2) / (m2 - a * a)), a)
    return out


def supply_figures():
    """df/dvddv (core and code re-buffers apart, and summed), df/d(code inputs' vdda level),
    df/dvbv and the drift from -40 to 125 C, at the band nearest 8 GHz, vi = vp = 0.6 V
    (bench/decks/vco_push.sp); and the start-up bypass of the cells (bench/decks/vco_bypass.sp)."""
    if not _state:
        figures()
    c = sim.corner()
    t0 = 1.0 / _state["f_mid"]
    t = _with_load(open(os.path.join(HERE, "decks/vco_push.sp")).read(), *_load_now())
    t = _param_line(t, _state["mid"], 0.6)
    t = _knob_lines(t, dict(tper=t0, vddv0=VDDV, vbv00=VBV, vcode0=c["vdd"], dv=PUSH_DV, temp0=c["temp"]))
    res = sim.run_many([(f"vco_{c['name']}_push", t),
                        (f"vco_{c['name']}_bypass", open(os.path.join(HERE, "decks/vco_bypass.sp")).read()),
                        (f"vco_{c['name']}_vbv", open(os.path.join(HERE, "decks/vco_vbv.sp")).read())],
                       logs=True)
    df = parse_push_log(res[f"vco_{c['name']}_push"][1])
    try:
        out = push_figures(df, 1.0 / t0 + df.get(0, 0.0) * 1e3)
    except ValueError as e:
        raise sim.SimError(str(e))
    out["vco_push_code"] = _state["mid"]
    # R3-14, the cells' part: the bypass settles the gates, opening it leaves a small step, the
    # MOhm bias holds the gates at vbv against leakage, and the bypass devices stay within stress
    byp = res[f"vco_{c['name']}_bypass"][0]
    for k in ("vco_byp_settle_ns", "vco_byp_step_varp_mv", "vco_byp_step_vari_mv", "vco_byp_step_tail_mv",
              "vco_byp_sw_vgs_max_v", "vco_byp_sw_vgd_max_v", "vco_gate_dc_err_varp_mv",
              "vco_gate_dc_err_vari_mv", "vco_gate_dc_err_tail_mv"):
        out[k] = _need(byp, "bypass", k)
    # vbv's path to the varactor gates: the bias RC's pole and the floor past it
    try:
        vf = vbv_filter(res[f"vco_{c['name']}_vbv"][0])
    except ValueError as e:
        raise sim.SimError(str(e))
    for s, (fp, a) in vf.items():
        out[f"vco_vbv_pole_{s}_hz"] = fp
        out[f"vco_vbv_floor_{s}"] = a
    return out

def analog_figures():
    """The tuning figures, K_p under the name of the drawn core's row (thulc8_vco: kp)."""
    out = figures()
    out["kp_mhz_per_v"] = out["vco_kp_mhz_per_v"]
    return out


def main():
    makers = [analog_figures if "--analog" in sys.argv else figures]
    if "--noise" in sys.argv:
        makers.append(noise_figures)
    if "--supply" in sys.argv:
        makers.append(supply_figures)
    if "--extras" in sys.argv:
        makers.append(extras)
    return sim.print_figures(*makers)


if __name__ == "__main__":
    sys.exit(main())

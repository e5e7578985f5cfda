"""Random jitter at the output (8 GHz), 10 kHz to 100 MHz: each source shaped by its loop transfer.

Phase noise as a one-sided phase PSD S(f) in rad^2/Hz, S = 2 * 10^(L/10) for L in dBc/Hz. At an
operating point (loop.Op; f0 = f_vco; H, E = 1 - H and Z_p from model/loop.py; w = 2 pi f):

    ref      S = N^2 |H|^2 S_ref            S_ref: the specification's -150 dBc/Hz floor at 250 MHz
    refbuf   S = N^2 |H|^2 S(noise_refbuf_pn_dbc)       the same, referred to the detector input
    div      S = N^2 |H|^2 S(noise_div_pn_dbc)
    pfd      S = N^2 |H|^2 S(noise_pfd_pn_dbc)
    cp_p     S = |2 pi K_p Z_p / (j w) E|^2 S_i,p        S_i, S_v: see below      [A^2/Hz, V^2/Hz]
    cp_i     S = |2 pi K_i / (j w C_int) E|^2 S_i,i
    rp       S = |2 pi K_p Z_p / (j w) E|^2 4 k T / R_p   R_p's noise as a current into vp
    vmid     S = |2 pi K_p / (j w (1 + j w R_p C_r)) E|^2 S_v,vmid   vmid reaches vp through R_p, C_r
    vbv      S = |2 pi K_vbv(f) / (j w) E|^2 S_v,vbv     K_vbv(f) through the varactors' bias RC
             (model/supply.py's k_vbv)
    vco      S = |E|^2 S_vco,   L_vco(f) = L(1 MHz) (1 MHz / f)^2 (1 + f_c/f) / (1 + f_c/1 MHz)
    vddv     S = |2 pi K_push / (j w) E|^2 S_v,vddv      the VCO's pushing by its rail
    vddd     S = |2 pi f0 d H|^2 S_v,vddd,  d = |div_delay_push| + |pfd_delay_push| (s/V): edge
             delays pushed by vddd, the detector's added in phase with the divider's as a bound
    outbuf   the rms jitter noise_outbuf_jit_fs, added in quadrature

    S_i, S_v: bench/noise.py's fits, white (1 + f_c/f) / (1 + (f/f_p)^2) (noise_<x>_a2_hz or
    _v2_hz, _fc_hz, _pole_hz), one-sided. R_p's 4kT/R_p is not in noise_cp_p: that bench takes the
    pump's noise while on less the same held idle, which holds R_p's.

    rms jitter = sqrt(integral of S df over 10 kHz .. 100 MHz) / (2 pi f0)

Every source's figure rj_<src>_fs is taken at the band and vi where the total rj_ps is worst, so
that they add in quadrature to rj_ps.
"""
import math

import numpy as np

from . import loop as L
from . import params as P
from . import supply as S

F_LO, F_HI = 1e4, 1e8                      # Hz, integration band (specification)
F_INT = np.logspace(4, 8, 1601)            # Hz, 400 points a decade
REF_FLOOR_DBC = -150.0                     # dBc/Hz at the reference (specification)
SOURCES = ("ref", "refbuf", "div", "pfd", "cp_p", "cp_i", "rp", "vmid", "vbv", "vco", "vddv",
           "vddd", "outbuf")
# The architecture's RJ budget (ps) by group of sources.
BUDGET_PS = {"ref": (("ref", "refbuf"), 0.08), "PFD+pumps": (("pfd", "cp_p", "cp_i"), 0.15),
             "Rp": (("rp",), 0.05), "vmid/vbv": (("vmid", "vbv"), 0.10),
             "VCO with regulator": (("vco", "vddv"), 0.15), "dividers": (("div", "vddd"), 0.10),
             "outbuf": (("outbuf",), 0.05)}
FITTED = {"cp_p": "a2", "cp_i": "a2", "vmid": "v2", "vbv": "v2", "vddv": "v2", "vddd": "v2"}
NAMES = ["vco_pn_1mhz_dbc", "vco_pn_fc_khz", "noise_refbuf_pn_dbc", "noise_div_pn_dbc",
         "noise_pfd_pn_dbc", "noise_outbuf_jit_fs", "vco_kvbv_mhz_per_v", "vco_push_vddv_mhz_per_v",
         "div_delay_push_ps_per_v", "pfd_delay_push_ps_per_v"]
NAMES += [f"noise_{x}_{q}" for x, u in FITTED.items() for q in (f"{u}_hz", "fc_hz", "pole_hz")]
NAMES += S.VBV_FILTER


def s_of_l(l_dbc):
    """rad^2/Hz (one-sided) from L in dBc/Hz."""
    return 2.0 * 10.0 ** (np.asarray(l_dbc, dtype=float) / 10.0)


def l_of_s(s):
    """dBc/Hz from a one-sided phase PSD."""
    return 10.0 * np.log10(np.asarray(s, dtype=float) / 2.0)


def flicker(white, fc, f, fp=math.inf):
    """bench/noise.py's fit: white above the 1/f corner fc, rolled off by a pole at fp.
    [A^2/Hz or V^2/Hz, one-sided]"""
    f = np.asarray(f, dtype=float)
    return white * (1.0 + fc / f) / (1.0 + (f / fp) ** 2)


def jitter_s(s, f, f0):
    """rms jitter (s) of a one-sided phase PSD s(f) over the grid f, at the carrier f0."""
    return math.sqrt(np.trapezoid(s, f) if hasattr(np, "trapezoid") else np.trapz(s, f)) / (2 * math.pi * f0)


def vco_l_dbc(l1m, fc, f):
    """The free-running VCO: 1/f^2 above the 1/f^3 corner fc, L(1 MHz) = l1m."""
    f = np.asarray(f, dtype=float)
    return l1m + 20 * np.log10(1e6 / f) + 10 * np.log10((1 + fc / f) / (1 + fc / 1e6))


def inputs(figs):
    """The noise figures of the run (raises MissingFigure naming every missing one)."""
    return P.need_all(figs, NAMES)


def output_psd(p, nz, op, f):
    """{source: S(f) at the output, rad^2/Hz} at the operating point op (outbuf not included)."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    h, e = L.closed_loop(op, f), L.error_transfer(op, f)
    n2h2 = op.n ** 2 * np.abs(h) ** 2
    fm = lambda k_hz_per_v: np.abs(2 * np.pi * k_hz_per_v / s * e) ** 2  # noqa: E731  FM -> phase
    to_vp = np.abs(L.z_p(op, s)) ** 2                         # current into vp -> v_p^2
    kvbv = S.k_vbv(p, op, nz, f)
    d_vddd = (abs(nz["div_delay_push_ps_per_v"]) + abs(nz["pfd_delay_push_ps_per_v"])) * 1e-12

    def fit(x):
        u = FITTED[x]
        return flicker(nz[f"noise_{x}_{u}_hz"], nz[f"noise_{x}_fc_hz"], f, nz[f"noise_{x}_pole_hz"])
    return {
        "ref": n2h2 * s_of_l(REF_FLOOR_DBC),
        "refbuf": n2h2 * s_of_l(nz["noise_refbuf_pn_dbc"]),
        "div": n2h2 * s_of_l(nz["noise_div_pn_dbc"]),
        "pfd": n2h2 * s_of_l(nz["noise_pfd_pn_dbc"]),
        "cp_p": fm(op.kp) * to_vp * fit("cp_p"),
        "cp_i": fm(op.ki) / np.abs(s * op.cint) ** 2 * fit("cp_i"),
        "rp": fm(op.kp) * to_vp * 4 * P.K_BOLTZMANN * p.temp_k / op.rp,
        "vmid": fm(op.kp) / np.abs(1 + s * op.rp * op.cr) ** 2 * fit("vmid"),
        "vbv": fm(kvbv) * fit("vbv"),
        "vco": np.abs(e) ** 2 * s_of_l(vco_l_dbc(nz["vco_pn_1mhz_dbc"], nz["vco_pn_fc_khz"] * 1e3, f)),
        "vddv": fm(nz["vco_push_vddv_mhz_per_v"] * 1e6) * fit("vddv"),
        "vddd": (2 * np.pi * op.f_vco * d_vddd) ** 2 * np.abs(h) ** 2 * fit("vddd"),
    }


def jitter_by_source(p, nz, op):
    """{source: rms jitter in s} and the total at op."""
    psd = output_psd(p, nz, op, F_INT)
    out = {k: jitter_s(v, F_INT, op.f_vco) for k, v in psd.items()}
    out["outbuf"] = nz["noise_outbuf_jit_fs"] * 1e-15
    total = math.sqrt(sum(v * v for v in out.values()))
    return out, total


def rj_figures(p, figs, ops=None):
    """rj_ps at the band and vi where it is worst, and each source's share there (rj_<src>_fs);
    model_rj_own_<src>_fs is each source's own worst over the operating points."""
    nz = inputs(figs)
    rows = []
    for op in (ops if ops is not None else L.operating_points(p)):
        by, total = jitter_by_source(p, nz, op)
        rows.append((op, by, total))
    op, by, total = P.worst(rows, key=lambda r: r[2])
    out = {"rj_ps": total * 1e12, "model_rj_code": op.code, "model_rj_vi_v": op.vi}
    out.update({f"rj_{k}_fs": by[k] * 1e15 for k in SOURCES})
    out.update({f"model_rj_own_{k}_fs": max(r[1][k] for r in rows) * 1e15 for k in SOURCES})
    return out


def worst_op(p, figs):
    """The operating point where rj is worst (for the plot)."""
    nz = inputs(figs)
    return P.worst(((op, jitter_by_source(p, nz, op)[1]) for op in L.operating_points(p)))[0]

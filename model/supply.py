"""Supply-induced jitter at the sampling switch: 20 mV peak-to-peak on vdda, tones 1 to 50 MHz.

A tone of amplitude A = 10 mV at f_m on vdda reaches each node as A * T_node (the complex ripple
per volt of vdda that bench/paths.py measures with the real loads: path_<node>_<f>mhz_mag/deg).
Each path turns its node's ripple v into an output edge displacement dt (a phasor in s, later edges
positive; w = 2 pi f_m; H, E = 1 - H at the operating point; f0 = f_vco):

    vco      FM by the VCO's rail        dt = -K_push v_vddv E / (j w f0)    (vco_push_vddv: the
             core and the code lines' re-buffers on vddv, which the whole rail moves together)
    code     FM by the code inputs' vdda level, which the logic drives (R2-3: what the re-buffers
             leave of it)                dt = -K_code,in v_vdda E / (j w f0),  v_vdda = A
    vmid     FM through R_p, C_r         dt = -K_p v_vmid / (1 + j w R_p C_r) E / (j w f0)
    vbv      FM by the varactors' bias   dt = -K_vbv(f) v_vbv E / (j w f0),   K_vbv(f) below
    refbuf   reference edge delay        dt = +d_refbuf v_vddd H
    div      feedback edge delay         dt = -d_div v_vddd H
    pfd      detector delay              dt = +-d_pfd v_vddd H: the bench measures the reference
             edge to UP; the feedback edge to DN goes through the same cell and may cancel it, so
             the sign that makes the sum worse is taken
    outbuf   sampling-edge delay         dt = +P_v v_vddv + Q_b Y_b A: outbuf's push by vddv, and by
             its bias current from bias_cgm on vdda (Y_b per volt of vdda, Q_b per ampere);
             P_v, Q_b measured at 1, 10 and 50 MHz, magnitude and phase linear in log f between
    pump     the pumps' offset per volt of vdda through H: left out until bench/pump.py prints
             pump_offset_ps_per_v (PENDING below)

vbv reaches each varactor set's gates through its MOhm bias RC (bench/decks/vco_vbv.sp): a pole
f_x and a floor a_x that the bypass switches carry past it. With K_vbv,DC scaled like K_p,

    K_vbv(f) = K_vbv,DC (K_p T_p(f) + K_i T_i(f)) / (K_p + K_i),   T_x = (1 - a_x)/(1 + j f/f_x) + a_x

Summed with their phases; the rms is |sum| / sqrt 2. sij_ps is the worst over tones, bands and vi;
sij_<path>_fs each path's share at that worst point.
"""
import math

import numpy as np

from . import loop as L
from . import params as P

RIPPLE_PP_V = 20e-3                       # specification: 20 mV peak-to-peak on vdda
TONES_MHZ = (1, 2, 5, 10, 20, 50)
NODES = ("vddv", "vddd", "vmid", "vbv")
PATHS = ("vco", "code", "vmid", "vbv", "refbuf", "div", "pfd", "outbuf")
PENDING = {"pump": "pump_offset_ps_per_v (static phase per volt of vdda) is not printed by bench/pump.py"}
# The architecture's sij budget (ps) by group of paths.
BUDGET_PS = {"VCO via ldo_v, code lines": (("vco", "code"), 0.10), "vmid/vbv": (("vmid", "vbv"), 0.10),
             "pump match": (("pump",), 0.05), "dividers+PFD via ldo_d": (("refbuf", "div", "pfd"), 0.10),
             "outbuf via its coupling": (("outbuf",), 0.05)}
VBV_FILTER = ["vco_vbv_pole_p_hz", "vco_vbv_floor_p", "vco_vbv_pole_i_hz", "vco_vbv_floor_i"]
PUSH_TONES_MHZ = (1, 10, 50)              # outbuf's push measured (bench/io_blocks.py)
SENS = ["vco_push_vddv_mhz_per_v", "vco_code_in_push_mhz_per_v", "vco_kvbv_mhz_per_v",
        "refbuf_push_fs_per_mv", "div_delay_push_ps_per_v", "pfd_delay_push_ps_per_v"]
SENS += [f"outbuf_push_{s}_{t}mhz_{q}" for s in ("vddv", "ib") for t in PUSH_TONES_MHZ for q in ("mag", "deg")]
SENS += [f"outbuf_ib_vdda_{t}mhz_{q}" for t in TONES_MHZ for q in ("mag", "deg")]


def path_names():
    return [f"path_{n}_{t}mhz_{q}" for n in NODES for t in TONES_MHZ for q in ("mag", "deg")]


def vbv_filter(figs):
    """{set: (f_x, a_x)} of vbv's path to the varactor gates; a pole not above 0 or a floor not
    within 0..0.1 is a broken measurement."""
    f = P.need_all(figs, VBV_FILTER)
    out = {}
    for x in ("p", "i"):
        fx, ax = f[f"vco_vbv_pole_{x}_hz"], f[f"vco_vbv_floor_{x}"]
        if not (math.isfinite(fx) and fx > 0 and math.isfinite(ax) and 0 <= ax < 0.1):
            raise ValueError(f"vbv's path to the {x} varactors: pole {fx} Hz, floor {ax}")
        out[x] = (fx, ax)
    return out


def k_vbv(p, op, figs, f):
    """Hz/V (complex): the VCO's gain from vbv at f (Hz, scalar or array) at the operating point."""
    filt = vbv_filter(figs)
    t = {x: (1 - a) / (1 + 1j * np.asarray(f, dtype=float) / fx) + a for x, (fx, a) in filt.items()}
    k_dc = P.need(figs, "vco_kvbv_mhz_per_v") * 1e6 * (op.f_vco / p.f_mid) ** 3
    return k_dc * (op.kp * t["p"] + op.ki * t["i"]) / (op.kp + op.ki)


def inputs(figs):
    """(sensitivities, {node: {tone_mhz: complex ripple per volt of vdda}}); raises MissingFigure."""
    f = P.need_all(figs, SENS + VBV_FILTER + path_names())
    ripple = {n: {t: f[f"path_{n}_{t}mhz_mag"] * np.exp(1j * math.radians(f[f"path_{n}_{t}mhz_deg"]))
                  for t in TONES_MHZ} for n in NODES}
    return f, ripple


def phasor(figs, name):
    """figs[name_mag] at figs[name_deg] degrees; a negative magnitude raises."""
    m, d = figs[f"{name}_mag"], figs[f"{name}_deg"]
    if not m >= 0:
        raise P.ModelError(f"{name}_mag is {m}: a magnitude cannot be negative")
    return m * np.exp(1j * math.radians(d))


def interp(tones, z, f):
    """The phasor at f between phasors z measured at tones (ascending): magnitude and phase each
    linear in log f, the phase the shorter way round."""
    k = int(np.searchsorted(tones, f))
    if f < tones[0] or f > tones[-1]:
        raise P.ModelError(f"{f} MHz is outside the measured {tones[0]} to {tones[-1]} MHz")
    if f == tones[k]:
        return z[k]
    u = math.log(f / tones[k - 1]) / math.log(tones[k] / tones[k - 1])
    a, b = z[k - 1], z[k]
    turn = (np.angle(b) - np.angle(a) + math.pi) % (2 * math.pi) - math.pi
    return (abs(a) + u * (abs(b) - abs(a))) * np.exp(1j * (np.angle(a) + u * turn))


def outbuf_push(sens, tone_mhz):
    """(P_v in s per V of vddv, Q_b Y_b in s per V of vdda) at the tone."""
    at = lambda s: interp(PUSH_TONES_MHZ, [phasor(sens, f"outbuf_push_{s}_{t}mhz") for t in PUSH_TONES_MHZ],  # noqa: E731
                          tone_mhz)
    return at("vddv") * 1e-12, at("ib") * 1e-6 * phasor(sens, f"outbuf_ib_vdda_{tone_mhz}mhz") * 1e-6


def displacements(p, sens, ripple, op, tone_mhz):
    """{path: output edge displacement phasor (s, peak)} at one tone."""
    fm = tone_mhz * 1e6
    s = 2j * np.pi * fm
    a = RIPPLE_PP_V / 2
    v = {n: a * ripple[n][tone_mhz] for n in NODES}
    h, e = complex(L.closed_loop(op, fm)), complex(L.error_transfer(op, fm))
    fm_out = lambda k_hz_per_v, vn: -k_hz_per_v * vn * e / (s * op.f_vco)  # noqa: E731
    kvbv = k_vbv(p, op, sens, fm)
    p_v, p_b = outbuf_push(sens, tone_mhz)
    return {
        "vco": fm_out(sens["vco_push_vddv_mhz_per_v"] * 1e6, v["vddv"]),
        "code": fm_out(sens["vco_code_in_push_mhz_per_v"] * 1e6, a),
        "vmid": fm_out(op.kp, v["vmid"] / (1 + s * op.rp * op.cr)),
        "vbv": fm_out(kvbv, v["vbv"]),
        "refbuf": sens["refbuf_push_fs_per_mv"] * 1e-12 * v["vddd"] * h,
        "div": -sens["div_delay_push_ps_per_v"] * 1e-12 * v["vddd"] * h,
        "pfd": sens["pfd_delay_push_ps_per_v"] * 1e-12 * v["vddd"] * h,
        "outbuf": p_v * v["vddv"] + p_b * a,
    }


def rms_total(dts):
    """rms (s) of the paths summed with their phases; the detector's path with its worse sign."""
    rest = sum(v for k, v in dts.items() if k != "pfd")
    pfd = dts.get("pfd", 0)
    return max(abs(rest + pfd), abs(rest - pfd)) / math.sqrt(2)


def sij_figures(p, figs, ops=None):
    """sij_ps (worst over tones, bands and vi) and sij_<path>_fs at that point."""
    sens, ripple = inputs(figs)
    rows = []
    for op in (ops if ops is not None else L.operating_points(p)):
        for t in TONES_MHZ:
            d = displacements(p, sens, ripple, op, t)
            rows.append(((op, t), d, rms_total(d)))
    (op, tone), d, total = P.worst(rows, key=lambda r: r[2])
    out = {"sij_ps": total * 1e12, "model_sij_tone_mhz": tone, "model_sij_code": op.code,
           "model_sij_vi_v": op.vi}
    out.update({f"sij_{k}_fs": abs(d[k]) / math.sqrt(2) * 1e15 for k in PATHS})
    out.update({f"model_sij_own_{k}_fs": max(abs(r[1][k]) for r in rows) / math.sqrt(2) * 1e15
                for k in PATHS})
    return out

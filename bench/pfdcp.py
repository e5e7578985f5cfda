#!/usr/bin/env python3
"""The pfdcp bench: reference spur and static phase error of detector and pumps, one mismatch sample.

signoff runs it once for each corner and each sample (`$SIGNOFF_HEADER` holds the kit's *_mismatch
sections and `.option seed=N`; every ngspice run of a sample uses the same header and the same
netlist, so draws the same devices). Outside signoff, THULC8_SEED=N writes that header here.

Runs (bench/decks/pfdcp.sp, detector, pumps, filters, bias and references as transistors, vp and vi
held at their locked levels; bench/decks/pfdcp_vco.sp, the VCO):
  vi = 0.6 V at two phases a, b (fb's clock shifted): the integral pump's net charge a reference
        cycle, Q(phi), rises smoothly with phi; the line through the two runs' points gives its
        zero, the static phase error phi_0(0.6) (the first run also measures vp's and vi's
        admittances at f_ref by AC)
  vi = 0.3 and 0.9 V, one run each at phi_0(0.6): phi_0(vi) = phi - Q/S, S = dQ/dphi from 0.6 V
  vi = 0.6 V at phi_0(0.6) with vdda stepped by +50 mV after the operating point (the
        references' filters hold, the pumps see it): the static phase per volt of vdda (DR-6);
        on the nominal run only (its row has no samples; see sampled())
  the VCO with this sample's vmid, vbv and tail bias: K_p and K_i at 0.3, 0.6, 0.9 V
  the integral pump alone (bench/decks/pfdcp_cpi.sp, its own draw): I_up - I_dn with both
        switches on at 0.3, 0.6, 0.9 V, in % of 75 uA (DR-9: <= 3 % at 3 sigma)
Reference spur at each vi: the f_ref components of the held nodes' currents at phi_0 (linear in
phi, interpolated like Q) over the nodes' admittances are the ripples V_p, V_i; the VCO's
frequency deviation at f_ref is K_p V_p + K_i V_i (phasors), beta = |that| / f_ref, and the
first sideband is beta/2 of the carrier (narrow-band FM).

Prints spur_dbc (worst over vi), static_phase_ps (largest in size over vi, signed: fb's edge
later than the reference's is positive), cp_offset_ps_per_v, cp_i_mismatch_pct (largest in size
over vi, signed), and the figures behind them.

    python3 bench/pfdcp.py [--corner tt|slow|fast]     (THULC8_SEED=N for a mismatch sample)
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
F_REF = 250e6
VIS = ("03", "06", "09")
# fb's clock edge (s) of the two runs at 0.6 V: phi about -26 and +14 ps at tt (the drivers'
# delays put phi ~ tck - 1 ns + 44 ps there), either side of the static phase at 0.6 V
TCK_A, TCK_B = 0.93e-9, 0.97e-9
DVDDA = 0.05           # V, the vdda step of the DR-6 run
PHI_MAX_PS = 1000.0    # a phase beyond this means fb came up in the wrong half-cycle

# Figures each run of the pump deck must print.
PUMP_WANT = ["vmid_v", "vbv_v", "ib_vco_ua", "vref_v", "phi_ps", "up_ps", "dn_ps", "qi_fc", "qp_fc",
             "qi_first_fc", "i1_re_ua_vvp", "i1_im_ua_vvp", "i1_re_ua_vvi", "i1_im_ua_vvi"]
AC_WANT = ["yvp_re_s", "yvp_im_s", "yvi_re_s", "yvi_im_s"]


class BenchError(sim.SimError):
    """A run that printed something this bench cannot take as a figure."""


# ---- measurement: each a small function with its own test (tests/test_pfdcp.py)

def parse(log, want):
    """Figures 'name = number' of an ngspice log, every name of want present and finite. A failed
    meas (ngspice prints 'failed' and keeps no value) or an empty echo fails the run."""
    bad = [l for l in log.splitlines() if re.search(r"\bfailed\b|^\s*\w+\s*=\s*$", l)
           and "stepping" not in l]
    if bad:
        raise BenchError("run printed: " + " | ".join(b.strip() for b in bad[:3]))
    figs = sim.figures_of(log)
    for k in want:
        if k not in figs:
            raise BenchError(f"figure {k} not printed")
        if not math.isfinite(figs[k]):
            raise BenchError(f"figure {k} = {figs[k]}")
    return figs


def zero_crossing(phi_a, q_a, phi_b, q_b):
    """(phi_0, S): where the straight line through (phi_a, q_a), (phi_b, q_b) is zero, and its
    slope S = dq/dphi. Fails for points at one phase or a slope of the wrong sign (the integral
    pump must add charge as fb falls later)."""
    if phi_b == phi_a:
        raise BenchError("two runs at one phase: no slope")
    s = (q_b - q_a) / (phi_b - phi_a)
    if not s > 0:
        raise BenchError(f"net charge falls as fb gets later (slope {s:.4g}): UP and DN swapped?")
    return phi_a - q_a / s, s


def spur_dbc(kp_hz_v, vp1_v, ki_hz_v, vi1_v, f_ref=F_REF):
    """First reference sideband of the VCO, dBc, from the f_ref phasors of vp's and vi's ripple
    (peak, complex, V) and the gains (Hz/V, signed): narrow-band FM, beta/2 with
    beta = |K_p V_p + K_i V_i| / f_ref."""
    dev = kp_hz_v * vp1_v + ki_hz_v * vi1_v
    beta = abs(dev) / f_ref
    if beta == 0:
        raise BenchError("no ripple at f_ref: nothing was measured")
    return 20 * math.log10(beta / 2)


def worst_max(values):
    """The largest of the values (the spur: worst over vi)."""
    values = list(values)
    if not values:
        raise BenchError("no values")
    return max(values)


def worst_signed(values):
    """The value largest in size, its sign kept (static phase: worst over vi, signed)."""
    values = list(values)
    if not values:
        raise BenchError("no values")
    return max(values, key=abs)


def cycle_frequencies(t, vd):
    """(t_mid, f) of each full cycle of vd, from its rising zero crossings, interpolated."""
    t, vd = np.asarray(t, float), np.asarray(vd, float)
    k = np.where((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    tc = t[k] - vd[k] * (t[k + 1] - t[k]) / (vd[k + 1] - vd[k])
    if len(tc) < 3:
        raise BenchError("the VCO did not oscillate")
    return 0.5 * (tc[1:] + tc[:-1]), 1.0 / np.diff(tc)


def slope(x, y):
    """Least-squares slope of y against x (at least 4 points, x must move)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 4 or np.ptp(x) <= 0:
        raise BenchError(f"too few points to fit a gain ({len(x)})")
    return float(np.polyfit(x, y, 1)[0])


# ---- the runs

def _knobs(text, line_start, values):
    """The deck with its knobs line (the .param line starting line_start) replaced."""
    new = ".param " + " ".join(f"{k}={v}" for k, v in values.items())
    out, n = re.subn(rf"^\.param {line_start}=.*$", new, text, count=1, flags=re.M)
    if n != 1:
        raise BenchError(f"knobs line '.param {line_start}=' not found")
    return out


def _pump_deck(vi, tck, dvdda=0.0, do_ac=0):
    t = open(os.path.join(DECKS, "pfdcp.sp")).read()
    return _knobs(t, "vi_v", dict(vi_v=vi, tck=f"{tck:.6g}", dvdda=dvdda, do_ac=do_ac))


def _vco_deck(vmid, vbv, ib_ua):
    t = open(os.path.join(DECKS, "pfdcp_vco.sp")).read()
    return _knobs(t, "vmid_v", dict(vmid_v=f"{vmid:.6g}", vbv_v=f"{vbv:.6g}", ib_ua=f"{ib_ua:.6g}",
                                    dv=0.05))


def _check_pump(tag, log):
    """A pump run's figures, checked (fb's edge in the reference's half-cycle)."""
    want = PUMP_WANT + (AC_WANT if tag == "06a" else [])
    try:
        f = parse(log, want)
    except BenchError as e:
        raise BenchError(f"pfdcp run {tag}: {e}")
    if abs(f["phi_ps"]) > PHI_MAX_PS:
        raise BenchError(f"pfdcp run {tag}: phase {f['phi_ps']} ps: fb in the wrong half-cycle")
    return f


def _vco_gains(datfile):
    """K_p and K_i (MHz/V) at 0.3, 0.6, 0.9 V and f (GHz) at each, from the VCO deck's waveforms."""
    d = np.loadtxt(datfile)
    t, vd, vp, vi = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    tm, f = cycle_frequencies(t, vd)
    vpm, vim = np.interp(tm, t, vp), np.interp(tm, t, vi)
    # schedule of bench/decks/pfdcp_vco.sp (ns): triangles of vp at vi = 0.3 (3.5-4.7), 0.6
    # (7.8-9.0), 0.9 (12.1-13.3); vi ramps up in 5.0-7.8 and 9.0-11.8
    tri = {"03": (3.5e-9, 4.7e-9), "06": (7.8e-9, 9.0e-9), "09": (12.1e-9, 13.3e-9)}
    ramp = ((5.0e-9, 7.8e-9), (9.0e-9, 11.8e-9))
    on_ramp = np.zeros(len(tm), bool)
    for a, b in ramp:
        on_ramp |= (tm > a + 0.1e-9) & (tm < b)
    out = {}
    for tag, (a, b) in tri.items():
        v0 = int(tag) / 10
        m = (tm > a) & (tm < b)
        out[f"vco_kp_mhz_per_v_{tag}"] = slope(vpm[m], f[m]) * 1e-6
        out[f"vco_f_ghz_{tag}"] = float(np.mean(f[m])) * 1e-9
        r = on_ramp & (np.abs(vim - v0) <= 0.05 + 1e-9)
        out[f"vco_ki_mhz_per_v_{tag}"] = slope(vim[r], f[r]) * 1e-6
    return out


def _header_for_seed():
    """Outside signoff with THULC8_SEED: the header signoff writes for a mismatch sample."""
    seed = os.environ.get("THULC8_SEED")
    if os.environ.get("SIGNOFF_HEADER") or not seed:
        return
    c = sim.corner()
    text = sim.header_text(c)
    text = re.sub(r"^(\.lib \S+ (?:mos|res|cap|hbt)_\w+)$", r"\1_mismatch", text, flags=re.M)
    text = re.sub(r"^\.option seed=\d+", f".option seed={int(seed)}", text, flags=re.M)
    path = os.path.join(sim.workdir(f"pfdcp_header_{c['name']}_{seed}"), "header.spice")
    with open(path, "w") as fh:
        fh.write(text)
    os.environ["SIGNOFF_HEADER"] = path


def sampled():
    """A mismatch sample (signoff's SIGNOFF_SEED, or THULC8_SEED outside it), not the nominal run.
    The DR-6 offset's row (dr6_pump_offset) has no samples: signoff judges it on the nominal run
    of each corner, so a sample skips the vdda-step run and prints no cp_offset_ps_per_v."""
    return bool(os.environ.get("SIGNOFF_SEED") or os.environ.get("THULC8_SEED"))


def static_phase(vi):
    """ps: the static phase at vi (V) of the nominal devices, the zero of cp_i's net charge
    between the two phases of the vi = 0.6 V pair."""
    runs = [(f"sp_a_{vi:.4f}", _pump_deck(vi, TCK_A)), (f"sp_b_{vi:.4f}", _pump_deck(vi, TCK_B))]
    logs = sim.run_many(runs, logs=True, strict=True)
    a, b = (_check_pump(k, logs[k][1]) for k, _ in runs)
    return zero_crossing(a["phi_ps"], a["qi_fc"], b["phi_ps"], b["qi_fc"])[0]


def figures():
    _header_for_seed()
    dr6 = not sampled()
    # 1. vi = 0.6 V at two phases (the first also measures the admittances and gives the VCO
    #    deck this sample's vmid, vbv and tail bias)
    first = [("06a", _pump_deck(0.6, TCK_A, do_ac=1)), ("06b", _pump_deck(0.6, TCK_B))]
    logs = sim.run_many(first, logs=True, strict=True)
    a, b = (_check_pump(k, logs[k][1]) for k in ("06a", "06b"))
    phi0 = {}
    phi0["06"], s = zero_crossing(a["phi_ps"], a["qi_fc"], b["phi_ps"], b["qi_fc"])
    # 2. fb's clock for phi_0(0.6) (the phase follows the clock one for one): vi = 0.3, 0.9 V and
    #    the vdda step there; the VCO with this sample's references; the integral pump alone
    tck0 = TCK_A + (phi0["06"] - a["phi_ps"]) * 1e-12
    dat = os.path.join(sim.workdir("pfdcp_vco_wave"), "pfdcp_vco.dat")
    vco_text = _vco_deck(a["vmid_v"], a["vbv_v"], a["ib_vco_ua"]).replace(
        "wrdata pfdcp_vco.dat", f"wrdata {dat}")
    cpi_text = open(os.path.join(DECKS, "pfdcp_cpi.sp")).read()
    runs = [("03", _pump_deck(0.3, tck0)), ("09", _pump_deck(0.9, tck0)), ("vco", vco_text),
            ("cpi", cpi_text)] + [("06v", _pump_deck(0.6, tck0, dvdda=DVDDA))] * dr6
    logs = sim.run_many(runs, logs=True, strict=True)
    rest = {k: _check_pump(k, logs[k][1]) for k in ("03", "09", "06v") if k in logs}
    if not os.path.exists(dat):
        raise BenchError("the VCO run wrote no waveform")
    vfigs = parse(logs["vco"][1], ["vco_code", "vco_swing_v"])
    vco = _vco_gains(dat)
    cpi = parse(logs["cpi"][1], [f"cp_i_mismatch_pct_{v}" for v in VIS])

    yvp = complex(a["yvp_re_s"], a["yvp_im_s"])
    yvi = complex(a["yvi_re_s"], a["yvi_im_s"])

    def at_phi0(run_lo, run_hi, tag):
        """Fundamental currents (A, complex) at phi_0 of vi tag, linear in phi."""
        def i1(r, node):
            return complex(r[f"i1_re_ua_{node}"], r[f"i1_im_ua_{node}"]) * 1e-6
        out = []
        for node in ("vvp", "vvi"):
            if run_hi is None:
                # one run near phi_0: slope of the fundamental from the 0.6 V pair
                dp = (i1(b, node) - i1(a, node)) / (b["phi_ps"] - a["phi_ps"])
                out.append(i1(run_lo, node) + dp * (phi0[tag] - run_lo["phi_ps"]))
            else:
                w = (phi0[tag] - run_lo["phi_ps"]) / (run_hi["phi_ps"] - run_lo["phi_ps"])
                out.append(i1(run_lo, node) * (1 - w) + i1(run_hi, node) * w)
        return out

    figs = {}
    for tag in ("03", "09"):
        r = rest[tag]
        phi0[tag] = r["phi_ps"] - r["qi_fc"] / s
    spur = {}
    for tag in VIS:
        ip1, ii1 = at_phi0(a, b, tag) if tag == "06" else at_phi0(rest[tag], None, tag)
        vp1, vi1 = ip1 / yvp, ii1 / yvi
        kp, ki = vco[f"vco_kp_mhz_per_v_{tag}"] * 1e6, vco[f"vco_ki_mhz_per_v_{tag}"] * 1e6
        spur[tag] = spur_dbc(kp, vp1, ki, vi1)
        figs[f"spur_dbc_{tag}"] = spur[tag]
        figs[f"static_phase_ps_{tag}"] = phi0[tag]
        figs[f"ripple_vp_mv_{tag}"] = abs(vp1) * 1e3
        figs[f"ripple_vi_uv_{tag}"] = abs(vi1) * 1e6
    for tag in VIS:
        figs[f"cp_i_mismatch_pct_{tag}"] = cpi[f"cp_i_mismatch_pct_{tag}"]
    figs["cp_i_mismatch_pct"] = worst_signed(cpi[f"cp_i_mismatch_pct_{v}"] for v in VIS)
    figs["spur_dbc"] = worst_max(spur.values())
    figs["static_phase_ps"] = worst_signed(phi0[t] for t in VIS)
    if dr6:
        r = rest["06v"]
        figs["cp_offset_ps_per_v"] = (r["phi_ps"] - r["qi_fc"] / s - phi0["06"]) / DVDDA
    # the detector and integral pump's gain near lock: net charge a cycle per ps of phase, as a
    # current (75 uA would be the gain of square pulses), and how far the runs had settled
    figs["cp_i_slope_ua"] = s * 1e3
    figs["qi_settle_fc"] = max(abs(r["qi_fc"] - r["qi_first_fc"]) for r in (a, b, *rest.values()))
    figs["phi_a_ps"], figs["phi_b_ps"] = a["phi_ps"], b["phi_ps"]
    figs["pfd_up_minus_dn_ps"] = a["up_ps"] - a["dn_ps"]
    figs["vmid_v"] = a["vmid_v"]
    figs["vbv_v"] = a["vbv_v"]
    figs["vi_c_pf"] = yvi.imag / (2 * math.pi * F_REF) * 1e12
    figs["vp_r_kohm"] = 1e-3 / yvp.real
    figs.update(vco)
    figs["vco_code"] = vfigs["vco_code"]
    figs["vco_swing_v"] = vfigs["vco_swing_v"]
    return figs


def main():
    return sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())

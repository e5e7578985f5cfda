#!/usr/bin/env python3
"""The VCO group's figures at the corner in force (bench/sim.py's corner(), signoff's environment).

Ideal sources: vddv = 1.0 V, vp = vmid = 0.6 V, vbv = VBV (1.0 V: vmid + the varactor replica's
threshold, 0.39 V for sg13_lv_nmos 2u/0.3u at V_SB = 0.6 V and 2 uA), ib = 50 uA into the tail
source, codes at vdda levels. Each figure comes from a transient of bench/decks/vco_tran.sp (the
tank kicked by a 40 fC pulse, trap, >= 50 steps a cycle, period over 8 cycles in 3.5..5 ns), from the tank's AC
impedance (bench/decks/vco_tank.sp) or from the tail node's AC resonance (vco_tailres.sp).

    python3 bench/vco.py              figures of the blocks bench, printed as name = value
    python3 bench/vco.py --extras     also start-up time and the sensitivities to vbv and vddv

Bit weights: 1/f^2 is linear in the tank's capacitance, so at each vi
    1/f(code)^2 = a + sum_k w_k * bit_k(code)
plus a second-order term for the swing's effect (see fit()), is fitted to codes 0, 1, 2, 4, ..,
64, 127; codes 31 and 63 (the carries 31/32 and 63/64) are measured and checked against the fit.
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
TAIL_CODE = 0      # the tail code in the frequency runs (see figures: the tail resonance)
VIS = (0.3, 0.6, 0.9)
FIT_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 127)
CARRY_CODES = (31, 63)
T_STOP = 5e-9      # s; the window is the last 1.5 ns
T_WIN = 1.5e-9

_memo = {}


def _tran(code, vi, vp=VMID, tail=TAIL_CODE, vbv=VBV, vddv=VDDV, tstop=T_STOP):
    t = open(os.path.join(HERE, "decks/vco_tran.sp")).read()
    tm = tstop - T_WIN
    t, n = re.subn(r"^\.param code=.*$",
                   f".param code={code} vival={vi} vpval={vp} vbvval={vbv} vddvval={vddv} "
                   f"tailcode={tail} tstop={tstop:.4g} tmeas={tm:.4g} tstep=2p", t, count=1, flags=re.M)
    t, n2 = re.subn(r"^let tmeas = .*$", f"let tmeas = {tm:.4g}", t, count=1, flags=re.M)
    t, n3 = re.subn(r"^let tstop = .*$", f"let tstop = {tstop:.4g}", t, count=1, flags=re.M)
    if (n, n2, n3) != (1, 1, 1):
        raise RuntimeError("vco_tran.sp: knobs not found")
    return t


def _coded(deck, code):
    """A deck of bench/decks/ with its band code set."""
    t = open(os.path.join(HERE, "decks", deck)).read()
    t, n = re.subn(r"^\.param code=\S+", f".param code={code}", t, count=1, flags=re.M)
    if n != 1:
        raise RuntimeError(f"{deck}: knobs not found")
    return t


def _tank(code):
    return _coded("vco_tank.sp", code)


def _tailres(code):
    return _coded("vco_tailres.sp", code)


def bits(code):
    return np.array([(code >> k) & 1 for k in range(7)], dtype=float)


def _need(figs, tag, name):
    if name not in figs:
        raise sim.SimError(f"{tag}: figure {name} missing")
    v = figs[name]
    if not np.isfinite(v):
        raise sim.SimError(f"{tag}: figure {name} not finite")
    return v


def fit(freqs):
    """freqs: {code: f_hz} at one vi. Returns (a, w[7], q) with
        1/f^2 = a + s + q s^2,   s = w . bits(code):
    s is linear in the switched capacitance; q s^2 is one global second-order term for the swing,
    which falls as capacitance is added and so changes the varactors' mean capacitance (the singles
    alone sum short of code 127 by a few %). a is code 0; w_k from the single bits 2^k, q from
    code 127, solved together by a few fixed-point passes. Codes 31 and 63 are left to check it."""
    y = {c: 1.0 / freqs[c] ** 2 for c in FIT_CODES}
    a = y[0]
    d = np.array([y[1 << k] - a for k in range(7)])
    q = 0.0
    for _ in range(20):
        w = d if q == 0 else (np.sqrt(1 + 4 * q * d) - 1) / (2 * q)
        s = w.sum()
        q = (y[127] - a - s) / s ** 2
    return a, w, q


def f_fit(a, w, q, code):
    s = w @ bits(code)
    return 1.0 / np.sqrt(a + s + q * s * s)


def _out_dir():
    return os.environ.get("SIGNOFF_DIR") or os.path.join(os.path.dirname(HERE), "build")


def figures():
    c = sim.corner()
    codes = sorted(set(FIT_CODES) | set(CARRY_CODES))
    decks = [(f"vco_{c['name']}_c{code}_vi{vi}", _tran(code, vi)) for code in codes for vi in VIS]
    decks += [(f"vco_{c['name']}_tank{code}", _tank(code)) for code in (0, 127)]
    decks += [(f"vco_{c['name']}_tailres64", _tailres(64))]
    res = sim.run_many(decks)

    F = {code: {vi: _need(res[f"vco_{c['name']}_c{code}_vi{vi}"], f"c{code} vi{vi}", "vco_f_hz")
                for vi in VIS} for code in codes}
    fits = {vi: fit({code: F[code][vi] for code in codes}) for vi in VIS}

    def fpair(n, vi):
        """f of codes n and n + 1: measured at the carries 31/32 and 63/64, else both fitted."""
        if n in CARRY_CODES:
            return F[n][vi], F[n + 1][vi]
        return f_fit(*fits[vi], n), f_fit(*fits[vi], n + 1)

    # band for the K runs: the code whose fitted f at vi = 0.6 V is nearest 8 GHz
    mid = min(range(128), key=lambda k: abs(f_fit(*fits[0.6], k) - 8.0e9))
    kdecks = [(f"vco_{c['name']}_k_vp{vp}", _tran(mid, 0.6, vp=vp)) for vp in (0.55, 0.65)]
    kdecks += [(f"vco_{c['name']}_k_vi{vi}", _tran(mid, vi)) for vi in (0.3, 0.45, 0.6, 0.75, 0.9)]
    res.update(sim.run_many(kdecks))
    fk = {key: _need(res[f"vco_{c['name']}_k_{key}"], key, "vco_f_hz")
          for key in ("vp0.55", "vp0.65", "vi0.3", "vi0.45", "vi0.6", "vi0.75", "vi0.9")}

    out = {}
    out["f_low_ghz"] = min(F[127][vi] for vi in VIS) / 1e9
    out["f_high_ghz"] = max(F[0][vi] for vi in VIS) / 1e9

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

    # tail filter: the tail code whose resonance is nearest 2 f0 at mid-band. A code whose peak
    # falls below the sweep's 12.5 GHz start (it reads 12.5 GHz) has left the filter's range.
    tres = res[f"vco_{c['name']}_tailres64"]
    tail = {k: _need(tres, "tailres", f"vco_tailres_hz_{k}") for k in range(32)}
    tail = {k: v for k, v in tail.items() if v > 12.6e9}
    if not tail:
        raise sim.SimError("tailres: no tail code resonates above 12.6 GHz")
    f2 = 2 * fk["vi0.6"]
    out["vco_tail_code_mid"] = min(tail, key=lambda k: abs(tail[k] - f2))
    out["vco_tailres_ghz"] = tail[out["vco_tail_code_mid"]] / 1e9
    out["vco_tailres_max_ghz"] = max(tail.values()) / 1e9
    out["vco_tailres_min_ghz"] = min(tail.values()) / 1e9
    out["vco_tail_codes_usable"] = len(tail)
    # the logic's table: 16 entries by the band's top 4 bits (centre code 8 g + 4, vi = 0.6 V)
    table = [min(tail, key=lambda k: abs(tail[k] - 2 * f_fit(*fits[0.6], 8 * g + 4))) for g in range(16)]
    _write_tail_table(c["name"], table, tail, fits)

    _state.clear()
    _state.update(F=F, fits=fits, corner=c["name"], mid=mid, tail=tail, table=table)
    _write_csv(c["name"], F, fits, mid, fk)
    return out


_state = {}


def _write_csv(name, F, fits, mid, fk):
    d = _out_dir()
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, f"vco_tuning_{name}.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["code", "vi_v", "f_hz", "source"])
        for code in sorted(F):
            for vi in VIS:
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
    decks = [("vco_x_start", _tran(mid, 0.6, tstop=8e-9).replace(
        "meas tran ta when", "* start-up: first time the differential swing exceeds 90 % of its final peak\n"
        "meas tran vdfin max vd from=6.5e-9 to=8e-9\nlet v90 = 0.9*vdfin\n"
        "meas tran vco_tstart_s when vd=$&v90 cross=1\necho \"vco_tstart_s = $&vco_tstart_s\"\n"
        "meas tran ta when", 1))]
    for key, kw in (("vbv_lo", dict(vbv=VBV - 0.05)), ("vbv_hi", dict(vbv=VBV + 0.05)),
                    ("vddv_lo", dict(vddv=VDDV - 0.05)), ("vddv_hi", dict(vddv=VDDV + 0.05))):
        decks.append((f"vco_x_{key}", _tran(mid, 0.6, **kw)))
    r = sim.run_many(decks)
    f = {k: _need(r[f"vco_x_{k}"], k, "vco_f_hz") for k in ("vbv_lo", "vbv_hi", "vddv_lo", "vddv_hi")}
    return {
        "vco_tstart_ns": _need(r["vco_x_start"], "start", "vco_tstart_s") * 1e9,
        "vco_dfdvbv_mhz_per_v": (f["vbv_hi"] - f["vbv_lo"]) / 0.1 / 1e6,
        "vco_dfdvddv_mhz_per_v": (f["vddv_hi"] - f["vddv_lo"]) / 0.1 / 1e6,
        "vco_extras_code": mid,
    }


def main():
    return sim.print_figures(figures, *([extras] if "--extras" in sys.argv else []))


if __name__ == "__main__":
    sys.exit(main())

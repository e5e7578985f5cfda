"""Tests of the loop model (model/): known answers tight enough to catch a factor of 2 or a swapped
sign, worst-of in both orders, and garbled or missing inputs that must fail. No ngspice.

    python3 -m pytest tests/test_model.py
"""
import copy
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import drift as D  # noqa: E402
from model import loop as L  # noqa: E402
from model import noise as NZ  # noqa: E402
from model import params as P  # noqa: E402
from model import run as R  # noqa: E402
from model import supply as S  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/model")


def standin():
    """(figs, fits) of tests/cases/model/tt_standin.json: tt block figures and stand-ins."""
    c = json.load(open(os.path.join(CASES, "tt_standin.json")))
    figs = dict(c["measured"])
    figs.update(c["standin"])
    return figs, {float(k): v for k, v in c["fits"].items()}


def params(figs=None, fits=None):
    f0, fi0 = standin()
    return P.from_figures(figs if figs is not None else f0, fits=fits if fits is not None else fi0, temp_c=27)


def second_order(f_n, zeta, tau=0.0):
    """An operating point whose G is (2 zeta w_n s + w_n^2)/s^2 (times exp(-s tau)): C_r so small
    that its pole sits at 160 GHz. With N = 32, T_ref = 4 ns."""
    wn = 2 * math.pi * f_n
    rp, ip, cint, ii, n = 2500.0, 0.75e-3, 20e-12, 75e-6, 32
    kp = 2 * zeta * wn * n / (ip * rp)            # w_c = K_p I_p R_p / N = 2 zeta w_n
    ki = wn ** 2 * n * cint / ii                  # w_n^2 = K_i I_i / (C_int N)
    return L.Op(f_vco=8e9, kp=kp, ki=ki, ip=ip, ii=ii, rp=rp, cr=1e-12 / rp, cint=cint, n=n, tau=tau)


def closed_form_bw(f_n, zeta):
    a = 1 + 2 * zeta ** 2
    return f_n * math.sqrt(a + math.sqrt(a * a + 1))


def closed_form_peak_db(zeta):
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    return 10 * math.log10((1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x))


# ---- loop: bandwidth and peaking

@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.41])
def test_type2_bandwidth_and_peaking_known(zeta):
    op = second_order(1.5e6, zeta)
    assert L.bandwidth_hz(op) == pytest.approx(closed_form_bw(1.5e6, zeta), rel=2e-3)
    assert L.peaking_db(op) == pytest.approx(closed_form_peak_db(zeta), rel=2e-3, abs=2e-3)


def test_bandwidth_doubles_with_the_gain():
    """K_p and K_i both doubled (every w doubled in proportion): bandwidth x2, peaking unchanged."""
    op = second_order(1.5e6, 0.707)
    op2 = copy.copy(op)
    op2.kp, op2.ki = 2 * op.kp, 4 * op.ki
    assert L.bandwidth_hz(op2) / L.bandwidth_hz(op) == pytest.approx(2.0, rel=2e-3)


def test_swapped_sign_is_unstable():
    op = second_order(1.5e6, 0.707)
    op.kp, op.ki = -op.kp, -op.ki
    with pytest.raises(ValueError, match="unstable"):
        L.bandwidth_hz(op)


def test_delay_raises_peaking():
    """10 ns of delay at a 4.2 MHz crossover costs 15 deg of phase margin and adds peaking."""
    a, b = second_order(1.5e6, 1.41), second_order(1.5e6, 1.41, tau=10e-9)
    fc = L.crossover_hz(a)
    assert L.phase_margin_deg(a) - L.phase_margin_deg(b) == pytest.approx(360 * fc * 10e-9, rel=1e-3)
    assert L.peaking_db(b) > L.peaking_db(a) + 0.1


def test_bandwidth_figures_worst_in_both_orders():
    a, b = second_order(1.0e6, 0.707), second_order(2.0e6, 1.41)
    a.code, b.code = 1, 2
    p = params()
    x, y = L.bandwidth_figures(p, [a, b]), L.bandwidth_figures(p, [b, a])
    for k in ("bw_min_mhz", "bw_max_mhz", "peaking_db"):
        assert x[k] == y[k]
    assert x["bw_min_mhz"] * 1e6 == pytest.approx(closed_form_bw(1.0e6, 0.707), rel=2e-3)
    assert x["bw_max_mhz"] * 1e6 == pytest.approx(closed_form_bw(2.0e6, 1.41), rel=2e-3)
    assert x["peaking_db"] == pytest.approx(closed_form_peak_db(0.707), rel=2e-3)
    assert (x["model_bw_min_code"], x["model_bw_max_code"], x["model_peaking_code"]) == (1, 2, 1)


def test_architecture_numbers():
    """The plan's constants: K_p I_p R_p = 7.6e8 Hz, N = 32 give f_c = 3.8 MHz at the crossover
    of the proportional path alone (K_i tiny, no delay)."""
    op = L.Op(f_vco=8e9, kp=400e6, ki=1.0, ip=0.76e-3, ii=75e-6, rp=2500.0, cr=1e-16, cint=20e-12,
              n=32, tau=0.0)
    assert L.crossover_hz(op) == pytest.approx(400e6 * 0.76e-3 * 2500 / 32 / (2 * math.pi), rel=1e-3)


# ---- loop: phase step

def closed_form_step(f_n, zeta, t):
    """e(t)/step for E(s) = s / (s^2 + 2 zeta w_n s + w_n^2), e(0) = 1."""
    wn = 2 * math.pi * f_n
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta ** 2)
        return np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    r = wn * math.sqrt(zeta ** 2 - 1)
    return np.exp(-zeta * wn * t) * (np.cosh(r * t) - zeta / math.sqrt(zeta ** 2 - 1) * np.sinh(r * t))


@pytest.mark.parametrize("zeta", [0.5, 1.41])
def test_step_matches_second_order(zeta):
    op = second_order(1.5e6, zeta)
    t = np.linspace(0, 2e-6, 401)
    e = L.step_error_op(op, t, 50e-12)
    assert np.max(np.abs(e / 50e-12 - closed_form_step(1.5e6, zeta, t))) < 3e-3
    # a loop with twice the gain is told apart
    op2 = copy.copy(op)
    op2.kp, op2.ki = 2 * op.kp, 4 * op.ki
    assert np.max(np.abs(L.step_error_op(op2, t, 50e-12) / 50e-12 - closed_form_step(1.5e6, zeta, t))) > 0.05


def test_step_with_delay_holds_then_settles():
    p = params()
    tau = 0.5 * 32 / P.f_vco(p, P.mid_band(p), 0.6) + p.t_pfd
    t = np.array([-1e-9, 0.0, 0.5 * tau, 20e-6])
    e = L.step_response(p, t, 40e-12)
    assert e[0] == 0.0
    assert e[1] == pytest.approx(40e-12) and e[2] == pytest.approx(40e-12)   # pumps not yet acting
    assert abs(e[3]) < 0.4e-12                                              # settled (type 2)
    e_neg = L.step_response(p, t, -40e-12)
    assert np.allclose(e_neg, -e)                                           # linear in the step


# ---- params

def test_kp_scales_with_the_cube_of_f():
    p = params()
    assert P.k_p(p, 2 * p.f_mid) == pytest.approx(8 * p.kp_mid)
    assert P.k_p(p, p.f_mid) == pytest.approx(p.kp_mid)


def test_curve_goes_through_the_measured_points():
    """The mid band's curve reproduces its five measured points (the residual's scale is 1 there)."""
    p = params()
    mid = int(standin()[0]["vco_mid_code"])
    s = (P.f_fit(p, mid, 0.9) - P.f_fit(p, mid, 0.3)) / (p.mid_points[0.9] - p.mid_points[0.3])
    for vi in (0.3, 0.6, 0.9):
        assert P.f_vco(p, mid, vi) == pytest.approx(P.f_fit(p, mid, vi), rel=1e-12)
    for vi in (0.45, 0.75):
        # the measured point, moved by the fit's own miss at the mid band (< 0.05 %)
        assert P.f_vco(p, mid, vi) == pytest.approx(p.mid_points[vi], rel=5e-4)
    assert s == pytest.approx(1.0, rel=2e-3)
    # K_i: the secant of the curve over 0.3-0.45 V is the measured vco_ki_lo_mhz_per_v
    ki_lo = (P.f_vco(p, mid, 0.45) - P.f_vco(p, mid, 0.3)) / 0.15 / 1e6
    assert ki_lo == pytest.approx(standin()[0]["vco_ki_lo_mhz_per_v"], rel=0.03)


def test_bands_are_those_that_reach_the_range():
    p = params()
    b = P.bands(p)
    for code in b:
        assert P.f_vco(p, code, 0.3) <= 8.16e9 and P.f_vco(p, code, 0.9) >= 7.84e9
    assert P.f_vco(p, b[0] - 1, 0.3) > 8.16e9 and P.f_vco(p, b[-1] + 1, 0.9) < 7.84e9


# ---- the pumps' near-lock gain

def test_pumps_take_their_near_lock_gain():
    """I_p is cp_p's near-lock gain; I_i at each vi is its DC current times cp_i's near-lock gain
    over its DC current at 0.6 V (twice here: 75.0167 against 150.0334 uA)."""
    figs, fits = standin()
    figs["pfd_cpp_gain_ua"] = 1500.0
    figs["pfd_cpi_gain_ua"] = 2 * 75.016724
    p = params(figs, fits)
    assert p.i_p == pytest.approx(1.5e-3, rel=1e-12)
    assert P.i_i(p, 0.6) == pytest.approx(2 * 75.016724e-6, rel=1e-6)
    dc03 = 0.5 * (figs["cp_i_up_ua_03"] + figs["cp_i_dn_ua_03"]) * 1e-6
    assert P.i_i(p, 0.3) == pytest.approx(2 * dc03, rel=1e-6)


def test_pumps_follow_bias_cgm():
    """bias_cgm's 61.7 uA into cp_p and 92.4 uA into cp_i (slow's and fast's, unequal here on
    purpose) scale each pump from the decks' 75 uA: I_p by 0.8227, I_i by 1.232."""
    figs, fits = standin()
    base = params(figs, fits)
    figs["bias_ip_ua"], figs["bias_ii_ua"] = 61.7, 92.4
    p = params(figs, fits)
    assert p.i_p / base.i_p == pytest.approx(61.7 / 75, rel=1e-9)
    for vi in (0.3, 0.6, 0.9):
        assert P.i_i(p, vi) / P.i_i(base, vi) == pytest.approx(92.4 / 75, rel=1e-9)


def test_i_i_dc_on_bias_cgm():
    """cp_i's DC current for the loop bench's vi slope: UP 76 and DN 74 uA on the deck's 75 uA,
    bias_cgm 92.4 uA: 75 uA * 92.4 / 75 = 92.4 uA (the deck's 75 would be 1.232 times low)."""
    figs = {"cp_i_up_ua_06": 76.0, "cp_i_dn_ua_06": 74.0, "bias_ii_ua": 92.4}
    assert P.i_i_dc(figs) == pytest.approx(92.4e-6, rel=1e-9)
    figs["bias_ii_ua"] = 61.7
    assert P.i_i_dc(figs) == pytest.approx(61.7e-6, rel=1e-9)


def test_i_i_dc_refuses_garbled_bias():
    with pytest.raises(ValueError):
        P.i_i_dc({"cp_i_up_ua_06": 75.0, "cp_i_dn_ua_06": 75.0, "bias_ii_ua": -75.0})
    with pytest.raises(P.MissingFigure):
        P.i_i_dc({"cp_i_up_ua_06": 75.0, "cp_i_dn_ua_06": "nan?", "bias_ii_ua": 75.0})


def test_near_lock_gain_raises_the_bandwidth():
    """Twice both pumps' gain: w_c doubles and w_z holds, so the bandwidth rises about twofold
    (2.36 here: the delay and the ripple pole add phase near the new crossover)."""
    figs, fits = standin()
    base = L.bandwidth_figures(params(figs, fits))
    figs["pfd_cpp_gain_ua"] *= 2
    figs["pfd_cpi_gain_ua"] *= 2
    twice = L.bandwidth_figures(params(figs, fits))
    assert 1.8 < twice["bw_max_mhz"] / base["bw_max_mhz"] < 2.8


# ---- missing and garbled inputs

@pytest.mark.parametrize("name", ["cp_p_cr_pf", "cp_i_cint_pf", "pfd_delay_ps", "vco_kp_mhz_per_v",
                                  "pfd_cpp_gain_ua", "pfd_cpi_gain_ua", "bias_ip_ua", "bias_ii_ua"])
def test_missing_loop_figure_fails(name):
    figs, fits = standin()
    del figs[name]
    with pytest.raises(P.MissingFigure, match=name):
        P.from_figures(figs, fits=fits, temp_c=27)


@pytest.mark.parametrize("name,said", [("noise_vmid_v2_hz", "noise_vmid_v2_hz"),
                                       ("path_vddd_20mhz_deg", "path_vddd_"),
                                       ("vco_drift_ppm_per_k", "vco_drift_ppm_per_k")])
def test_missing_figure_fails_the_model(name, said):
    figs, fits = standin()
    del figs[name]
    with pytest.raises(P.ModelError, match=said):
        R.figures(figs, fits=fits, temp_c=27)


def test_garbled_inputs_fail():
    g = json.load(open(os.path.join(CASES, "garbled.json")))["cases"]
    for name, bad in g.items():
        figs, fits = standin()
        figs[name] = bad
        with pytest.raises((P.ModelError, P.MissingFigure, ValueError)):
            R.figures(figs, fits=fits, temp_c=27)


def test_no_fits_fails():
    figs, _ = standin()
    saved = dict(P.vco._state)
    P.vco._state.clear()
    try:
        with pytest.raises(P.MissingFigure):
            P.from_figures(figs, temp_c=27)
    finally:
        P.vco._state.update(saved)


# ---- noise

def test_flat_psd_jitter_known():
    """L = -120 dBc/Hz flat, 10 kHz-100 MHz, 8 GHz: sqrt(2e-12 * (1e8 - 1e4)) / (2 pi 8e9) = 281.3 fs."""
    s = NZ.s_of_l(np.full(len(NZ.F_INT), -120.0))
    assert NZ.jitter_s(s, NZ.F_INT, 8e9) == pytest.approx(math.sqrt(2e-12 * (1e8 - 1e4)) / (2 * math.pi * 8e9), rel=1e-6)


def test_one_over_f2_psd_jitter_known():
    """L = -100 dBc/Hz at 1 MHz falling 20 dB/decade: integral 2e-10 1e12 (1/1e4 - 1/1e8)."""
    s = NZ.s_of_l(NZ.vco_l_dbc(-100.0, 0.0, NZ.F_INT))
    want = math.sqrt(2e-10 * 1e12 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 8e9)
    assert NZ.jitter_s(s, NZ.F_INT, 8e9) == pytest.approx(want, rel=1e-4)


def test_sources_shaped_to_the_output():
    """Reference-like sources reach the output as N^2 in-band; the VCO's own noise passes out of band;
    R_p's noise above the bandwidth is (K_p R_p / f)^2 4kT/R_p."""
    p = params()
    figs, _ = standin()
    nz = NZ.inputs(figs)
    op = L.operating_point(p, P.mid_band(p), 0.6)
    f = np.array([1e4, 80e6])
    psd = NZ.output_psd(p, nz, op, f)
    assert psd["ref"][0] == pytest.approx(32 ** 2 * NZ.s_of_l(-150.0), rel=0.01)
    s_vco = NZ.s_of_l(NZ.vco_l_dbc(nz["vco_pn_1mhz_dbc"], nz["vco_pn_fc_khz"] * 1e3, f))
    assert psd["vco"][1] == pytest.approx(s_vco[1], rel=0.05)
    assert psd["vco"][0] < 1e-3 * s_vco[0]
    zp = abs(L.z_p(op, 2j * math.pi * 80e6))
    want = (op.kp * zp / 80e6) ** 2 * 4 * P.K_BOLTZMANN * 300.15 / op.rp
    assert psd["rp"][1] == pytest.approx(want, rel=0.05)


def test_rj_worst_in_both_orders():
    p = params()
    figs, _ = standin()
    a = L.operating_point(p, P.bands(p)[0], 0.6)
    b = L.operating_point(p, P.bands(p)[-1], 0.45)
    ja, jb = NZ.jitter_by_source(p, NZ.inputs(figs), a)[1], NZ.jitter_by_source(p, NZ.inputs(figs), b)[1]
    assert ja != jb
    want = max(ja, jb) * 1e12
    assert NZ.rj_figures(p, figs, [a, b])["rj_ps"] == pytest.approx(want)
    assert NZ.rj_figures(p, figs, [b, a])["rj_ps"] == pytest.approx(want)


def test_worst_in_both_orders():
    assert P.worst([("a", 1.0), ("b", 2.0)]) == ("b", 2.0)
    assert P.worst([("b", 2.0), ("a", 1.0)]) == ("b", 2.0)
    with pytest.raises(ValueError):
        P.worst([])


# ---- supply

def quiet(figs):
    """Every sensitivity and every node's ripple zero."""
    for k in S.SENS:
        figs[k] = 0.0
    for n in S.NODES:
        for t in S.TONES_MHZ:
            figs[f"path_{n}_{t}mhz_mag"] = 0.0
    return figs


def outbuf_push(figs, vddv_fs_per_mv, ib_ps_per_ua=0.0, ua_per_v=0.0, ib_deg=0.0):
    """outbuf's push the same at every measured tone; its bias current's ripple at every tone."""
    for t in S.PUSH_TONES_MHZ:
        figs[f"outbuf_push_vddv_{t}mhz_mag"], figs[f"outbuf_push_vddv_{t}mhz_deg"] = vddv_fs_per_mv, 0.0
        figs[f"outbuf_push_ib_{t}mhz_mag"], figs[f"outbuf_push_ib_{t}mhz_deg"] = ib_ps_per_ua, 0.0
    for t in S.TONES_MHZ:
        figs[f"outbuf_ib_vdda_{t}mhz_mag"], figs[f"outbuf_ib_vdda_{t}mhz_deg"] = ua_per_v, ib_deg
    return figs


def test_outbuf_path_known():
    """5 fs/mV on vddv, vddv ripple 0.1 of vdda's 10 mV peak: 5 fs peak, 3.54 fs rms."""
    p = params()
    figs = outbuf_push(quiet(standin()[0]), 5.0)
    for t in S.TONES_MHZ:
        figs[f"path_vddv_{t}mhz_mag"] = 0.1
    op = L.operating_point(p, P.mid_band(p), 0.6)
    out = S.sij_figures(p, figs, [op])
    assert out["sij_ps"] * 1e3 == pytest.approx(5.0 / math.sqrt(2), rel=1e-6)


def test_fm_path_known():
    """A loop of tiny gain (E = 1): 10 MHz/V on vddv ripple of 1 mV peak at 50 MHz gives
    K v / (w f0) = 1e4 / (2 pi 5e7 8e9) s peak."""
    p = params()
    figs = quiet(standin()[0])
    figs["vco_push_vddv_mhz_per_v"] = 10.0
    for t in S.TONES_MHZ:
        figs[f"path_vddv_{t}mhz_mag"] = 0.1 if t == 50 else 0.0
    op = L.Op(f_vco=8e9, kp=1.0, ki=1.0, ip=1e-6, ii=1e-6, rp=1.0, cr=1e-15, cint=1e-9, n=32, tau=0.0)
    sens, ripple = S.inputs(figs)
    d = S.displacements(p, sens, ripple, op, 50)
    assert abs(d["vco"]) == pytest.approx(1e4 / (2 * math.pi * 5e7 * 8e9), rel=1e-4)


def test_paths_add_with_phases():
    """Two equal paths in phase add, in antiphase cancel; the detector takes its worse sign."""
    assert S.rms_total({"a": 1.0, "b": 1.0}) == pytest.approx(2 / math.sqrt(2))
    assert S.rms_total({"a": 1.0, "b": -1.0}) == pytest.approx(0.0)
    assert S.rms_total({"a": 1.0, "pfd": -1.0}) == pytest.approx(2 / math.sqrt(2))
    assert S.rms_total({"a": 1.0, "b": 1j}) == pytest.approx(math.sqrt(2) / math.sqrt(2))


@pytest.mark.parametrize("deg, want_fs", [(0.0, 55.0), (180.0, -45.0)])
def test_outbuf_bias_path_known_and_sign(deg, want_fs):
    """0.2 ps/uA on a bias current that carries 25 uA per V of vdda: 50 fs peak for vdda's 10 mV,
    later as vdda rises (0 degrees), earlier in antiphase; beside 5 fs from vddv's push."""
    p = params()
    figs = outbuf_push(quiet(standin()[0]), 5.0, 0.2, 25.0, deg)
    for t in S.TONES_MHZ:
        figs[f"path_vddv_{t}mhz_mag"], figs[f"path_vddv_{t}mhz_deg"] = 0.1, 0.0
    sens, ripple = S.inputs(figs)
    op = L.operating_point(p, P.mid_band(p), 0.6)
    for t in S.TONES_MHZ:
        d = S.displacements(p, sens, ripple, op, t)["outbuf"]
        assert d.real * 1e15 == pytest.approx(want_fs, rel=1e-9) and abs(d.imag) < 1e-20


def test_outbuf_push_interpolated():
    """Magnitude and phase linear in log f: 1 at 0 deg (1 MHz) and 3 at 90 deg (10 MHz) give 2 at
    45 deg at sqrt(10) MHz; 170 and -170 deg meet at 180 deg, not at 0."""
    z = [1.0, 3.0 * 1j, 1.0]
    assert S.interp((1, 10, 50), z, math.sqrt(10)) == pytest.approx(2 * np.exp(1j * math.pi / 4))
    assert S.interp((1, 10, 50), z, 10) == pytest.approx(3j)
    w = [np.exp(1j * math.radians(170)), np.exp(-1j * math.radians(170))]
    assert S.interp((1, 100), w, 10) == pytest.approx(-1.0)
    with pytest.raises(P.ModelError):
        S.interp((1, 10, 50), z, 0.5)


def test_outbuf_push_garbled():
    """A negative magnitude, a missing tone or a figure that is not a number fails the model."""
    p = params()
    op = L.operating_point(p, P.mid_band(p), 0.6)
    figs = outbuf_push(quiet(standin()[0]), 5.0, 0.2, 25.0)
    figs["outbuf_push_ib_10mhz_mag"] = -0.2
    with pytest.raises(P.ModelError):
        S.displacements(p, *S.inputs(figs), op, 5)
    for k, v in (("outbuf_push_vddv_50mhz_deg", None), ("outbuf_ib_vdda_20mhz_mag", float("nan"))):
        bad = outbuf_push(quiet(standin()[0]), 5.0, 0.2, 25.0)
        if v is None:
            del bad[k]
        else:
            bad[k] = v
        with pytest.raises(P.MissingFigure):
            S.inputs(bad)


@pytest.mark.parametrize("big", [1, 50])
def test_sij_worst_tone_in_both_orders(big):
    p = params()
    figs = outbuf_push(quiet(standin()[0]), 5.0)
    for t in S.TONES_MHZ:
        figs[f"path_vddv_{t}mhz_mag"] = 0.3 if t == big else 0.1
    op = L.operating_point(p, P.mid_band(p), 0.6)
    assert S.sij_figures(p, figs, [op])["model_sij_tone_mhz"] == big


@pytest.mark.parametrize("k_dc", [-150.0, 150.0])
def test_vbv_gain_through_the_bias_rc_known(k_dc):
    """Both sets' pole at 3 kHz and no floor: K_vbv is K_vbv,DC well below the pole, 1/sqrt 2 of it
    at the pole and 1/100 at 300 kHz, with K_vbv,DC's sign; a floor of 0.01 holds it at 0.01."""
    p = params()
    figs = standin()[0]
    figs["vco_kvbv_mhz_per_v"] = k_dc
    figs.update(vco_vbv_pole_p_hz=3e3, vco_vbv_pole_i_hz=3e3, vco_vbv_floor_p=0.0, vco_vbv_floor_i=0.0)
    op = L.Op(f_vco=p.f_mid, kp=4e8, ki=5e8, ip=1e-6, ii=1e-6, rp=1.0, cr=1e-15, cint=1e-9, n=32, tau=0.0)
    k = S.k_vbv(p, op, figs, np.array([1.0, 3e3, 3e5, 3e8]))
    assert k[0].real == pytest.approx(k_dc * 1e6, rel=1e-6)
    assert abs(k[1]) == pytest.approx(abs(k_dc) * 1e6 / math.sqrt(2), rel=1e-6)
    assert abs(k[2]) == pytest.approx(abs(k_dc) * 1e6 / math.hypot(1, 100), rel=1e-6)
    figs.update(vco_vbv_floor_p=0.01, vco_vbv_floor_i=0.01)
    assert S.k_vbv(p, op, figs, 3e8).real == pytest.approx(0.01 * k_dc * 1e6, rel=1e-3)


def test_vbv_sets_weighted_by_their_gains():
    """Only the p set filtered (i's pole far up): at 100 f_p K_vbv keeps K_i / (K_p + K_i) of DC."""
    p = params()
    figs = standin()[0]
    figs.update(vco_vbv_pole_p_hz=1e3, vco_vbv_pole_i_hz=1e15, vco_vbv_floor_p=0.0, vco_vbv_floor_i=0.0)
    for kp, ki in ((4e8, 1e8), (1e8, 4e8)):
        op = L.Op(f_vco=p.f_mid, kp=kp, ki=ki, ip=1e-6, ii=1e-6, rp=1.0, cr=1e-15, cint=1e-9, n=32, tau=0.0)
        k = S.k_vbv(p, op, figs, 1e5)
        assert abs(k) / abs(figs["vco_kvbv_mhz_per_v"] * 1e6) == pytest.approx(ki / (kp + ki), abs=0.01)


def test_vbv_noise_halved_at_the_pole():
    """vbv's output phase noise at the pole is half of its unfiltered value (pole far up)."""
    p = params()
    figs = standin()[0]
    op = L.operating_point(p, P.mid_band(p), 0.6)
    f = np.array([2e3])
    figs.update(vco_vbv_pole_p_hz=2e3, vco_vbv_pole_i_hz=2e3, vco_vbv_floor_p=0.0, vco_vbv_floor_i=0.0)
    slow = NZ.output_psd(p, NZ.inputs(figs), op, f)["vbv"][0]
    figs.update(vco_vbv_pole_p_hz=1e15, vco_vbv_pole_i_hz=1e15)
    flat = NZ.output_psd(p, NZ.inputs(figs), op, f)["vbv"][0]
    assert slow / flat == pytest.approx(0.5, rel=1e-6)


# ---- drift (R2-2)

def test_drift_margin_known_and_sign():
    p = params()
    figs, _ = standin()
    lo, hi = figs["viwin_lo_v"], figs["viwin_hi_v"]
    spans = []
    for c in P.bands(p):
        spans.append(100 * (P.f_vco(p, c, lo) - P.f_vco(p, c, 0.3)) / P.f_vco(p, c, lo))
        spans.append(100 * (P.f_vco(p, c, 0.9) - P.f_vco(p, c, hi)) / P.f_vco(p, c, hi))
    for ppm in (-40.0, 40.0, -10.0):
        figs["vco_drift_ppm_per_k"] = ppm
        out = D.drift_figures(p, figs)
        assert out["drift_margin_pct"] == pytest.approx(min(spans) - abs(ppm) * 165e-4)
    figs["vco_drift_ppm_per_k"] = 100.0     # 1.65 %: more than any band has left
    assert D.drift_figures(p, figs)["drift_margin_pct"] < 0


# ---- the whole model on the stand-in set

def test_figures_complete_and_budget():
    figs, fits = standin()
    out = R.figures(figs, fits=fits, temp_c=27)
    for k in ["bw_min_mhz", "bw_max_mhz", "peaking_db", "rj_ps", "sij_ps", "drift_margin_pct"]:
        assert math.isfinite(out[k])
    assert out["bw_min_mhz"] <= out["bw_max_mhz"]
    rss = math.sqrt(sum(out[f"rj_{s}_fs"] ** 2 for s in NZ.SOURCES)) / 1e3
    assert out["rj_ps"] == pytest.approx(rss, rel=1e-9)
    lines = R.budget_table(out)
    assert any("pending" in ln for ln in lines)


# ---- the command line's group runner (no simulation: stand-in modules)

def test_run_groups_merges_and_names_failures(monkeypatch):
    import types
    a = types.ModuleType("fake_a")
    a.figures = lambda: {"x": 1.0}
    b = types.ModuleType("fake_b")
    b.figures = lambda figs: {"y": figs["x"] + 1}
    monkeypatch.setitem(sys.modules, "fake_a", a)
    monkeypatch.setitem(sys.modules, "fake_b", b)
    monkeypatch.setattr(R, "GROUPS", [("fake_a", ("figures", "noise_figures")),
                                      ("fake_b", ("figures(figs)",)), ("no_such_group", ("figures",))])
    figs, errors = R.run_groups(["fake_a", "fake_b", "no_such_group"])
    assert figs == {"x": 1.0, "y": 2.0}
    assert any("fake_a.py: no noise_figures()" in e for e in errors)
    assert any("no_such_group.py: cannot import" in e for e in errors)


def test_fitted_psd_shape():
    """bench/noise.py's fit: twice the white level at the 1/f corner, half of it at the pole."""
    assert NZ.flicker(1e-18, 1e5, 1e5) == pytest.approx(2e-18)
    assert NZ.flicker(1e-18, 0.0, 3e7, 3e7) == pytest.approx(0.5e-18)
    assert NZ.flicker(1e-18, 0.0, 1e6) == pytest.approx(1e-18)

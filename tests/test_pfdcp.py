"""Tests of the pfdcp bench's measurement code (bench/pfdcp.py); no simulator runs here."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import pfdcp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "pfdcp")


def case(name):
    return open(os.path.join(CASES, name)).read()


# ---- spur from a known ripple

def test_spur_known_answer():
    # 1 mV peak on vp at 400 MHz/V: 400 kHz peak deviation at 250 MHz, beta = 1.6e-3,
    # sideband beta/2 = 8e-4 = -61.94 dBc. A factor 2 in the ripple or beta would move it 6 dB.
    s = pfdcp.spur_dbc(400e6, 1e-3, 0.0, 0.0, 250e6)
    assert s == pytest.approx(20 * math.log10(8e-4), abs=0.01)
    assert s == pytest.approx(-61.94, abs=0.01)


def test_spur_paths_add_as_phasors():
    # vp and vi ripples in phase add (beta doubles: +6.02 dB); in opposite phase they subtract.
    one = pfdcp.spur_dbc(400e6, 1e-3, 0.0, 0.0)
    both = pfdcp.spur_dbc(400e6, 1e-3, 400e6, 1e-3)
    assert both - one == pytest.approx(6.02, abs=0.01)
    # vi ripple of -0.5 mV at the same gain takes half away: -6.02 dB; a swapped sign would give
    # +3.52 dB instead
    half = pfdcp.spur_dbc(400e6, 1e-3, 400e6, -0.5e-3)
    assert half - one == pytest.approx(-6.02, abs=0.01)
    # quadrature: |1 + 0.5j| = 1.118
    quad = pfdcp.spur_dbc(400e6, 1e-3, 400e6, 0.5e-3j)
    assert quad - one == pytest.approx(20 * math.log10(abs(1 + 0.5j)), abs=0.01)


def test_spur_of_nothing_fails():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.spur_dbc(400e6, 0.0, 500e6, 0.0)


# ---- zero crossing of the net charge

def test_zero_crossing_known_answer():
    # q = 0.2 fC/ps * (phi + 5 ps): zero at -5 ps, slope 0.2, in either order of the points
    phi0, s = pfdcp.zero_crossing(-20.0, -3.0, 20.0, 5.0)
    assert phi0 == pytest.approx(-5.0, abs=1e-9)
    assert s == pytest.approx(0.2, abs=1e-12)
    phi0b, sb = pfdcp.zero_crossing(20.0, 5.0, -20.0, -3.0)
    assert (phi0b, sb) == pytest.approx((phi0, s))


def test_zero_crossing_outside_the_points():
    # both runs on one side: the line is carried to its zero (+30 ps)
    phi0, _ = pfdcp.zero_crossing(-20.0, -5.0, 0.0, -3.0)
    assert phi0 == pytest.approx(30.0, abs=1e-9)


def test_zero_crossing_fails_on_swapped_pumps_or_one_phase():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.zero_crossing(-20.0, 3.0, 20.0, -5.0)      # charge falls as fb gets later
    with pytest.raises(pfdcp.BenchError):
        pfdcp.zero_crossing(10.0, 1.0, 10.0, 2.0)        # one phase twice


# ---- worst over vi, in both orders

def test_worst_spur_both_orders():
    assert pfdcp.worst_max([-60.0, -50.0, -55.0]) == -50.0
    assert pfdcp.worst_max([-55.0, -50.0, -60.0][::-1]) == -50.0
    assert pfdcp.worst_max([-50.0, -60.0]) == pfdcp.worst_max([-60.0, -50.0]) == -50.0


def test_worst_static_phase_keeps_its_sign_both_orders():
    assert pfdcp.worst_signed([-21.0, 10.0, 5.0]) == -21.0
    assert pfdcp.worst_signed([5.0, 10.0, -21.0]) == -21.0
    assert pfdcp.worst_signed([-8.0, 12.0]) == 12.0
    assert pfdcp.worst_signed([12.0, -8.0]) == 12.0


def test_worst_of_nothing_fails():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.worst_max([])
    with pytest.raises(pfdcp.BenchError):
        pfdcp.worst_signed([])


# ---- logs

def test_parse_good_log():
    f = pfdcp.parse(case("run_good.log"), pfdcp.PUMP_WANT)
    assert f["phi_ps"] == -26.12
    assert f["qi_fc"] == -3.85
    assert f["vmid_v"] == pytest.approx(0.598214)
    assert f["i1_im_ua_vvi"] == -0.22


def test_parse_failed_meas_fails():
    with pytest.raises(pfdcp.BenchError, match="failed"):
        pfdcp.parse(case("run_failed_meas.log"), pfdcp.PUMP_WANT)


def test_parse_garbled_log_fails():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.parse(case("run_garbled.log"), pfdcp.PUMP_WANT)


def test_parse_missing_figure_fails():
    text = "\n".join(l for l in case("run_good.log").splitlines() if not l.startswith("qi_fc"))
    with pytest.raises(pfdcp.BenchError, match="qi_fc"):
        pfdcp.parse(text, pfdcp.PUMP_WANT)


# ---- the VCO's gain from its waveform

def test_cycle_frequencies_known_answer():
    # 8 GHz, then 8.1 GHz after 2 ns; 2.5 ps samples
    t = np.arange(0, 4e-9, 2.5e-12)
    f = np.where(t < 2e-9, 8e9, 8.1e9)
    ph = 2 * np.pi * np.cumsum(f) * 2.5e-12
    tm, fc = pfdcp.cycle_frequencies(t, np.sin(ph - 0.3))
    assert np.median(fc[tm < 1.8e-9]) == pytest.approx(8e9, rel=2e-4)
    assert np.median(fc[tm > 2.2e-9]) == pytest.approx(8.1e9, rel=2e-4)


def test_slope_known_answer_and_too_few_points():
    x = np.linspace(0.55, 0.65, 7)
    assert pfdcp.slope(x, 7.9e9 + 5e8 * (x - 0.6)) == pytest.approx(5e8, rel=1e-9)
    assert pfdcp.slope(x, 7.9e9 - 5e8 * (x - 0.6)) == pytest.approx(-5e8, rel=1e-9)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.slope(x[:3], x[:3])


def test_no_oscillation_fails():
    t = np.linspace(0, 1e-9, 200)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.cycle_frequencies(t, np.full_like(t, 1e-3))


# ---- the knobs line

def test_knobs_replace_one_line_and_fail_without_it():
    text = "title\n.param vi_v=0.6 tck=1n dvdda=0 do_ac=0\n* knobs\n"
    out = pfdcp._knobs(text, "vi_v", dict(vi_v=0.9, tck="9.5e-10", dvdda=0.05, do_ac=1))
    assert ".param vi_v=0.9 tck=9.5e-10 dvdda=0.05 do_ac=1\n" in out
    with pytest.raises(pfdcp.BenchError):
        pfdcp._knobs("title\n", "vi_v", dict(vi_v=0.9))


"""Tests of the pump group's measurement code (bench/pump.py); no simulator runs here."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import pump  # noqa: E402
import sim  # noqa: E402


def figs(up=(75.0, 75.0, 75.0), net=(0.0, 0.0, 0.0)):
    f = {}
    for v, u, n in zip(("03", "06", "09"), up, net):
        f[f"cp_i_up_ua_{v}"] = u
        f[f"cp_i_net_ua_{v}"] = n
    return f


def test_dn_and_mismatch_known_answer():
    # UP 75 uA, net +1.5 uA: DN 73.5 uA, mismatch 1.5 / 74.25 = 2.02 % (a factor 2 or a DN of
    # UP + net would show)
    out = pump.cp_i_derived(figs(net=(0.0, 1.5, 0.0)))
    assert out["cp_i_dn_ua_06"] == pytest.approx(73.5)
    assert out["cp_i_mismatch_pct"] == pytest.approx(1.5 / 74.25 * 100, rel=1e-9)


def test_mismatch_is_a_magnitude():
    # a net current of the other sign gives the same size: DN 76.5 uA, 1.5 / 75.75
    out = pump.cp_i_derived(figs(net=(0.0, -1.5, 0.0)))
    assert out["cp_i_dn_ua_06"] == pytest.approx(76.5)
    assert out["cp_i_mismatch_pct"] == pytest.approx(1.5 / 75.75 * 100, rel=1e-9)


def test_worst_over_vi_both_orders():
    a = pump.cp_i_derived(figs(up=(75.0, 75.0, 70.0), net=(0.5, 0.0, 1.8)))
    b = pump.cp_i_derived(figs(up=(70.0, 75.0, 75.0), net=(1.8, 0.0, 0.5)))
    worst = 1.8 / (70.0 - 0.9) * 100
    assert a["cp_i_mismatch_pct"] == pytest.approx(worst, rel=1e-9)
    assert b["cp_i_mismatch_pct"] == pytest.approx(worst, rel=1e-9)


def test_missing_or_impossible_figures_fail():
    f = figs()
    del f["cp_i_net_ua_09"]
    with pytest.raises(sim.SimError):
        pump.cp_i_derived(f)
    with pytest.raises(sim.SimError):
        pump.cp_i_derived(figs(up=(75.0, 0.0, 75.0)))

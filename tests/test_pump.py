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


# ---- the detector's near-lock gain against the pumps' DC currents

def gain_figs(cpp_steps=(750.0,) * 4, cpi_steps=(75.0,) * 4):
    f = {"cp_p_up_ua_06": 760.0, "cp_p_dn_ua_06": 740.0, "cp_i_up_ua_06": 76.0, "cp_i_dn_ua_06": 74.0,
         "pfd_cpp_gain_ua": sum(cpp_steps[1:3]) / 2, "pfd_cpi_gain_ua": sum(cpi_steps[1:3]) / 2}
    for s, a, b in zip(pump.STEPS, cpp_steps, cpi_steps):
        f[f"pfd_cpp_step_{s}_ua"] = a
        f[f"pfd_cpi_step_{s}_ua"] = b
    return f


def test_near_lock_gain_known_answer():
    # cp_p 1.5 mA a ps of lead near lock against its 0.75 mA: twice, 100 % off (a gain read
    # against UP alone, 760 uA, would give 97.4 %)
    out = pump.near_lock(gain_figs(cpp_steps=(750.0, 1500.0, 1500.0, 750.0)))
    assert out["pfd_cpp_gain_rel"] == pytest.approx(2.0, rel=1e-12)
    assert out["pfd_cpi_gain_rel"] == pytest.approx(1.0, rel=1e-12)
    assert out["pfd_gain_err_pct"] == pytest.approx(100.0, rel=1e-12)


def test_near_lock_gain_low_counts_as_its_size():
    # a step at 60 % of the DC current is 40 % off, not -40 %
    out = pump.near_lock(gain_figs(cpi_steps=(75.0, 45.0, 75.0, 75.0)))
    assert out["pfd_gain_err_pct"] == pytest.approx(40.0, rel=1e-12)


def test_near_lock_gain_worst_both_orders():
    a = pump.near_lock(gain_figs(cpp_steps=(900.0, 750.0, 750.0, 750.0), cpi_steps=(75.0, 75.0, 75.0, 97.5)))
    b = pump.near_lock(gain_figs(cpp_steps=(750.0, 750.0, 750.0, 900.0), cpi_steps=(97.5, 75.0, 75.0, 75.0)))
    assert a["pfd_gain_err_pct"] == pytest.approx(30.0, rel=1e-12)
    assert b["pfd_gain_err_pct"] == pytest.approx(30.0, rel=1e-12)


@pytest.mark.parametrize("name,bad", [("pfd_cpi_step_p20_ua", "1.2e-4A"), ("pfd_cpp_gain_ua", None),
                                      ("cp_i_dn_ua_06", -80.0)])
def test_near_lock_gain_garbled_fails(name, bad):
    f = gain_figs()
    f[name] = bad
    with pytest.raises(sim.SimError):
        pump.near_lock(f)

"""bench/loop.py's R2-1 comparison of the cp_off runs (with the reference and without it): known
answers on synthetic records, both orders, and records that must fail. No ngspice."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import loop  # noqa: E402
import sim  # noqa: E402

T = np.arange(0, 16e-9, 2e-12)


def record(f, vp_off=0.0, ref=True, vi=0.6):
    """A cp_off record: a tank at f, vp = vmid + vp_off(t), the reference's 250 MHz square or none."""
    s = 0.45 * np.sin(2 * np.pi * f * T)
    refd = (np.sin(2 * np.pi * 250e6 * (T - 2e-9)) > 0) * (T > 2e-9) * 1.0 if ref else 0 * T
    return {"time": T, "v(xtop.outp)": 1.0 + s, "v(xtop.outn)": 1.0 - s, "v(xtop.vmid)": 0.6 + 0 * T,
            "v(xtop.vp)": 0.6 + vp_off + 0 * T, "v(xtop.vi)": vi + 0 * T, "v(xtop.refd)": refd}


def test_ppm_and_vp_against_the_run_without_reference():
    on = record(8.0008e9, vp_off=1e-3 * np.sin(2 * np.pi * 1e9 * T), vi=0.6002)
    off = record(8.0e9, ref=False)
    out = loop.cp_off_compare(on, off)
    assert out["loop_cp_off_df_ppm"] == pytest.approx(100.0, abs=0.5)
    assert out["loop_cp_off_vp_mv"] == pytest.approx(1.0, abs=0.01)
    assert out["loop_cp_off_dvi_mv"] == pytest.approx(0.2, abs=1e-6)
    assert out["loop_cp_off_vp_own_mv"] == pytest.approx(0.0, abs=1e-9)


def test_slower_with_the_reference_is_negative():
    out = loop.cp_off_compare(record(7.9992e9), record(8.0e9, ref=False))
    assert out["loop_cp_off_df_ppm"] == pytest.approx(-100.0, abs=0.5)


def test_vp_own_excursion_is_the_run_without_reference():
    wobble = 2e-3 * np.sin(2 * np.pi * 1e9 * T)
    out = loop.cp_off_compare(record(8e9, vp_off=wobble), record(8e9, vp_off=wobble, ref=False))
    assert out["loop_cp_off_vp_mv"] == pytest.approx(0.0, abs=1e-6)
    assert out["loop_cp_off_vp_own_mv"] == pytest.approx(2.0, abs=0.01)


def test_runs_swapped_or_without_cycles_fail():
    on, off = record(8e9), record(8e9, ref=False)
    with pytest.raises(sim.SimError):
        loop.cp_off_compare(off, on)        # reference edges in the run meant to have none
    dead = dict(on, **{"v(xtop.outp)": 1.0 + 0 * T, "v(xtop.outn)": 1.0 + 0 * T})
    with pytest.raises(sim.SimError):
        loop.cp_off_compare(dead, off)
    with pytest.raises(KeyError):
        loop.cp_off_compare({k: v for k, v in on.items() if k != "v(xtop.vp)"}, off)

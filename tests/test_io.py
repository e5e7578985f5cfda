"""Tests of bench/io_blocks.py's judging code: the sampler's hold rows as the worst over the input
levels (in both orders), lvl_up's delay and verdict against the corner's vdda, and garbled or
missing prints that must fail. No ngspice.

    python3 -m pytest tests/test_io.py
"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import io_blocks as IO  # noqa: E402
import sim  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/io")


def parse(path):
    """Figures of a log as sim.run reads them."""
    return sim.figures_of(open(path).read())


def test_sampler_rows_take_the_lowest_input():
    figs = parse(os.path.join(CASES, "sampler_levels.log"))
    assert IO.worst(figs, "sampler_off_margin", "mv") == 209.5
    assert IO.worst(figs, "sampler_hold_iso", "db") == 40.1


def test_sampler_worst_in_both_orders():
    a = {"sampler_hold_iso_200mv_db": 25.0, "sampler_hold_iso_300mv_db": 60.0,
         "sampler_hold_iso_400mv_db": 80.0}
    b = {"sampler_hold_iso_200mv_db": 80.0, "sampler_hold_iso_300mv_db": 60.0,
         "sampler_hold_iso_400mv_db": 25.0}
    assert IO.worst(a, "sampler_hold_iso", "db") == 25.0
    assert IO.worst(b, "sampler_hold_iso", "db") == 25.0


def test_sampler_negative_margin_is_kept_as_the_worst():
    # a switch that stays on at 200 mV: a negative margin must win over the positive ones
    figs = {"sampler_off_margin_200mv_mv": -40.0, "sampler_off_margin_300mv_mv": 70.0,
            "sampler_off_margin_400mv_mv": 180.0}
    assert IO.worst(figs, "sampler_off_margin", "mv") == -40.0


def test_sampler_garbled_log_fails():
    figs = parse(os.path.join(CASES, "sampler_garbled.log"))
    with pytest.raises(sim.SimError):
        IO.worst(figs, "sampler_off_margin", "mv")
    with pytest.raises(sim.SimError):
        IO.worst(figs, "sampler_hold_iso", "db")


def lvl(rise=83.0, fall=221.0, hi=1.2, lo=1e-7, off=2e-4):
    return {"lvl_up_rise_ps": rise, "lvl_up_fall_ps": fall, "lvl_up_hi_v": hi, "lvl_up_lo_v": lo,
            "lvl_up_off_out_v": off}


def test_lvl_up_good_levels_pass_and_the_larger_delay_counts():
    assert IO.lvl_up_judge(lvl(), 1.2) == {"lvl_up_delay_ps": 221.0, "lvl_up_ok": 1.0}
    assert IO.lvl_up_judge(lvl(rise=221.0, fall=83.0), 1.2)["lvl_up_delay_ps"] == 221.0


def test_lvl_up_levels_are_judged_against_vdda():
    # 1.0 V high is a vddd level: not a vdda one at 1.2 V (0.83 vdda), nor at 1.26 V
    assert IO.lvl_up_judge(lvl(hi=1.0), 1.2)["lvl_up_ok"] == 0.0
    assert IO.lvl_up_judge(lvl(hi=1.14), 1.14)["lvl_up_ok"] == 1.0
    assert IO.lvl_up_judge(lvl(hi=1.14), 1.26)["lvl_up_ok"] == 1.0
    assert IO.lvl_up_judge(lvl(hi=1.13), 1.26)["lvl_up_ok"] == 0.0


def test_lvl_up_floating_output_with_vddd_off_fails():
    assert IO.lvl_up_judge(lvl(off=0.6), 1.2)["lvl_up_ok"] == 0.0
    assert IO.lvl_up_judge(lvl(lo=0.3), 1.2)["lvl_up_ok"] == 0.0


def test_lvl_up_without_a_delay_fails():
    with pytest.raises(sim.SimError):
        IO.lvl_up_judge(lvl(fall=-5.0), 1.2)
    with pytest.raises(KeyError):
        IO.lvl_up_judge({k: v for k, v in lvl().items() if k != "lvl_up_rise_ps"}, 1.2)

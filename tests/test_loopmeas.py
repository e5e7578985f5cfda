"""Tests of the loop benches' measurement (bench/loopmeas.py). Inputs in tests/cases/loop/:
edges.txt and vco_count.txt are piecewise-linear records in ngspice's wrdata form with known edges
(linear interpolation places each crossing exactly); the .csv files are per-cycle tables."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import loopmeas as lm  # noqa: E402
import sim  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/loop")
T = 4e-9


def text(name):
    return open(os.path.join(CASES, name)).read()


def rows_of(name):
    return lm.read_rows(text(name))


def edges(ref="v(refd)", fb="v(fb)"):
    rec = lm.read_record(text("edges.txt"))
    return lm.cycles(rec, T, ref=ref, fb=fb, vp="v(vp)", vi="v(vi)", vdd="v(vddd)")


# ---- edge error and count from known records

def test_edge_errors_known():
    rows = edges()
    assert [r[0] for r in rows] == [1, 2, 3, 4]
    assert [round(r[2] * 1e12, 3) for r in rows] == [30.0, -20.0, 50.0, 10.0]
    assert [round(r[1] * 1e9, 6) for r in rows] == [1.0, 5.0, 9.0, 13.0]


def test_edge_errors_swapped_inputs_change_sign():
    rows = edges(ref="v(fb)", fb="v(refd)")
    assert [round(r[2] * 1e12, 3) for r in rows] == [-30.0, 20.0, -50.0, -10.0]


def test_vp_vi_read_mid_cycle_and_ripple():
    rows = edges()
    assert [round(r[4], 6) for r in rows] == [0.601, 0.603, 0.606, 0.610]
    assert all(abs(r[3] - 0.6) < 1e-9 for r in rows)
    assert [round(r[5] * 1e3, 3) for r in rows[:3]] == [50.0, 50.0, 50.0]
    assert math.isnan(rows[3][5])


def test_missing_fb_edge_is_nan_not_a_stale_value():
    # an fb edge more than half a period from every reference edge
    out = lm.edge_errors(np.array([1e-9, 5e-9]), np.array([1.01e-9, 7.5e-9]), T)
    assert round(out[0][2] * 1e12, 3) == 10.0
    assert math.isnan(out[1][2])


def test_vco_count_known():
    rec = lm.read_record(text("vco_count.txt"))
    tfb = lm.rising(rec["time"], rec["v(fb)"], 0.5)
    counts = lm.vco_counts(rec["time"], rec["v(vd)"], tfb)
    assert counts == [32, 31, 32]
    assert lm.count_errors(counts, 32) == 1
    assert lm.count_errors([32, 32, 32], 32) == 0
    assert lm.count_errors([64, 32], 32) == 1          # a divider dividing by 2 too few
    assert lm.count_errors([16, 32], 32) == 1


def test_vco_count_not_fooled_by_fb_edges_on_a_crossing():
    # VCO crossings every 125 ps; fb edges 1 ps after, then 1 ps before, a crossing: a plain window
    # from fb edge to fb edge would count 31 and 33 with no slip
    tv = 125e-12
    t = np.arange(0, 20e-9, tv / 4)
    vd = np.sin(2 * np.pi * t / tv - np.pi / 2 + 1e-9)     # rising crossings at (k + 1/4) tv
    cross = lm.rising(t, vd, 0.0)
    fb = [cross[8] + 1e-12, cross[40] - 1e-12, cross[72] + 1e-12, cross[104] - 1e-12]
    assert lm.vco_counts(t, vd, np.array(fb)) == [32, 32, 32]
    # a real slip: one fb cycle of 33 VCO cycles
    fb_slip = [cross[8] + 1e-12, cross[41] - 1e-12, cross[73] + 1e-12, cross[105] - 1e-12]
    assert lm.vco_counts(t, vd, np.array(fb_slip)) == [33, 32, 32]


def test_count_with_no_cycle_fails():
    with pytest.raises(sim.SimError):
        lm.count_errors([], 32)


# ---- garbled input fails

@pytest.mark.parametrize("name", ["garbled_record.txt", "garbled_value.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(sim.SimError):
        lm.read_record(text(name))


def test_garbled_table_fails():
    with pytest.raises(sim.SimError):
        rows_of("garbled_rows.csv")


def test_time_not_rising_fails():
    with pytest.raises(sim.SimError):
        lm.read_record("time v(a)\n0 0\n2e-9 1\n1e-9 0\n")


# ---- settling judgement

def test_settled_window():
    s = lm.settling(rows_of("settled.csv"))
    assert s["settled_phase_ps"] == pytest.approx(20.0, abs=0.05)
    assert s["settle_halves_ps"] < 0.2
    assert s["settle_vi_slope_mv"] == pytest.approx(0.02, rel=1e-3)
    assert s["settle_vp_ok"] == 1.0
    assert s["settle_vp_ripple_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("name,sign", [("unsettled_falling.csv", -1), ("unsettled_rising.csv", 1)])
def test_unsettled_both_orders(name, sign):
    s = lm.settling(rows_of(name))
    assert s["settle_halves_ps"] == pytest.approx(10.0, abs=1e-6)   # |30 - 20| in either order
    assert s["settle_vi_slope_mv"] == pytest.approx(0.3, rel=1e-6)  # a magnitude either way
    assert s["settle_halves_ps"] > 5 and s["settle_vi_slope_mv"] > 0.1


def test_vp_off_its_final_value_is_not_settled():
    s = lm.settling(rows_of("unsettled_falling.csv"))
    assert s["settle_vp_ok"] == 0.0
    assert s["settle_vp_dev_mv"] > s["settle_vp_ripple_mv"]


def test_settling_needs_the_whole_window_and_every_edge():
    rows = rows_of("settled.csv")
    with pytest.raises(sim.SimError):
        lm.settling(rows[:40])
    bad = list(rows)
    k, tr, e, vp, vi, pp = bad[-3]
    bad[-3] = (k, tr, math.nan, vp, vi, pp)
    with pytest.raises(sim.SimError):
        lm.settling(bad)


def test_rows_round_trip():
    rows = rows_of("settled.csv")
    again = lm.read_rows(lm.rows_text(rows, "copy"))
    assert [(r[0], round(r[2] * 1e12, 4)) for r in again] == [(r[0], round(r[2] * 1e12, 4)) for r in rows]


# ---- whole-loop judgements

def ramp_rows(errs_ps, ii=75e-6, cint=20e-12, scale=1.0, e0_ps=0.0):
    """Rows whose vi moves by scale * I_i (e - e0) / C_int over each cycle (the pulse at the edge of
    the later row)."""
    rows, vi = [], 0.6
    for k, e in enumerate(errs_ps, 1):
        if k > 1:
            vi += scale * ii * (e - e0_ps) * 1e-12 / cint
        rows.append((k, k * T, e * 1e-12, 0.6, vi, 0.01))
    return rows


ERRS = [5, 6, 4, 5, -45, -30, -20, -12, 45, 30, 18, 10]


def test_vi_slope_ratio_known():
    assert lm.vi_slope_ratio(ramp_rows(ERRS), 75e-6, 20e-12) == pytest.approx(1.0, abs=1e-6)
    assert lm.vi_slope_ratio(ramp_rows(ERRS, scale=2.0), 75e-6, 20e-12) == pytest.approx(2.0, abs=1e-6)
    assert lm.vi_slope_ratio(ramp_rows(ERRS, scale=-1.0), 75e-6, 20e-12) == pytest.approx(-1.0, abs=1e-6)
    # a static offset (vi still while e = e0) does not change the slope
    assert lm.vi_slope_ratio(ramp_rows(ERRS, e0_ps=5), 75e-6, 20e-12) == pytest.approx(1.0, abs=1e-6)


def test_vi_slope_ratio_needs_varying_error():
    with pytest.raises(sim.SimError):
        lm.vi_slope_ratio(ramp_rows([5] * 8), 75e-6, 20e-12)


def test_shrinks_both_orders():
    rows = ramp_rows(ERRS)
    ok, ratio = lm.shrinks(rows, [(5, 50e-12), (9, -50e-12)], 5e-12)
    assert ok == 1 and ratio == pytest.approx(17 / 50)        # (-12-5)/(-45-5) and 5/40: worst 0.34
    grow_first = ramp_rows([5, 5, 5, 5, -20, -30, -40, -50, 45, 30, 18, 10])
    assert lm.shrinks(grow_first, [(5, 50e-12), (9, -50e-12)], 5e-12)[0] == 0
    grow_second = ramp_rows([5, 5, 5, 5, -45, -30, -20, -12, 20, 30, 40, 50])
    assert lm.shrinks(grow_second, [(5, 50e-12), (9, -50e-12)], 5e-12)[0] == 0


def test_shrinks_against_a_drifting_baseline():
    # the loop drifting 2 ps a cycle; each step's deviation from the drift shrinks
    drift = [5 - 2 * k for k in range(1, 13)]
    dev = [0, 0, 0, 0, -50, -40, -30, -20, 30, 20, 10, 5]
    rows = ramp_rows([d + b for d, b in zip(dev, drift)])
    base = lm.trend(rows, 1, 4)
    assert base(10) == pytest.approx((5 - 20) * 1e-12)
    ok, ratio = lm.shrinks(rows, [(5, 50e-12), (9, -50e-12)], base)
    assert ok == 1 and ratio == pytest.approx(0.4)
    # read against a constant baseline, the same record's first step seems to grow
    assert lm.shrinks(rows, [(5, 50e-12), (9, -50e-12)], 3e-12)[0] == 0


def test_twin_baseline_gives_the_twins_error():
    # the loop settling toward -16 ps; the steps' run equals its twin until cycle 5
    rest = [-11, -12, -14, -15, -16, -16, -16, -16, -16, -16, -16, -16]
    dev = [0, 0, 0, 0, -50, -40, -30, -20, 30, 20, 10, 5]
    twin = ramp_rows(rest)
    rows = ramp_rows([r + d for r, d in zip(rest, dev)])
    base = lm.twin_baseline(rows, twin, 5)
    assert base(10) == pytest.approx(-16e-12)
    assert [rows[k - 1][2] - base(k) for k in (5, 9, 12)] == pytest.approx([-50e-12, 30e-12, 5e-12])
    # a straight line through cycles 1-4 (-1.4 ps a cycle) carried on reads cycle 12 10.3 ps off
    assert lm.trend(twin, 1, 4)(12) - base(12) == pytest.approx(-10.3e-12)


def test_twin_baseline_refuses_another_deck():
    rest = [-11, -12, -14, -15, -16, -16, -16, -16]
    rows = ramp_rows(rest)
    with pytest.raises(sim.SimError):      # 0.5 ps apart before the step: not the same deck
        lm.twin_baseline(rows, ramp_rows([r + 0.5 for r in rest]), 5)
    with pytest.raises(sim.SimError):      # the twin one cycle short
        lm.twin_baseline(rows, ramp_rows(rest[:-1]), 5)


# ---- comparison with the model

def decay(taus, size, tau=40e-9):
    """A first-order response in fb - ref for a reference delayed by size."""
    return -size * np.exp(-np.asarray(taus) / tau)


def test_step_error_known_response():
    t = np.arange(20) * T
    e = decay(t, 100e-12)
    assert lm.step_error_pct(t, e, [(0.0, 100e-12)], decay) == pytest.approx(0.0, abs=1e-9)
    # 10 % too slow a decay at one point shows as its difference, in % of the step
    e2 = e.copy()
    e2[3] += 10e-12
    assert lm.step_error_pct(t, e2, [(0.0, 100e-12)], decay) == pytest.approx(10.0, abs=1e-6)
    # a swapped sign: twice the response at t = 0
    assert lm.step_error_pct(t, -e, [(0.0, 100e-12)], decay) == pytest.approx(200.0, abs=1e-6)


def test_step_error_two_steps_superpose():
    t = np.arange(30) * T
    steps = [(0.0, 50e-12), (15 * T, -50e-12)]
    e = decay(t, 50e-12) - np.where(t >= 15 * T, decay(t - 15 * T, 50e-12), 0.0)
    assert lm.step_error_pct(t, e, steps, decay) == pytest.approx(0.0, abs=1e-9)


def test_model_sign_is_read_from_the_step():
    def model_pos(p, t, step):       # error = +step at t = 0+ (the model's own sign)
        return step * np.exp(-np.asarray(t) / 40e-9)
    resp = lm.model_in_our_sign(model_pos, None)
    assert resp(np.array([0.0]), 100e-12)[0] == pytest.approx(-100e-12)
    assert resp(np.array([40e-9]), 100e-12)[0] == pytest.approx(-100e-12 / math.e)

    def model_neg(p, t, step):
        return -step * np.exp(-np.asarray(t) / 40e-9)
    assert lm.model_in_our_sign(model_neg, None)(np.array([0.0]), 100e-12)[0] == pytest.approx(-100e-12)


def test_model_not_starting_at_the_step_fails():
    def model_half(p, t, step):
        return 0.5 * step * np.ones_like(np.asarray(t))
    with pytest.raises(sim.SimError):
        lm.model_in_our_sign(model_half, None)


def test_supplies_known_levels_ripple_and_loads():
    t = np.linspace(0, 10e-9, 101)
    rec = {"time": t, "v(vddv)": 1.0 + 0.002 * np.sin(2 * np.pi * t / 4e-9),
           "v(vddd)": np.full_like(t, 0.99), "i(vsv)": np.full_like(t, 6.5e-3),
           "i(vsd)": np.where(t < 5e-9, 1e-3, 3e-3)}
    s = lm.supplies(rec, 2e-9, 10e-9)
    assert s["settle_vddv_v"] == pytest.approx(1.0, abs=1e-4)
    assert s["settle_vddv_pp_mv"] == pytest.approx(4.0, rel=0.02)
    assert s["settle_vddv_load_ma"] == pytest.approx(6.5)
    assert s["settle_vddd_load_min_ma"] == pytest.approx(1.0) and s["settle_vddd_load_max_ma"] == pytest.approx(3.0)
    assert 1.0 < s["settle_vddd_load_ma"] < 3.0


def test_supplies_missing_current_or_empty_window_fails():
    t = np.linspace(0, 1e-9, 11)
    rec = {"time": t, "v(vddv)": t, "v(vddd)": t, "i(vsv)": t}
    with pytest.raises(sim.SimError):
        lm.supplies(rec, 0, 1e-9)
    rec["i(vsd)"] = t
    with pytest.raises(sim.SimError):
        lm.supplies(rec, 2e-9, 3e-9)


# ---- closed-loop transfer from a phase-modulated reference

def modulated(h7, h12, n=150, drift=0.0):
    """Reference edges modulated by 10 ps at 7 and 12 MHz; feedback edges follow with the
    transfers h7, h12 (complex) and a slow drift of the feedback alone (s a cycle)."""
    k = np.arange(n)
    t = 5e-9 + k * T
    w7, w12 = 2 * np.pi * 7e6, 2 * np.pi * 12e6
    ref = t + 10e-12 * (np.cos(w7 * t) + np.sin(w12 * t))
    fb = (t + 3e-12 + drift * k + 10e-12 * (abs(h7) * np.cos(w7 * t + np.angle(h7))
                                            + abs(h12) * np.sin(w12 * t + np.angle(h12))))
    return ref, fb


def test_tone_transfer_known_answer():
    h = lm.tone_transfer(*modulated(1.031 * np.exp(-0.94j), 0.700 * np.exp(-1.59j)), T,
                         (7e6, 12e6), 160e-9, 520e-9)
    assert abs(h[7e6]) == pytest.approx(1.031, rel=1e-6)
    assert np.angle(h[7e6]) == pytest.approx(-0.94, abs=1e-6)
    assert abs(h[12e6]) == pytest.approx(0.700, rel=1e-6)
    assert np.angle(h[12e6]) == pytest.approx(-1.59, abs=1e-6)


def test_tone_transfer_drift_and_sign():
    # a feedback that moves against the reference reads a phase of 180 degrees, whatever the drift
    h = lm.tone_transfer(*modulated(-0.5, 0.25, drift=0.2e-12), T, (7e6, 12e6), 160e-9, 520e-9)
    assert h[7e6] == pytest.approx(-0.5, abs=1e-6)
    assert h[12e6] == pytest.approx(0.25, abs=1e-6)


def test_tone_transfer_garbled_fails():
    ref, fb = modulated(1.0, 1.0)
    with pytest.raises(sim.SimError):     # a feedback edge missing in the window
        lm.tone_transfer(ref, np.delete(fb, 60), T, (7e6, 12e6), 160e-9, 520e-9)
    with pytest.raises(sim.SimError):     # a window shorter than two periods of 7 MHz
        lm.tone_transfer(ref, fb, T, (7e6, 12e6), 160e-9, 300e-9)
    with pytest.raises(sim.SimError):     # no modulation on the reference
        k = np.arange(150)
        lm.tone_transfer(5e-9 + k * T, 5e-9 + k * T + 1e-12, T, (7e6, 12e6), 160e-9, 520e-9)


# ---- vp and vi read through the tank's ripple

def ripple_record(phase):
    """ref and fb edges every 4 ns; vi a slow ramp of 0.1 mV a ns with a 1 mV sine at 8 GHz."""
    t = np.arange(0, 20e-9, 5e-12)
    sq = ((t % T) < T / 2).astype(float)
    vi = 0.6 + 1e5 * t + 1e-3 * np.sin(2 * np.pi * 8e9 * t + phase)
    lines = ["time v(refd) v(fb) v(vp) v(vi) v(vddd)"]
    lines += [f"{a:.6e} {b:.6e} {b:.6e} 0.6 {c:.9e} 1.0" for a, b, c in zip(t, sq, vi)]
    return lm.read_record("\n".join(lines) + "\n")


def test_vi_mean_over_vco_cycles_takes_out_the_ripple():
    for phase in (0.0, 1.3):
        rows = lm.cycles(ripple_record(phase), T, ref="v(refd)", fb="v(fb)", vp="v(vp)", vi="v(vi)",
                         vdd="v(vddd)", window=1e-9)
        want = [0.6 + 1e5 * (r[1] + T / 2) for r in rows]
        assert len(rows) >= 3
        assert max(abs(r[4] - w) for r, w in zip(rows, want)) < 2e-6


def test_vi_point_read_aliases_the_ripple():
    rows = lm.cycles(ripple_record(1.3), T, ref="v(refd)", fb="v(fb)", vp="v(vp)", vi="v(vi)",
                     vdd="v(vddd)")
    want = [0.6 + 1e5 * (r[1] + T / 2) for r in rows]
    assert max(abs(r[4] - w) for r, w in zip(rows, want)) > 5e-4


def test_mean_over_known_and_unequal_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 4.0, 6.0])
    assert lm.mean_over(t, v, 0.5, 2.5) == pytest.approx(3.0)
    assert lm.mean_over(t, v, 0.0, 1.0) == pytest.approx(1.0)
    assert lm.mean_over(t, v, 2.0, 3.0) == pytest.approx(5.0)

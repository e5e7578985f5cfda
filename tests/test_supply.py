"""Tests of the supply group's measurement code: the regulator's loop gain (Tian's two injections
and the phase margin) and the cold-start bench's reading (settling, glitches, clock, gates).

Known answers tight enough to catch a factor of 2 or a swapped sign; unequal values in both
orders where a worst is picked; garbled inputs that must fail. One tiny ngspice deck checks the
injection's orientation on a behavioural two-pole loop.

    python3 -m pytest tests/test_supply.py
"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import coldstart  # noqa: E402
import supply  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "supply")


def two_pole(f, a0, p1, p2):
    s = 2j * math.pi * np.asarray(f)
    return a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def two_pole_margin(a0, p1, p2):
    """Exact crossing of a0/((1+jf/p1)(1+jf/p2)): |T|^2 = 1 is a quadratic in f^2."""
    b = p1 ** 2 + p2 ** 2
    c = (p1 * p2) ** 2 * (1 - a0 ** 2)
    x = (-b + math.sqrt(b * b - 4 * c)) / 2
    fc = math.sqrt(x)
    return 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2)), fc


F = np.logspace(2, 10, 161)


# ---- loop gain -------------------------------------------------------------------------------

def test_phase_margin_two_pole_known_answer():
    # a0 = 1000, poles at 1 kHz and 500 kHz: crossing near 0.6 MHz, margin ~40 degrees
    pm_ref, fc_ref = two_pole_margin(1000, 1e3, 5e5)
    pm, fc = supply.phase_margin(F, two_pole(F, 1000, 1e3, 5e5))
    assert 35 < pm_ref < 45
    assert pm == pytest.approx(pm_ref, abs=0.2)
    assert fc == pytest.approx(fc_ref, rel=0.01)


def test_phase_margin_rejects_swapped_sign():
    with pytest.raises(ValueError, match="not positive"):
        supply.phase_margin(F, -two_pole(F, 1000, 1e3, 5e5))


def test_phase_margin_rejects_garbled_gain():
    t = two_pole(F, 1000, 1e3, 5e5)
    with pytest.raises(ValueError):
        supply.phase_margin(F, t / 1e4)            # never above 1
    with pytest.raises(ValueError):
        supply.phase_margin(F[:40], t[:40])        # never comes down to 1
    bad = t.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError):
        supply.phase_margin(F, bad)
    with pytest.raises(ValueError):
        supply.phase_margin(F[::-1], t[::-1])      # frequencies falling


def test_phase_margin_takes_the_least_of_several_crossings():
    # a resonant bump (unity gain far from it, x50 at 20 MHz) lifts |T| above 1 again after the
    # first crossing near 1 MHz: three crossings, the worst margin past the bump's peak, where
    # its phase lags; the first crossing alone would read about 89 degrees
    f = np.logspace(2, 10, 8001)
    s = 2j * math.pi * f
    w0 = 2 * math.pi * 2e7
    bump = (s ** 2 + 2 * 1.0 * w0 * s + w0 ** 2) / (s ** 2 + 2 * 0.02 * w0 * s + w0 ** 2)
    t = two_pole(f, 1000, 1e3, 1e8) * bump
    mag = np.abs(t)
    assert np.count_nonzero((mag[:-1] > 1) != (mag[1:] > 1)) == 3
    pm, fc = supply.phase_margin(f, t)
    assert fc > 2e7
    assert pm < 30
    # the same loop read only below the bump crosses once, near 1 MHz, with a wide margin
    low = f < 5e6
    tl = two_pole(f[low], 1000, 1e3, 1e8)
    assert supply.phase_margin(f[low], tl)[0] > 85


def test_tian_known_answer():
    # a loop of gain a driving an output resistance zo into an input resistance zi: the voltage
    # injection reads a + zo/zi, the current injection (1 + a) zi/zo; the loop gain is
    # a zi/(zi + zo), which neither alone gives
    a, zo, zi = 1000.0, 1e3, 2e3
    tv = a + zo / zi
    ti = (1 + a) * zi / zo
    assert supply.tian(tv, ti) == pytest.approx(a * zi / (zi + zo), rel=1e-9)
    assert abs(supply.tian(tv, ti) - tv) > 300


def test_tian_through_ngspice_on_a_two_pole_loop(tmp_path):
    """The deck breaks a behavioural loop as ldo_loop.sp breaks the regulator; the margin read
    through supply.read_loop, tian and phase_margin equals the analytic loop's, loading included."""
    p = subprocess.run(["ngspice", "-b", os.path.join(CASES, "tian_two_pole.sp")], cwd=tmp_path,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    f, tv, ti = supply.read_loop(p.stdout)[1.0]
    pm, fc = supply.phase_margin(f, supply.tian(tv, ti))
    # the loop: 1000/(1 + s/(2 pi 1 kHz)) * Z/(r2 + Z), Z = ri/(1 + s ri c2)
    r1c1, r2, ri, c2 = 1e3 * 159.155e-9, 1e3, 2e3, 15.9155e-12
    s = 2j * math.pi * f
    z = ri / (1 + s * ri * c2)
    t_ref = 1000 / (1 + s * r1c1) * z / (r2 + z)
    pm_ref, fc_ref = supply.phase_margin(f, t_ref)
    assert pm == pytest.approx(pm_ref, abs=0.3)
    assert fc == pytest.approx(fc_ref, rel=0.01)
    # the voltage injection alone misses the loading by degrees: the test can tell them apart
    assert abs(supply.phase_margin(f, tv)[0] - pm_ref) > 2


def _loop_log(margins_by_load, order):
    """A deck log: for each load a two-pole loop whose second pole sets the margin."""
    lines = []
    for load in order:
        p2 = margins_by_load[load]
        t = two_pole(F, 1000, 1e3, p2)
        # split into the two injections with zo/zi = 0 (tv = t, ti huge)
        for fk, tk in zip(F, t):
            lines.append(f"lg {load} {fk:.6g} {tk.real:.9g} {tk.imag:.9g} 1e15 0")
    return "\n".join(lines)


def test_loop_figures_pick_the_worst_load_in_both_orders():
    p2 = {ld: 3e6 for ld in supply.LOOP_LOADS_MA}
    p2[0.5] = 4e5                                   # the worst margin
    p2[8] = 6e5                                     # the second worst
    pm_ref, _ = two_pole_margin(1000, 1e3, 4e5)
    for order in (supply.LOOP_LOADS_MA, supply.LOOP_LOADS_MA[::-1]):
        figs = supply.loop_figures(_loop_log(p2, order))
        assert figs["ldo_pm_min_load_ma"] == 0.5
        assert figs["ldo_pm_min_deg"] == pytest.approx(pm_ref, abs=0.2)
    p2[0.5], p2[8] = 6e5, 4e5
    assert supply.loop_figures(_loop_log(p2, supply.LOOP_LOADS_MA))["ldo_pm_min_load_ma"] == 8


def test_loop_figures_fail_on_a_missing_load_or_garbled_line():
    p2 = {ld: 3e6 for ld in supply.LOOP_LOADS_MA}
    with pytest.raises(ValueError, match="loads"):
        supply.loop_figures(_loop_log(p2, supply.LOOP_LOADS_MA[:-1]))
    with pytest.raises(ValueError, match="unparsed"):
        supply.read_loop(open(os.path.join(CASES, "loop_garbled.log")).read())


# ---- cold start ------------------------------------------------------------------------------

T = np.linspace(0, 4e-6, 4001)


def test_settle_time_of_a_known_exponential():
    tau, t0 = 100e-9, 1e-6
    v = np.where(T < t0, 0.0, 1 - np.exp(-(T - t0) / tau))
    # within 1 % after tau ln(100) = 460.5 ns
    assert coldstart.settle_time(T, v, 1.0, 0.01, t0) == pytest.approx(tau * math.log(100), rel=0.005)
    # measured from another start, the same instant
    assert coldstart.settle_time(T, v, 1.0, 0.01, 0.5e-6) == pytest.approx(
        0.5e-6 + tau * math.log(100), rel=0.005)
    # from above (an overshoot decaying) the same
    assert coldstart.settle_time(T, 2 - v, 1.0, 0.01, t0) == pytest.approx(tau * math.log(100), rel=0.005)


def test_settle_time_of_a_trace_that_never_settles_is_its_length():
    v = 1 - np.exp(-T / 10e-6)                   # tau 10 us: 33 % off at the end
    assert coldstart.settle_time(T, v, 1.0, 0.01, 1e-6) == pytest.approx(3e-6)


def test_settle_time_rejects_garbled_traces():
    with pytest.raises(ValueError):
        coldstart.settle_time(T[::-1], T, 1.0, 0.01)
    with pytest.raises(ValueError):
        coldstart.settle_time(T, T[:-1], 1.0, 0.01)
    with pytest.raises(ValueError):
        coldstart.settle_time(T, T, 1.0, 0.0)


def step(t_rise):
    return np.where(T < t_rise, 0.0, 1.2)


def test_glitches_clean_and_glitching():
    clean = step(2e-6)
    assert coldstart.glitches(T, clean, 0.6) == 0
    glitch = clean.copy()
    glitch[(T > 2.5e-6) & (T < 2.6e-6)] = 0.0      # drops once after rising
    assert coldstart.glitches(T, glitch, 0.6) == 2
    chatter = step(2e-6)
    chatter[(T > 1.5e-6) & (T < 1.6e-6)] = 1.2     # a runt high before the true rise
    assert coldstart.glitches(T, chatter, 0.6) == 2
    ends_low = np.where((T > 2e-6) & (T < 3e-6), 1.2, 0.0)
    assert coldstart.glitches(T, ends_low, 0.6) == 2
    assert coldstart.glitches(T, np.zeros_like(T), 0.6) == 0


def test_crossings_interpolate_and_split_by_direction():
    v = np.sin(2 * math.pi * 1e6 * T)
    rise, fall = coldstart.crossings(T, v, 0.0)
    assert rise[1] == pytest.approx(1e-6, abs=1e-12)
    assert fall[0] == pytest.approx(0.5e-6, abs=1e-12)
    assert len(rise) == 4 and len(fall) == 4


def clock(f, t, t_stop=None, skip=None):
    ph = (t * f) % 1.0
    v = np.where(ph < 0.5, 1.2, 0.0)
    if t_stop is not None:
        v[t > t_stop] = 0.0
    if skip is not None:
        v[(t > skip) & (t < skip + 1 / f)] = 0.0
    return v


def test_clock_frequency_known_and_broken():
    t = np.linspace(0, 2e-6, 400001)               # 5 ps steps
    assert coldstart.clock_mhz(t, clock(125e6, t), 0.6, 0.5e-6, 1.5e-6, 8e-9) == pytest.approx(125, abs=0.01)
    assert coldstart.clock_mhz(t, clock(62.5e6, t), 0.6, 0.5e-6, 1.5e-6, 8e-9) < 124.9   # a /4, not /2
    # a missed pulse, or a clock that stops, reads low
    assert coldstart.clock_mhz(t, clock(125e6, t, skip=0.999e-6), 0.6, 0.5e-6, 1.5e-6, 8e-9) < 124.9
    assert coldstart.clock_mhz(t, clock(125e6, t, t_stop=1.2e-6), 0.6, 0.5e-6, 1.5e-6, 8e-9) < 124.9


def test_worst_gate_error_in_both_orders():
    finals = {"a": 0.95, "b": 0.95, "c": 0.40}
    v1 = {"a": 0.951, "b": 0.958, "c": 0.401}
    v2 = {"a": 0.958, "b": 0.951, "c": 0.401}
    e1, w1 = coldstart.worst_gate_error(v1, finals)
    e2, w2 = coldstart.worst_gate_error(v2, finals)
    assert e1 == pytest.approx(0.008) and w1 == "b"
    assert e2 == pytest.approx(0.008) and w2 == "a"
    # below final counts as much as above
    e3, w3 = coldstart.worst_gate_error({"a": 0.95, "b": 0.95, "c": 0.39}, finals)
    assert e3 == pytest.approx(0.01) and w3 == "c"
    with pytest.raises(ValueError):
        coldstart.worst_gate_error({"a": 0.95}, finals)


def test_read_table_and_garbled_tables():
    a = coldstart.read_table(os.path.join(CASES, "table_ok.txt"))
    assert list(a) == ["time", "vdda", "xvp.gp"]
    assert a["vdda"][2] == 1.2
    for bad in ("table_garbled.txt", "table_short_row.txt"):
        with pytest.raises(ValueError):
            coldstart.read_table(os.path.join(CASES, bad))



def test_read_table_keeps_the_last_row_of_a_repeated_time():
    # two of the simulator's points that print as one time: the later row stands
    a = coldstart.read_table(os.path.join(CASES, "table_repeated_time.txt"))
    assert list(a["time"]) == [0.0, 1.002e-6, 2e-6]
    assert list(a["refs_ready"]) == [0.0, 0.9, 1.2]
    # a time that goes back is still a garbled trace
    b = coldstart.read_table(os.path.join(CASES, "table_time_back.txt"))
    with pytest.raises(ValueError):
        coldstart.crossings(b["time"], b["refs_ready"], 0.6)

def synthetic_run(vref_tau=100e-9, glitch=False, gate_off=0.0):
    """Tables of a cold start with known answers: sequencer at 1 us, fast from 1 us, vref settling
    with vref_tau from 1.2 us, vmid from 1.5 us (tau 50 ns), rails at 1.5 us (tau 30 ns), pgood at
    1.6 us, ready at 1.3 us, byp opening at 3 us; the gates sit gate_off above their final bias."""
    t = np.linspace(0, 3.6e-6, 360001)             # 10 ps
    vdd = 1.2
    def exp_to(final, t0, tau):
        return np.where(t < t0, 0.0, final * (1 - np.exp(-(t - t0) / tau)))
    logic = {"time": t, "vdda": np.full_like(t, vdd), "ref": clock(250e6, t, t_stop=1.4e-6),
             "clk": clock(125e6, t, t_stop=1.4e-6), "vddd": exp_to(1.0, 1.5e-6, 30e-9),
             "en_bias": np.where(t < 1e-6, 0.0, vdd), "en_ldo_v": np.where(t < 1.5e-6, 0.0, vdd),
             "pgood_v": np.where(t < 1.6e-6, 0.0, vdd),
             "pgood_d": np.where(t < 1.6e-6, 0.0, vdd), "refs_ready": np.where(t < 1.3e-6, 0.0, vdd),
             "byp": np.where(t < 3e-6, vdd, 0.0)}
    if glitch:
        logic["pgood_v"] = logic["pgood_v"].copy()
        logic["pgood_v"][(t > 2e-6) & (t < 2.01e-6)] = 0.0
    ta = t[::100]
    finals = {"vref": 1.0, "vmid": 0.6, "vbv": 0.95, "vddv": 1.0, "vddd": 1.0, "gvpp": 0.95,
              "gvpn": 0.95, "gvip": 0.95, "gvin": 0.95, "gts": 0.4}
    vmid = exp_to(0.6, 1.5e-6, 50e-9)[::100]
    analog = {"time": ta, "vdda": np.full_like(ta, vdd), "vref": exp_to(1.0, 1.2e-6, vref_tau)[::100],
              "vmid": vmid, "vbv": vmid + 0.35, "vddv": exp_to(1.0, 1.5e-6, 30e-9)[::100],
              "vddd": exp_to(1.0, 1.5e-6, 30e-9)[::100]}
    for g in coldstart.GATES:
        analog[g] = vmid + 0.35 + gate_off if g != "xts.g" else np.full_like(ta, 0.4)
    return logic, analog, finals, vdd


def test_measure_known_answers():
    f = coldstart.measure(*synthetic_run())
    assert f["cs_seq_start_us"] == pytest.approx(1.0, abs=0.001)
    assert f["cs_vref_settle_us"] == pytest.approx(0.2 + 0.1 * math.log(100), abs=0.01)
    assert f["cs_vmid_settle_us"] == pytest.approx(0.5 + 0.05 * math.log(600 / 5), abs=0.01)
    assert f["cs_rails_settle_us"] == pytest.approx(0.5 + 0.03 * math.log(100), abs=0.01)
    assert f["cs_ready_us"] == pytest.approx(1.6, abs=0.001)
    assert f["cs_rails_wait_us"] == pytest.approx(0.2, abs=0.001)   # ready 1.3 us, rails 1.5 us
    assert f["cs_pgood_glitches"] == 0
    assert f["cs_clk_mhz"] == pytest.approx(125, abs=0.01)
    assert f["cs_gate_err_mv"] == pytest.approx(0, abs=0.01)
    assert f["cs_gate_drift_mv"] == pytest.approx(0, abs=0.01)
    assert f["cs_search_margin_us"] > 0


def test_measure_sees_a_glitch_a_slow_vref_and_a_gate_off():
    f = coldstart.measure(*synthetic_run(vref_tau=1e-6, glitch=True, gate_off=0.007))
    assert f["cs_pgood_glitches"] == 2
    # vref (tau 1 us) is still 10 % off when the run ends: it reads as the run's length from the
    # sequencer's start, 2.6 us, which fails DR-2's 2 us
    assert f["cs_vref_settle_us"] == pytest.approx(2.6, abs=0.001)
    assert f["cs_gate_err_mv"] == pytest.approx(7, abs=0.05)
    assert f["cs_gate_drift_mv"] == pytest.approx(7, abs=0.05)
    assert f["cs_search_margin_us"] < 0               # the gates never came within 5 mV


def test_measure_fails_on_missing_finals():
    logic, analog, finals, vdd = synthetic_run()
    del finals["gts"]
    with pytest.raises(ValueError, match="final"):
        coldstart.measure(logic, analog, finals, vdd)

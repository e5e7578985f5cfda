"""bench/loop.py's start of the whole loop: the same kick in every band, from the tank's rest, and runs
whose operating point came from ngspice's fallbacks made again."""
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import loop  # noqa: E402
import sim  # noqa: E402

IC = re.compile(r"v\(xtop\.outp\)=(\S+) v\(xtop\.outn\)=(\S+)")


@pytest.mark.parametrize("code", [0, 1, 64, 93, 120, 126, 127])
def test_every_band_gets_the_same_kick(code):
    assert loop.kick(code, 0.9956) == loop.kick(0, 0.9956)


def test_kick_is_differential_about_the_rest():
    # outp up and outn down by the same 2 mV: 1.8 mA a coil half, none into the centre tap
    p, n = (float(v) for v in IC.fullmatch(loop.kick(127, 0.9956)).groups())
    assert p == pytest.approx(0.9976, abs=1e-6) and n == pytest.approx(0.9936, abs=1e-6)
    p2, n2 = (float(v) for v in IC.fullmatch(loop.kick(127, 1.0436)).groups())
    assert p2 - p == pytest.approx(0.048, abs=1e-6) and n2 - n == pytest.approx(0.048, abs=1e-6)


@pytest.mark.parametrize("code", [-1, 128])
def test_no_such_band_fails(code):
    with pytest.raises(sim.SimError):
        loop.kick(code, 0.9956)


def test_tank_rest_refuses_an_unbalanced_tank(monkeypatch):
    monkeypatch.setattr(loop, "_rest", {})
    monkeypatch.setattr(sim, "run", lambda text, tag, **kw: ({"tank_outp_v": 0.9956, "tank_outn_v": 0.9856}, ""))
    with pytest.raises(sim.SimError, match="no tank at rest"):
        loop.tank_rest(93, 14)


def test_tank_rest_is_the_mean_and_is_kept(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "_rest", {})

    def fake(text, tag, **kw):
        calls.append(text)
        assert "\nop\n" in text and ".param code=127 tcode=18" in text
        return {"tank_outp_v": 0.99560, "tank_outn_v": 0.99558}, ""
    monkeypatch.setattr(sim, "run", fake)
    assert loop.tank_rest(127, 18) == pytest.approx(0.99559, abs=1e-9)
    assert loop.tank_rest(0, 4) == pytest.approx(0.99559, abs=1e-9)   # the same in every band
    assert len(calls) == 1


def test_tank_rest_after_a_fallback_is_read_again(monkeypatch):
    monkeypatch.setattr(loop, "_rest", {})
    monkeypatch.setattr(sim, "fallbacks", {"kept": [], "redone": []})
    logs = iter([PSEUDO_LOG, OK_LOG])
    monkeypatch.setattr(sim, "run", lambda text, tag, **kw: ({"tank_outp_v": 0.9956, "tank_outn_v": 0.9956}, next(logs)))
    assert loop.tank_rest(93, 14) == pytest.approx(0.9956)
    monkeypatch.setattr(loop, "_rest", {})
    monkeypatch.setattr(sim, "run", lambda text, tag, **kw: ({"tank_outp_v": 0.66, "tank_outn_v": 0.66}, PSEUDO_LOG))
    with pytest.raises(sim.SimError, match="pseudo-transient"):
        loop.tank_rest(93, 14)


def test_tank_rest_missing_figure_fails(monkeypatch):
    monkeypatch.setattr(loop, "_rest", {})
    monkeypatch.setattr(sim, "run", lambda text, tag, **kw: ({"tank_outp_v": 0.9956}, ""))
    with pytest.raises(sim.SimError, match="tank_outn_v"):
        loop.tank_rest(93, 14)


# ---- a whole-loop run whose operating point needed ngspice's fallbacks is made again

OK_LOG = "Note: Starting source stepping\nNote: Source stepping completed\n"
PSEUDO_LOG = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def _fake_runs(monkeypatch, outcomes):
    """sim.run answering each call with the next outcome: a log, or an exception to raise."""
    seen = []

    def fake(text, tag, timeout=3600, **kw):
        seen.append((text, tag))
        o = outcomes[len(seen) - 1]
        if isinstance(o, Exception):
            raise o
        if sim.pseudo_transient(o):
            sim.fallbacks["kept"].append(tag)
        return {}, o
    monkeypatch.setattr(sim, "run", fake)
    monkeypatch.setattr(sim, "fallbacks", {"kept": [], "redone": []})
    return seen


def test_pseudo_transient_is_told_apart():
    assert sim.pseudo_transient(PSEUDO_LOG)
    assert not sim.pseudo_transient(OK_LOG)


def test_first_clean_run_is_kept(monkeypatch):
    seen = _fake_runs(monkeypatch, [OK_LOG])
    assert loop.run_whole_deck(lambda v, o: f"vi={v:.6f}", 0.6, "b") == 0.6
    assert [t for _, t in seen] == ["b"]


def test_pseudo_transient_run_is_made_again_changed(monkeypatch):
    seen = _fake_runs(monkeypatch, [PSEUDO_LOG, sim.SimError("b: the operating point could not be simulated"), OK_LOG])
    vi = loop.run_whole_deck(lambda v, o: f"vi={v:.6f} {o}", 0.6, "b")
    # the second try changes the options, the third vi
    assert vi == pytest.approx(0.6002, abs=1e-9)
    assert [t for _, t in seen] == ["b", "b_retry1", "b_retry2"]
    assert [x for x, _ in seen] == ["vi=0.600000 ", "vi=0.600000 gminsteps=0", "vi=0.600200 "]
    assert [w for _, w in sim.fallbacks["redone"]] == ["pseudo-transient", "failed"]
    assert sim.fallbacks["kept"] == []          # the figures used came from a clean start


def test_every_try_falling_back_fails(monkeypatch):
    seen = _fake_runs(monkeypatch, [PSEUDO_LOG] * 4)
    with pytest.raises(sim.SimError, match="fallbacks in 4 runs"):
        loop.run_whole_deck(lambda v, o: "x", 0.6, "b")
    assert len(seen) == 4


def test_other_failure_is_not_retried(monkeypatch):
    seen = _fake_runs(monkeypatch, [sim.SimError("b: ngspice failed: timestep too small")])
    with pytest.raises(sim.SimError, match="timestep"):
        loop.run_whole_deck(lambda v, o: "x", 0.6, "b")
    assert len(seen) == 1


def _curve(monkeypatch, f_of_vi):
    runs = []

    def free_run(code, tcode, vi, n):
        runs.append(vi)
        return vi, f_of_vi(vi), []
    monkeypatch.setattr(loop, "free_run", free_run)
    return runs


def test_bisect_brackets_a_falling_ki(monkeypatch):
    # the slow corner's band 73 in the CI run of 7fac98b: K_i falls toward vi 0.9, so a step from
    # the curve's K_i at 0.6 (322 MHz/V) stays low every run; 8 GHz lies near vi 0.77
    v = [0.3, 0.5944, 0.6830, 0.7136, 0.7304, 0.7410, 0.7481, 0.7532, 0.78, 0.9]
    f = [7.86e9, 7.95638e9, 7.98491e9, 7.99172e9, 7.99479e9, 7.99650e9, 7.99753e9, 7.99823e9,
         8.0017e9, 8.0110e9]
    runs = _curve(monkeypatch, lambda x: float(np.interp(x, v, f)))
    vi, fr, _, trail = loop.bisect(73, 14, 0.5944, 322e6)
    assert abs(fr / loop.F_TARGET - 1) <= loop.BIS_TOL and len(trail) <= 5
    assert 0.755 < vi < 0.78 and len(runs) == len(trail)


def test_bisect_linear_curve_needs_one_step(monkeypatch):
    _curve(monkeypatch, lambda v: 8e9 + 400e6 * (v - 0.55))
    vi, f, _, trail = loop.bisect(88, 14, 0.5, 400e6)
    assert vi == pytest.approx(0.55, abs=1e-6) and len(trail) == 2


def test_bisect_out_of_band_still_raises(monkeypatch):
    # the band tops out below 32 f_ref: the doubled step is clamped at 0.9 V, then the band is left
    _curve(monkeypatch, lambda v: 7.9e9 + 50e6 * (v - 0.3))
    with pytest.raises(loop.OutOfBand):
        loop.bisect(73, 14, 0.6, 322e6)

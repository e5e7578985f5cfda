"""bench/loop.py's start of the tank: the same kick in every band, from the tank's rest."""
import os
import re
import sys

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
    # outp up and outn down by the same 10 mV: 8.8 mA a coil half, none into the centre tap
    p, n = (float(v) for v in IC.fullmatch(loop.kick(127, 0.9956)).groups())
    assert p == pytest.approx(1.0056, abs=1e-6) and n == pytest.approx(0.9856, abs=1e-6)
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


def test_tank_rest_missing_figure_fails(monkeypatch):
    monkeypatch.setattr(loop, "_rest", {})
    monkeypatch.setattr(sim, "run", lambda text, tag, **kw: ({"tank_outp_v": 0.9956}, ""))
    with pytest.raises(sim.SimError, match="tank_outn_v"):
        loop.tank_rest(93, 14)

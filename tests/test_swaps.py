"""bench/swaps.py's single-block swaps: the behavioural loop's phase integrator and /32 replaced
by the transistor VCO (with an ideal /32) or fed to the transistor divider. No ngspice."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import sim  # noqa: E402
import swaps  # noqa: E402


def test_vco_alone_replaces_the_phase_integrator():
    d = swaps.alone_deck("vco")
    assert d.count("\nxvco ") == 1 and "bth " not in d and "bfb " not in d and "xdiv " not in d
    assert "div_factor=32" in d and "v(theta)" not in d
    assert ".param vmid=0.5924 vi0=0.5903 foff=0" in d


def test_divider_alone_keeps_the_integrator_and_feeds_the_divider():
    d = swaps.alone_deck("divider")
    assert d.count("\nxdiv outp outn fb ") == 1 and "bth " in d and "bfb " not in d and "xvco" not in d
    assert "tran 4p 6e-07 0 4p" in d


def test_a_behavioural_loop_without_its_vco_block_fails(tmp_path, monkeypatch):
    (tmp_path / "bench/decks").mkdir(parents=True)
    text = open(os.path.join(ROOT, "bench/decks/loop_behav.sp")).read()
    (tmp_path / "bench/decks/loop_behav.sp").write_text(text.replace("cfb fb 0 0.1p", "cfb fb 0 1p"))
    monkeypatch.setattr(sim, "ROOT", str(tmp_path))
    with pytest.raises(sim.SimError):
        swaps.alone_deck("vco")

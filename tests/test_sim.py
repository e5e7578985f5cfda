"""bench/sim.py's cells: signoff's netlist first, schematics only for cells it does not define."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import sim  # noqa: E402


def _env(monkeypatch, tmp_path, undrawn=True):
    net = tmp_path / "signoff_netlist.spice"
    net.write_text(".subckt vco_pair outp outn tail vss\n* extracted\n.ends vco_pair\n")
    d = tmp_path / "netlist"
    d.mkdir()
    (d / "vco_pair.spice").write_text(".subckt vco_pair outp outn tail vss\n* schematic\n.ends\n")
    (d / "vco_tailsrc.spice").write_text(".subckt vco_tailsrc x ib byp vss\n* schematic\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    if undrawn:
        monkeypatch.setenv("THULC8_UNDRAWN_DIR", str(d))
    else:
        monkeypatch.delenv("THULC8_UNDRAWN_DIR", raising=False)
    return d


def test_signoff_cell_kept_schematic_added(monkeypatch, tmp_path):
    _env(monkeypatch, tmp_path)
    text = sim.cells_text()
    # the drawn cell once, as signoff extracted it; the undrawn one from its schematic
    assert text.count(".subckt vco_pair") == 1 and "* extracted" in text
    assert ".subckt vco_tailsrc" in text
    assert text.count("* schematic") == 1


def test_without_the_switch_only_signoffs(monkeypatch, tmp_path):
    _env(monkeypatch, tmp_path, undrawn=False)
    text = sim.cells_text()
    assert "vco_tailsrc" not in text and "* extracted" in text


def test_missing_folder_fails(monkeypatch, tmp_path):
    _env(monkeypatch, tmp_path)
    monkeypatch.setenv("THULC8_UNDRAWN_DIR", str(tmp_path / "nowhere"))
    with pytest.raises(sim.SimError):
        sim.cells_text()


def _outside(monkeypatch, tmp_path):
    """Outside signoff: a schematic folder with two cells, one of them drawn."""
    for k in ("SIGNOFF_NETLIST", "THULC8_UNDRAWN_DIR", "THULC8_SCHEMATIC"):
        monkeypatch.delenv(k, raising=False)
    d = tmp_path / "netlist"
    d.mkdir()
    (d / "vco_pair.spice").write_text(".subckt vco_pair outp outn tail vss\n* schematic\n.ends\n")
    (d / "ldo.spice").write_text(".subckt ldo vin vref vout ib en pgood vss\n* schematic\n.ends\n")
    x = tmp_path / "extracted"
    x.mkdir()
    monkeypatch.setenv("THULC8_NETLIST_DIR", str(d))
    monkeypatch.setenv("THULC8_EXTRACTED_DIR", str(x))
    monkeypatch.setattr(sim, "drawn_cells", lambda: ["vco_pair"])
    monkeypatch.setattr(sim, "_said", [])
    return x


def test_outside_signoff_drawn_cell_extracted(monkeypatch, tmp_path, capsys):
    x = _outside(monkeypatch, tmp_path)
    (x / "vco_pair.merged.spice").write_text(".subckt vco_pair outp outn tail vss\n* extracted\n.ends\n")
    text = sim.cells_text()
    assert text.count(".subckt vco_pair") == 1 and "* extracted" in text
    assert ".subckt ldo" in text and text.count("* schematic") == 1
    assert "vco_pair extracted" in capsys.readouterr().err


def test_outside_signoff_missing_extraction_names_make_layout(monkeypatch, tmp_path):
    _outside(monkeypatch, tmp_path)
    with pytest.raises(sim.SimError, match="make layout"):
        sim.cells_text()


def test_schematic_switch_takes_every_schematic(monkeypatch, tmp_path, capsys):
    _outside(monkeypatch, tmp_path)
    monkeypatch.setenv("THULC8_SCHEMATIC", "1")
    text = sim.cells_text()      # no extraction needed
    assert "* extracted" not in text and text.count("* schematic") == 2
    assert "THULC8_SCHEMATIC=1" in capsys.readouterr().err


def test_drawn_cells_are_the_layout_scripts():
    assert sim.drawn_cells() == ["vco_bank", "vco_pair", "vco_vari", "vco_varp"]


def test_run_clean_counts_a_kept_fallback_as_redone(monkeypatch):
    logs = iter(["Note: Transient op started\n", "Note: Source stepping completed\n"])

    def run(text, tag, timeout=3600):
        log = next(logs)
        if sim.pseudo_transient(log):
            sim.fallbacks["kept"].append(tag)
        return {"v": len(text)}, log
    monkeypatch.setattr(sim, "run", run)
    monkeypatch.setattr(sim, "fallbacks", {"kept": [], "redone": []})
    t, figs, _ = sim.run_clean(lambda a: "x" * a, "d", [(1,), (3,)])
    assert t == (3,) and figs == {"v": 3}
    assert sim.fallbacks == {"kept": [], "redone": [("d", "pseudo-transient")]}


def test_print_cpu_says_kept_fallbacks(monkeypatch, capsys):
    monkeypatch.setattr(sim, "fallbacks", {"kept": ["vco_tt_c0_vi0.3"], "redone": [("a", "failed")]})
    sim.print_cpu()
    out = capsys.readouterr()
    assert "op_fallback_kept = 1" in out.out and "op_fallback_redone = 1" in out.out
    assert out.out.rstrip().splitlines()[-1].startswith("bench_cpu_s = ")
    assert "vco_tt_c0_vi0.3" in out.err


def test_stale_nodeset_or_ic_net_fails():
    log = ("Warning : Nodeset on non-existent node - xtop.xvrefs.nr, ignored\n"
           "Warning : IC on non-existent node - outp, ignored\nNo. of Data Rows : 1\n")
    assert len(sim.failed_lines(log)) == 2
    assert sim.failed_lines("Note: Source stepping completed\nv(b) = 5.0e-01\n") == []


PSEUDO = "Note: Transient op started\nNote: Transient op finished successfully\n"
CLEAN = "Note: Dynamic gmin stepping completed\n"


def test_gmin_toggled_both_ways():
    on = sim.gmin_toggled("x\n.options method=trap gminsteps=0 trtol=1\n.end\n")
    assert on == "x\n.options method=trap trtol=1\n.end\n"
    assert sim.gmin_toggled("x\n.options method=trap\n.end\n") == "x\n.options method=trap gminsteps=0\n.end\n"
    assert sim.gmin_toggled("x\nr1 a 0 1\n.end\n") == "x\n.options gminsteps=0\nr1 a 0 1\n.end\n"


def test_gmin_toggled_in_optran():
    # optran's fields override .options: its second (gmin stepping) is the one toggled
    deck = "x\n.options method=trap\n.control\noptran 1 1 1 1u 400u 0\nop\n.endc\n"
    off = sim.gmin_toggled(deck)
    assert off == "x\n.options method=trap\n.control\noptran 1 0 1 1u 400u 0\nop\n.endc\n"
    assert sim.gmin_toggled(off) == deck
    assert sim.gmin_toggled(deck.replace("optran 1 1 1", "optran 0 0 1")).count("optran 0 1 1") == 1


def _fake(monkeypatch, answers):
    calls = []

    def run(text, tag, timeout=3600, **kw):
        calls.append((tag, text))
        return {"q": len(calls)}, answers[len(calls) - 1]
    monkeypatch.setattr(sim, "run", run)
    monkeypatch.setattr(sim, "fallbacks", {"kept": ["06b"], "redone": []})
    return calls


def test_fallen_back_run_redone_with_gmin_on(monkeypatch):
    calls = _fake(monkeypatch, [CLEAN])
    decks = [("06a", ".options method=trap gminsteps=0 trtol=1\n"), ("06b", ".options method=trap gminsteps=0 trtol=1\n")]
    out = {"06a": ({"q": 0}, CLEAN), "06b": ({"q": -1}, PSEUDO)}
    sim.redo_fallbacks(decks, out)
    assert calls == [("06b_gmin", ".options method=trap trtol=1\n")]   # only the fallen-back run
    assert out["06b"] == ({"q": 1}, CLEAN) and out["06a"] == ({"q": 0}, CLEAN)
    assert sim.fallbacks == {"kept": [], "redone": [("06b", "pseudo-transient")]}


def test_falling_back_twice_fails_when_strict(monkeypatch):
    _fake(monkeypatch, [PSEUDO, PSEUDO])
    with pytest.raises(sim.SimError, match="off and on"):
        sim.redo_fallbacks([("03", ".options method=trap\n")], {"03": ({}, PSEUDO)}, strict=True)
    sim.redo_fallbacks([("03", ".options method=trap\n")], {"03": ({}, PSEUDO)})  # kept otherwise


def test_run_many_redoes_a_fallen_back_run(monkeypatch):
    calls = _fake(monkeypatch, [PSEUDO, CLEAN])
    monkeypatch.setenv("THULC8_JOBS", "1")
    figs = sim.run_many([("d", "t\n.options method=trap\n")])
    assert figs == {"d": {"q": 2}} and calls[1] == ("d_gmin", "t\n.options method=trap gminsteps=0\n")

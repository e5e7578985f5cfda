"""python3 -m pytest tests/test_sweep.py

The supply sweeps' measuring code: the tone's phasor in edge displacements, the edge matching,
the worst pick, the tone deck's edits, outbuf's push and bias readers and the document's reader.
No ngspice.
"""
import cmath
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import io_blocks  # noqa: E402
import sim  # noqa: E402
import sweep_doc  # noqa: E402
import sweep_supply  # noqa: E402
import tonemeas  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/sweep")
F = 2e6
T0 = 150e-9


def vco_edges(p, n=4500, trend=True):
    """8 GHz edges displaced by Re(p exp(j w (t - T0))) and a slow trend."""
    t = 100e-9 + np.arange(n) / 8e9
    d = (p * np.exp(2j * math.pi * F * (t - T0))).real
    if trend:
        d = d + 3e-12 + 2e-12 * (t - T0) / 500e-9 - 1e-12 * ((t - T0) / 500e-9) ** 2
    return t, d


def test_phasor_known_answer():
    p = 0.3e-12 * cmath.exp(1j * math.radians(40))
    t, d = vco_edges(p)
    got = tonemeas.phasor(t, d, F, T0, 1)
    assert abs(got - p) < 0.01 * abs(p)


def test_phasor_sign():
    p = 0.3e-12 * cmath.exp(1j * math.radians(40))
    t, d = vco_edges(p, trend=False)
    pos, neg = tonemeas.phasor(t, d, F, T0, 1), tonemeas.phasor(t, -d, F, T0, 1)
    assert abs(pos + neg) < 1e-3 * abs(p)
    assert math.degrees(cmath.phase(neg)) == pytest.approx(40 - 180, abs=0.5)
    # a sine (lagging the cosine by 90 degrees) is read at -90
    t2 = np.linspace(T0, T0 + 1 / F, 801)[:-1]
    assert math.degrees(cmath.phase(tonemeas.phasor(t2, np.sin(2 * math.pi * F * (t2 - T0)), F, T0, 1,
                                                    order=0))) == pytest.approx(-90, abs=0.1)


def test_phasor_garbled():
    t, d = vco_edges(0.3e-12)
    bad = d.copy()
    bad[1000] = np.nan
    with pytest.raises(sim.SimError):
        tonemeas.phasor(t, bad, F, T0, 1)
    with pytest.raises(sim.SimError):            # the window runs past the record
        tonemeas.phasor(t, d, F, T0, 2)
    with pytest.raises(sim.SimError):            # not whole periods
        tonemeas.phasor(t, d, F, T0, 0.5)
    with pytest.raises(sim.SimError):            # a hole in the edges
        keep = np.ones(len(t), bool)
        keep[1500:2200] = False
        tonemeas.phasor(t[keep], d[keep], F, T0, 1)
    with pytest.raises(sim.SimError):
        tonemeas.phasor(t[:-1], d, F, T0, 1)


def test_shift_both_orders():
    b = np.arange(100) / 8e9
    e = b + 1e-12 * np.sin(np.arange(100))
    tb, d = tonemeas.shift(e, b)
    assert np.allclose(d, 1e-12 * np.sin(np.arange(100)), atol=1e-18)
    assert np.allclose(tb, b)
    _, d2 = tonemeas.shift(b, e)
    assert np.allclose(d2, -d, atol=1e-18)


def test_shift_slipped_edge_fails():
    b = np.arange(100) / 8e9
    e = b.copy()
    e[50:] += 40e-12                             # a third of a cycle late: not the same edge
    with pytest.raises(sim.SimError):
        tonemeas.shift(e, b)
    with pytest.raises(sim.SimError):
        tonemeas.shift(np.array([1.0, np.nan, 3.0]), b)


def test_worst_op_both_orders():
    rows = [("a", {}, 1e-13), ("b", {}, 3e-13)]
    assert sweep_supply.worst_op(rows)[0] == "b"
    assert sweep_supply.worst_op(rows[::-1])[0] == "b"


LOOP_SP = os.path.join(ROOT, "bench/decks/loop.sp")


def test_tone_deck_edits():
    text = open(LOOP_SP).read()
    rip = sweep_supply.tone_deck(text, True, 2e6, 46e-9)
    assert "vdda vdda 0 sin({vdd} 0.01 2e+06 4.6e-08 0 0)" in rip
    assert "eb6 b6 0 vdda 0 {(floor(code/64)-2*floor(code/128))}" in rip
    floor = sweep_supply.tone_deck(text, False, 2e6, 46e-9)
    assert "vdda vdda 0 {vdd}" in floor and "et0 t0 0 vdda 0" in floor


def test_tone_deck_garbled():
    text = open(LOOP_SP).read()
    with pytest.raises(sim.SimError):
        sweep_supply.tone_deck(text.replace("vdda vdda 0 {vdd}", "vdda vdda 0 1.2"), True, 2e6, 46e-9)
    with pytest.raises(sim.SimError):
        sweep_supply.tone_deck(text.replace("vb3 b3 0", "vb3 b3 1"), False, 2e6, 46e-9)


def test_doc_known_case(tmp_path):
    r = sweep_doc.load(os.path.join(CASES, "sweep_ok.json"))
    lines = sweep_doc.corner_section(r)
    text = "\n".join(lines)
    assert "| 5 | 412 (worst) | 92, 0.45 |" in text
    assert "Worst: 412 fs at 5 MHz, within the 700 fs limit" in text
    dr7 = "\n".join(sweep_doc.dr7_table({"tt": r}))
    assert "| tt | 10 | 8.00 (175) | 0.0300 | 0.24 (175) | 25.00 (2) | 0.150 (-10) | 3.75 (-8) | 3.51 (-8) | 24.8 |" in dr7
    assert "| tt | 2 (interpolated) | 8.00 (175) |" in dr7
    assert "| slow | – | not run" in dr7


def test_doc_garbled_and_missing(tmp_path):
    with pytest.raises(sweep_doc.Garbled):
        sweep_doc.load(os.path.join(CASES, "sweep_garbled.json"))
    d = tmp_path / "runs"
    (d / "tt").mkdir(parents=True)
    (d / "tt" / "sweep.json").write_text(open(os.path.join(CASES, "sweep_ok.json")).read())
    p = subprocess.run([sys.executable, os.path.join(ROOT, "bench/sweep_doc.py"), str(d)],
                       capture_output=True, text=True)
    assert p.returncode == 1                     # slow and fast not run
    assert "- slow: no run" in p.stdout and "412 (worst)" in p.stdout


def test_doc_loop_section():
    r = sweep_doc.load(os.path.join(CASES, "sweep_loop.json"))
    text = "\n".join(sweep_doc.loop_section(r, r["loop"]["2"]))
    assert "| VCO output | 18.00 (35) | – | 127.3 | 20.00 (30) | 141.4 | 20.00 (30) | 141.4 |" in text
    assert "| sampling less VCO output (outbuf) | 1.20 (-5) | – | 8.5 | 1.50 (-10) | 10.6 |" in text
    assert "| feedback | 17.00 (36) | 15.0 to 19.0 | 120.2 | – |" in text
    assert "2026-12-23 12:07 UTC to 13:10 UTC" in text
    assert "0.90 times its size, +5 degrees from its phase" in text     # 18 at 35 against 20 at 30
    assert "134 fs rms is within the 700 fs limit" in text


def push_log(k, f=10e6, t0=104e-9, n=200, amp=0.01, garble=False):
    """outbuf_push_tone.sp's print for an edge shift of k times the source's tone (a sine of peak
    amp from t0)."""
    lines = [f"push_tone_read_s = {t0:g}"]
    for i in range(n):
        t = t0 + i * 4 * 125e-12
        s = 5.2e-12 + k * amp * math.sin(2 * math.pi * f * (t - t0))
        lines.append(f"push_edge {t:.6E} {s:.5E}")
    if garble:
        lines[50] = "push_edge 1.04E-07 5.2E-12x"
    text = "\n".join(lines)
    return sim.figures_of(text), text


def test_push_known_answer_and_sign():
    p = io_blocks.push_read(*push_log(9.7e-12), 10e6, 0.01)      # 9.7 fs/mV, later with vddv up
    assert abs(p - 9.7e-12) < 0.01 * 9.7e-12
    n = io_blocks.push_read(*push_log(-9.7e-12), 10e6, 0.01)
    assert abs(n + 9.7e-12) < 0.01 * 9.7e-12
    b = io_blocks.push_read(*push_log(0.15e-6, amp=0.5e-6), 10e6, 0.5e-6)  # 0.15 ps/uA
    assert abs(b - 0.15e-6) < 0.01 * 0.15e-6


def test_push_garbled():
    with pytest.raises(sim.SimError):
        io_blocks.push_read(*push_log(9.7e-12, garble=True), 10e6, 0.01)
    figs, text = push_log(9.7e-12, n=10)
    with pytest.raises(sim.SimError):
        io_blocks.push_read(figs, text, 10e6, 0.01)
    with pytest.raises(sim.SimError):
        io_blocks.push_read({}, push_log(9.7e-12)[1].split("\n", 1)[1], 10e6, 0.01)


def bias_log(deg=2.5, garble=None):
    """outbuf_bias_ac.sp's print: 50 uA, 26 uA/V at deg at every tone."""
    lines = ["outbuf_ib_ua = 4.987734e+01"] + [f"ib_tone {t} 26.0 {deg}" for t in io_blocks.BIAS_TONES_MHZ]
    if garble == "value":
        lines[3] = "ib_tone 5 26.0x 2.5"
    elif garble == "tone":
        del lines[4]
    text = "\n".join(lines)
    return sim.figures_of(text), text


def test_bias_known_answer_and_sign():
    ib, y = io_blocks.bias_read(*bias_log())
    assert ib == pytest.approx(49.87734e-6)
    assert y[10] == pytest.approx(26e-6 * cmath.exp(1j * math.radians(2.5)))
    _, y = io_blocks.bias_read(*bias_log(deg=-177.5))
    assert y[50].real == pytest.approx(-26e-6 * math.cos(math.radians(2.5)))
    assert sorted(y) == list(io_blocks.BIAS_TONES_MHZ)


def test_bias_garbled():
    for g in ("value", "tone"):
        with pytest.raises(sim.SimError):
            io_blocks.bias_read(*bias_log(garble=g))
    figs, text = bias_log()
    with pytest.raises(sim.SimError):
        io_blocks.bias_read({}, text.split("\n", 1)[1])


def test_push_decks_edit_and_garbled():
    text = open(os.path.join(ROOT, "bench/decks/outbuf_push_tone.sp")).read()
    decks = dict(io_blocks.push_decks(text, 49.9e-6))
    assert ".param ftone=1e+06 avddv=0.01 aib=0 ib0=4.99e-05" in decks["outbuf_push_vddv_1mhz"]
    assert ".param ftone=5e+07 avddv=0 aib=5e-07 ib0=4.99e-05" in decks["outbuf_push_ib_50mhz"]
    with pytest.raises(sim.SimError):
        io_blocks.push_decks(text.replace(" aib=0", ""), 49.9e-6)


def test_bias_tones_are_the_models():
    sys.path.insert(0, ROOT)
    from model import supply as S
    assert io_blocks.BIAS_TONES_MHZ == S.TONES_MHZ and io_blocks.PUSH_TONES_MHZ == S.PUSH_TONES_MHZ


def test_doc_keeps_earlier_tones(tmp_path):
    """An earlier document's tones are kept at corners whose run has none, marked once; the
    model's outbuf path is set against the loop's: 3.51 at -8 deg against 3.99 at 8 deg at tt."""
    kept = sweep_doc.kept_tones(os.path.join(CASES, "kept.md"), ["tt", "fast"])
    assert list(kept) == [("tt", 2.0)]
    assert kept[("tt", 2.0)][2] == sweep_doc.KEPT_NOTE
    again = tmp_path / "again.md"
    again.write_text("## A tone through the whole transistor loop\n\n" + "\n".join(kept[("tt", 2.0)]))
    assert sweep_doc.kept_tones(str(again), ["tt"])[("tt", 2.0)].count(sweep_doc.KEPT_NOTE) == 1
    r = sweep_doc.load(os.path.join(CASES, "sweep_ok.json"))
    text = "\n".join(sweep_doc.outbuf_against_loop({"tt": r}, kept))
    assert "| tt | 2 | 3.99 (8) | 92d5f9b+ (kept) | 3.51 (-8) | 0.88, -16 deg |" in text


def test_doc_keep_garbled(tmp_path):
    bad = tmp_path / "bad.md"
    bad.write_text(open(os.path.join(CASES, "kept.md")).read().replace("sampling less VCO output", "sampling"))
    with pytest.raises(sweep_doc.Garbled):
        sweep_doc.kept_tones(str(bad), ["tt"])
    with pytest.raises(sweep_doc.Garbled):
        sweep_doc.kept_tones(os.path.join(CASES, "sweep_ok.json"), ["tt"])


def test_doc_names_the_figures_run():
    r = sweep_doc.load(os.path.join(CASES, "sweep_ok.json"))
    r["figures_run"] = {"commit": "abc1234", "command": "bench/sweep_supply.py --corner tt", "model_cpu_min": 24.0,
                        "start_utc": "2026-12-23 19:38 UTC", "end_utc": "2026-12-23 20:02 UTC"}
    text = "\n".join(sweep_doc.corner_section(r))
    assert ("those of the run of commit abc1234, `bench/sweep_supply.py --corner tt`, 2026-12-23 19:38 UTC to "
            "20:02 UTC, whose block groups cost 24.0 CPU-minutes") in text

"""Tests of bench/divider.py's measurement code: the fmax search over a deck's frequency list, the
delay from VCO edge to fb edge traced back through the stages (and its supply pushing), the
reading of the chain deck's waveforms and folder, and garbled inputs that must fail. No ngspice.

    python3 -m pytest tests/test_divider.py
"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import divider as D  # noqa: E402
import sim  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/divider")


def parse(path):
    """Figures of a log as sim.run reads them."""
    return sim.figures_of(open(path).read())


# ---- fmax

def test_fmax_stops_at_the_first_failure():
    # divides to 10.5 GHz, fails at 11, divides again at 11.5: the later pass must not count
    figs = parse(os.path.join(CASES, "cml_div1_fmax_divides_then_fails.log"))
    assert D.fmax(figs, "ok_") == (10.5, 0.0)


def test_fmax_does_not_depend_on_the_order_printed():
    a = {"ok_6000mhz": 1.0, "ok_7000mhz": 1.0, "ok_8000mhz": 0.0, "ok_9000mhz": 1.0}
    b = dict(reversed(list(a.items())))
    assert D.fmax(a, "ok_") == D.fmax(b, "ok_") == (7.0, 0.0)


def test_fmax_of_a_list_the_deck_stopped_at_its_first_failure():
    # the fmax decks stop their list at the first frequency that fails: the points above it are
    # not printed, and the fmax and its cap read as from the whole list
    stopped = {"ok_6000mhz": 1.0, "ok_7000mhz": 1.0, "ok_8000mhz": 1.0, "ok_9000mhz": 0.0}
    whole = dict(stopped, ok_10000mhz=1.0, ok_11000mhz=0.0)
    assert D.fmax(stopped, "ok_") == D.fmax(whole, "ok_") == (8.0, 0.0)
    # and a list whose first point fails still fails, stopped or not
    with pytest.raises(sim.SimError):
        D.fmax({"tspc_vddd_ok_2000mhz": 0.0}, "tspc_vddd_ok_")


def test_fmax_capped_when_the_whole_list_divides():
    figs = {"ok_3000mhz": 1.0, "ok_4000mhz": 1.0, "ok_5500mhz": 1.0}
    assert D.fmax(figs, "ok_") == (5.5, 1.0)


def test_fmax_reads_only_its_own_prefix():
    figs = {"tspc_vddd_ok_2000mhz": 1.0, "tspc_vddd_ok_4000mhz": 1.0, "tspc_vddd_ok_4500mhz": 0.0,
            "tspc_v095_ok_2000mhz": 1.0, "tspc_v095_ok_4000mhz": 0.0}
    assert D.fmax(figs, "tspc_vddd_ok_") == (4.0, 0.0)
    assert D.fmax(figs, "tspc_v095_ok_") == (2.0, 0.0)


def test_fmax_fails_when_the_lowest_frequency_fails():
    with pytest.raises(sim.SimError):
        D.fmax({"ok_6000mhz": 0.0, "ok_7000mhz": 1.0}, "ok_")


def test_fmax_fails_on_a_garbled_log():
    figs = parse(os.path.join(CASES, "cml_div1_fmax_garbled.log"))
    assert "cin_ff" in figs
    with pytest.raises(sim.SimError):
        D.fmax(figs, "ok_")


def test_fmax_fails_on_a_value_that_is_not_a_verdict():
    with pytest.raises(sim.SimError):
        D.fmax({"ok_6000mhz": 1.0, "ok_7000mhz": 0.5}, "ok_")


# ---- the chain's delay

STEP = 1e-12
RAMP = 10e-12


def toggles(t, events, lo, hi):
    """A waveform starting at lo that toggles at each event, with 10 ps linear ramps."""
    x = np.full_like(t, lo)
    state = 0
    for e in sorted(events):
        state ^= 1
        a, b = (lo, hi) if state else (hi, lo)
        frac = np.clip((t - (e - RAMP / 2)) / RAMP, 0, 1)
        x = np.where(t >= e - RAMP / 2, a + (b - a) * frac, x)
    return x


def synthetic_chain(delays_ps):
    """The chain deck's columns for an ideal divider whose stage delays (ps) are delays_ps(t):
    toggling per the CHAIN's clocking edges, over 0..40 ns at 1 ps."""
    t = np.arange(0, 40e-9, STEP)
    f = 8e9
    vco_fall = (np.arange(0, 40e-9 * f) + 0.5) / f
    cols = {"v(ip)": 1.0 + 0.4 * np.sin(2 * np.pi * f * t), "v(in)": 1.0 - 0.4 * np.sin(2 * np.pi * f * t)}

    def d(name, te):
        return delays_ps(te)[name] * 1e-12

    # div1 toggles at every falling crossing of ip - in; div2 at every falling crossing of d2
    e_d2 = [te + d("div1", te) for te in vco_fall]
    e_d4 = [te + d("div2", te) for te in e_d2[1::2]]     # d2 starts low: its falls are every 2nd toggle
    e_cm = [te + d("cml2cmos", te) for te in e_d4]       # a buffer: follows both edges
    e_d8 = [te + d("t1", te) for te in e_cm[0::2]]       # TSPCs toggle on their clock's rises
    e_d16 = [te + d("t2", te) for te in e_d8[0::2]]
    e_fb = [te + d("t3", te) for te in e_d16[0::2]]
    for p, n, ev in (("v(xdiv.d2p)", "v(xdiv.d2n)", e_d2), ("v(xdiv.d4p)", "v(xdiv.d4n)", e_d4)):
        cols[p] = toggles(t, ev, 0.6, 0.8)
        cols[n] = toggles(t, ev, 0.8, 0.6)
    cols["v(xdiv.d4)"] = toggles(t, e_cm, 0.0, 1.0)
    cols["v(xdiv.d8)"] = toggles(t, e_d8, 0.0, 1.0)
    cols["v(xdiv.d16)"] = toggles(t, e_d16, 0.0, 1.0)
    cols["v(fb)"] = toggles(t, e_fb, 0.0, 1.0)
    return t, cols


NOMINAL = {"div1": 34.0, "div2": 66.0, "cml2cmos": 175.0, "t1": 120.0, "t2": 138.0, "t3": 152.0}


def test_chain_delay_is_the_sum_of_the_stages():
    t, cols = synthetic_chain(lambda te: NOMINAL)
    total, stages = D.chain_delay(t, cols, 24e-9, 1.0)
    for k, v in NOMINAL.items():
        assert stages[k] * 1e12 == pytest.approx(v, abs=0.5)
    assert total * 1e12 == pytest.approx(sum(NOMINAL.values()), abs=1.0)


def test_delay_push_has_its_sign():
    # every stage 3 % slower at 0.98 V and 3 % faster at 1.02 V: the push is negative,
    # -(0.06 x 685 ps) / 0.04 V = -1027.5 ps/V
    def delays(te):
        k = 1.0 if te < 24.1e-9 else (1.03 if te < 32.1e-9 else 0.97)
        return {n: v * k for n, v in NOMINAL.items()}
    t, cols = synthetic_chain(delays)
    figs = D.delay_figures(t, cols)
    assert figs["div_delay_ps"] == pytest.approx(685.0, abs=1.0)
    assert figs["div_delay_push_ps_per_v"] == pytest.approx(-1027.5, abs=40.0)
    assert figs["div_delay_div1_ps"] == pytest.approx(34.0, abs=0.5)


def test_a_stage_slower_than_its_input_period_fails():
    # div1 at 130 ps cannot be told from 5 ps: its input period is 125 ps
    slow = dict(NOMINAL, div1=130.0)
    t, cols = synthetic_chain(lambda te: slow)
    with pytest.raises(sim.SimError):
        D.chain_delay(t, cols, 24e-9, 1.0)


def test_a_missing_stage_fails():
    t, cols = synthetic_chain(lambda te: NOMINAL)
    del cols["v(xdiv.d8)"]
    with pytest.raises(sim.SimError):
        D.chain_delay(t, cols, 24e-9, 1.0)


def test_no_fb_edge_fails():
    t, cols = synthetic_chain(lambda te: NOMINAL)
    cols["v(fb)"] = np.zeros_like(t)
    with pytest.raises(sim.SimError):
        D.chain_delay(t, cols, 24e-9, 1.0)


def test_reading_a_written_chain_and_a_garbled_one(tmp_path):
    t, cols = synthetic_chain(lambda te: NOMINAL)
    names = ["v(ip)", "v(in)", "v(xdiv.d2p)", "v(xdiv.d2n)", "v(xdiv.d4p)", "v(xdiv.d4n)",
             "v(xdiv.d4)", "v(xdiv.d8)", "v(xdiv.d16)", "v(fb)"]
    p = tmp_path / "chain.txt"
    np.savetxt(p, np.column_stack([t] + [cols[n] for n in names]),
               header=" ".join(["time"] + names), comments=" ", fmt="%.8e")
    t2, cols2 = D.read_chain(str(p))
    assert D.chain_delay(t2, cols2, 24e-9, 1.0)[0] == pytest.approx(D.chain_delay(t, cols, 24e-9, 1.0)[0])
    with pytest.raises(sim.SimError):
        D.read_chain(os.path.join(CASES, "chain_garbled.txt"))
    with pytest.raises(sim.SimError):
        D.read_chain(str(tmp_path / "absent.txt"))


def test_run_dir_found_or_failed(tmp_path):
    (tmp_path / "chain.txt").write_text("x")
    log = f"div1_mhz = 4000\n{tmp_path}\nNote: done\n"
    assert D.run_dir(log, "chain.txt") == str(tmp_path)
    with pytest.raises(sim.SimError):
        D.run_dir("div1_mhz = 4000\n/nonexistent/folder\n", "chain.txt")

"""Tests of bench/noise.py's reading code: fits, the pump's on-window average, jitter and the
floor, the edge tracer, the print and raw-file readers. Known answers tight enough to catch a
factor of 2 or a swapped sign; garbled or missing inputs that must fail. No ngspice.

    python3 -m pytest tests/test_noise.py
"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import noise as N  # noqa: E402
import sim  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/noise")
F = np.logspace(3, 11, 81)  # 1 kHz to 100 GHz, 10 a decade, as noise_cp.sp prints


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# ---------------------------------------------------------------- fits


def test_fit_white_and_corner():
    s = 2e-22 * (1 + 3e5 / F)
    w, fc, fp, dev = N.fit_white_flicker(F, s)
    assert w == pytest.approx(2e-22, rel=0.02)
    assert fc == pytest.approx(3e5, rel=0.03)
    assert fp == N.POLE_GRID[-1]  # no roll-off in the band
    assert dev < 0.1


def test_fit_with_roll_off():
    s = 5e-16 * (1 + 1e5 / F) / (1 + (F / 2e7) ** 2)
    w, fc, fp, dev = N.fit_white_flicker(F, s)
    assert w == pytest.approx(5e-16, rel=0.05)
    assert fc == pytest.approx(1e5, rel=0.05)
    assert fp == pytest.approx(2e7, rel=0.06)


def test_fit_white_only_has_no_corner():
    w, fc, fp, dev = N.fit_white_flicker(F, np.full_like(F, 7e-24))
    assert w == pytest.approx(7e-24, rel=1e-3)
    assert fc == pytest.approx(0.0, abs=1.0)


def test_fit_needs_points_in_band():
    with pytest.raises(sim.SimError):
        N.fit_white_flicker(np.array([1e9, 2e9, 3e9, 4e9]), np.ones(4))


# ---------------------------------------------------------------- the pump's on-window


def test_window_average_white_is_duty_times():
    d = 70e-12 * 250e6
    avg = N.window_average(F, np.full_like(F, 3e-21), d, [1e4, 1e6, 1e8])
    assert avg == pytest.approx(d * 3e-21, rel=0.01)


def test_window_average_flicker_is_duty_squared():
    d = 0.02
    a = 1e-15  # S_on = a / f, no white part
    avg = N.window_average(F, a / F, d, [1e4])[0]
    # the k = 0 term d^2 a/f; the harmonics add a / (k f_ref) terms, < 1 % here
    assert avg == pytest.approx(d ** 2 * a / 1e4, rel=0.02)


def test_window_average_corner_moves_by_duty():
    d = 0.02
    s_on = 1e-21 * (1 + 2e6 / F)
    fe = np.logspace(4, 8, 41)
    w, fc, _, _ = N.fit_white_flicker(fe, N.window_average(F, s_on, d, fe))
    assert w == pytest.approx(d * 1e-21, rel=0.03)
    assert fc == pytest.approx(d * 2e6, rel=0.05)


def test_window_average_rejects_bad_duty():
    for d in (0.0, 1.0, -0.1):
        with pytest.raises(sim.SimError):
            N.window_average(F, np.ones_like(F), d, [1e4])


def test_pump_figures_subtract_idle_and_weight():
    lines = []
    four_kt_r = 4 * 1.380649e-23 * 300 / 2500
    for f in F:
        lines.append(f"nz np1 {f:.6g} {four_kt_r + 1e-21 * (1 + 1e6 / f):.6g}")
        lines.append(f"nz np0 {f:.6g} {four_kt_r:.6g}")
        lines.append(f"nz ni1 {f:.6g} {1e-22 * (1 + 1e5 / f):.6g}")
        lines.append(f"nz ni0 {f:.6g} {1e-30:.6g}")
    out = N.pump_figures({"pfd_reset_ps": 80.0}, {}, "\n".join(lines))
    d = 80e-12 * 250e6
    assert out["noise_cp_duty"] == pytest.approx(0.02)
    assert out["noise_cp_p_a2_hz"] == pytest.approx(d * 1e-21, rel=0.03)
    assert out["noise_cp_p_fc_hz"] == pytest.approx(d * 1e6, rel=0.05)
    assert out["noise_cp_i_a2_hz"] == pytest.approx(d * 1e-22, rel=0.03)
    assert out["noise_cp_p_on_a2_hz"] == pytest.approx(1e-21, rel=0.02)


def test_pump_figures_need_reset_width():
    with pytest.raises(sim.SimError):
        N.pump_figures({}, {}, "")


# ---------------------------------------------------------------- printed spectra


def test_supply_figures_from_print():
    out = N.supply_figures(case("spectrum_ok.log"))
    assert out["noise_vddv_v2_hz"] == pytest.approx(1e-16, rel=0.02)
    assert out["noise_vddv_fc_hz"] == pytest.approx(2e6, rel=0.03)
    assert out["noise_vmid_v2_hz"] == pytest.approx(2e-15, rel=0.02)
    assert out["noise_vmid_fc_hz"] == pytest.approx(1e5, rel=0.03)
    # rms over 10 kHz-100 MHz: S_w (100 MHz - 10 kHz + f_c ln(1e4))
    rms = math.sqrt(1e-16 * (100e6 - 10e3 + 2e6 * math.log(1e4))) * 1e6
    assert out["noise_vddv_rms_uv"] == pytest.approx(rms, rel=0.01)


def test_garbled_spectrum_fails():
    with pytest.raises(sim.SimError):
        N.supply_figures(case("spectrum_garbled.log"))


def test_missing_spectrum_fails():
    with pytest.raises(sim.SimError):
        N.supply_figures(case("spectrum_missing.log"))


def test_negative_or_falling_spectrum_fails():
    with pytest.raises(sim.SimError):
        N.parse_spectra("\n".join(f"nz a {f} {-1e-20}" for f in F), ["a"])
    with pytest.raises(sim.SimError):
        N.parse_spectra("\n".join(f"nz a {f} 1e-20" for f in F[::-1]), ["a"])


# ---------------------------------------------------------------- jitter and the floor


def test_pn_of_100fs_at_250mhz():
    # 4 pi^2 f_ref sigma^2 = 9.8696e-17 -> -160.06 dBc/Hz; twice the jitter is 6 dB more
    assert N.pn_dbc(100e-15) == pytest.approx(-160.057, abs=0.01)
    assert N.pn_dbc(200e-15) - N.pn_dbc(100e-15) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(sim.SimError):
        N.pn_dbc(0.0)


def test_node_sigma():
    # S_i tau / (2 I^2): 2e-23 * 50e-12 / (2 * 1e-8) = 5e-26 s^2 -> 223.6 fs
    assert math.sqrt(N.node_sigma2(2e-23, 100e-6, 50e-12)) == pytest.approx(223.607e-15, rel=1e-4)
    # the held current's sign does not matter (a falling node sinks it)
    assert N.node_sigma2(2e-23, -100e-6, 50e-12) == N.node_sigma2(2e-23, 100e-6, 50e-12)
    with pytest.raises(sim.SimError):
        N.node_sigma2(2e-23, 0.0, 50e-12)


def test_pair_sigma_both_orders():
    # equal halves with opposite slopes: the difference has twice the slope, sqrt 2 the noise
    v = (100e-15) ** 2
    assert N.group_sigma2([(v, 5e9), (v, -5e9)]) == pytest.approx(v / 2, rel=1e-9)
    a, b = ((150e-15) ** 2, 3e9), ((60e-15) ** 2, -8e9)
    want = (a[0] * 9e18 + b[0] * 64e18) / (11e9) ** 2
    assert N.group_sigma2([a, b]) == pytest.approx(want, rel=1e-9)
    assert N.group_sigma2([b, a]) == pytest.approx(want, rel=1e-9)


def test_outbuf_from_a_white_gate():
    f = np.logspace(4, 11, 71)
    s = 1e-17
    log = "\n".join(f"nz gate {x:.6g} {s:.6g}" for x in f)
    out = N.outbuf_figures({"noise_ob_slew_mv_per_ps": 20.0}, log)
    vall, vband = s * (1e11 - 1e4), s * (1e8 - 1e4)
    want = math.sqrt(vband + vall * 2e8 / 8e9) / 20e9 * 1e15
    assert out["noise_outbuf_jit_fs"] == pytest.approx(want, rel=0.01)
    with pytest.raises(sim.SimError):
        N.outbuf_figures({"noise_ob_slew_mv_per_ps": -20.0}, log)
    with pytest.raises(sim.SimError):
        N.outbuf_figures({}, log)


# ---------------------------------------------------------------- edges

CELL = """
.subckt inv2 in out vdd vss
*.PININFO in:I out:O vdd:B vss:B
XM1 x in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 x in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 out x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM4 out x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM5 y en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM6 y en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 out vss cparasitic C=2f
.ends
.subckt cml in1 in2 op on vdd vss
*.PININFO in1:I in2:I op:O on:O vdd:B vss:B
XR1 vdd op vss rppd w=1u l=4u m=1 b=0
XR2 vdd on vss rppd w=1u l=4u m=1 b=0
XM1 on in1 t vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XM2 op in2 t vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends
.subckt top a b vdd
xi a b vdd 0 inv2
.ends
"""
T = np.arange(0, 101) * 1e-12


def ramp(t0, t1, v0, v1):
    return np.interp(T, [0, t0, t1, 1e-9], [v0, v0, v1, v1])


def test_subckts_and_flatten():
    subs = N.parse_subckts(CELL)
    assert subs["inv2"]["ports"] == ["in", "out", "vdd", "vss"]
    assert subs["inv2"]["dirs"]["out"] == "O"
    assert N.cell_nodes("inv2", subs) == ["x", "y", "en"]
    leaves = N.flatten(["xt n1 n2 vdd top"], subs)
    assert leaves == {"xt.xi": ("inv2", {"in": "n1", "out": "n2", "vdd": "vdd", "vss": "0"})}
    assert N.fanin("inv2", subs, "out") == {"x", "vdd", "vss"}


def test_trace_follows_the_path_and_skips_other_nodes():
    subs = N.parse_subckts(CELL)
    wave = {"a": ramp(10e-12, 30e-12, 0, 1), "xi.x": ramp(25e-12, 45e-12, 1, 0),
            "b": ramp(40e-12, 60e-12, 0, 1), "xi.y": ramp(35e-12, 55e-12, 0, 1),
            "xi.en": ramp(20e-12, 40e-12, 1, 0), "vdd": np.ones_like(T)}
    pmap = {"in": "a", "out": "b", "vdd": "vdd", "vss": "0"}
    cases = N.leaf_cases("xi", "inv2", pmap, subs, wave, T, 20e-12, 50e-12, "out", exclude={"in"})
    assert [c["node"] for c in cases] == ["out", "x"]
    out = cases[0]
    assert out["t"] == pytest.approx(50e-12, abs=1e-15)
    assert out["dir"] == 1 and out["slope"] == pytest.approx(50e9, rel=1e-6)
    # 10 % of the swing at 42 ps, the middle at 50 ps: tau = 1.25 * 8 ps
    assert out["tau"] == pytest.approx(10e-12, rel=1e-6)
    cell, volts, node = out["hold"]
    assert node == "out" and volts["out"] == pytest.approx(0.5) and volts["x"] == pytest.approx(0.0)
    assert cases[1]["dir"] == -1 and cases[1]["slope"] < 0


def test_trace_pairs_a_differential_output():
    subs = N.parse_subckts(CELL)
    wave = {"p1": ramp(10e-12, 30e-12, 0.4, 1.0), "p2": ramp(10e-12, 30e-12, 1.0, 0.4),
            "o1": ramp(36e-12, 60e-12, 0.6, 1.0), "o2": ramp(40e-12, 60e-12, 1.0, 0.6),
            "xc.t": np.full_like(T, 0.3), "vdd": np.ones_like(T)}
    pmap = {"in1": "p1", "in2": "p2", "op": "o1", "on": "o2", "vdd": "vdd", "vss": "0"}
    cases = N.leaf_cases("xc", "cml", pmap, subs, wave, T, 20e-12, 50e-12, "op",
                         exclude={"in1", "in2"})
    assert sorted(c["node"] for c in cases) == ["on", "op"]
    assert {c["mate"] for c in cases} == {"op", "on"}
    # both held at the instant their difference crosses 0, not at their own middles
    assert cases[0]["t"] == cases[1]["t"]
    g = N.pair_up(cases)
    assert len(g) == 1 and len(g[0]) == 2


def test_rail_to_rail_branches_are_not_a_pair():
    full = 1.0
    a = ("u", 50e-12, 1, (0.0, 1.0), 5e10, 42e-12)
    b = ("v", 52e-12, -1, (0.0, 1.0), -5e10, 44e-12)
    assert not N.is_partner(a, b, full)
    c = ("p", 50e-12, 1, (0.6, 1.0), 2e10, 42e-12)
    d = ("n", 52e-12, -1, (0.6, 1.0), -2e10, 44e-12)
    assert N.is_partner(c, d, full) and N.is_partner(d, c, full)


def test_hold_deck_holds_every_node_but_senses_one():
    subs = N.parse_subckts(CELL)
    volts = {"in": 1.0, "out": 0.5, "vdd": 1.0, "vss": 0.0, "x": 0.02, "y": 1.0, "en": 0.0}
    text = N.hold_deck([("inv2", volts, "out")], subs)
    assert "xh0 h0_in h0_out h0_vdd h0_vss inv2" in text
    assert "vs0 h0_out 0 dc 0.5" in text and "vh0_out" not in text
    for n in ("x", "y", "en"):
        assert f"xh0.{n} 0 dc" in text
    assert "hs0 ns0 0 vs0 1" in text


def test_crossings_direction():
    v = np.interp(T, [0, 20e-12, 40e-12, 60e-12, 1e-9], [0, 0, 1, 0, 0])
    cr = N.crossings(T, v, 0.5)
    assert cr[0][0] == pytest.approx(30e-12) and cr[0][1] == 1
    assert cr[1][0] == pytest.approx(50e-12) and cr[1][1] == -1


def test_raw_reader():
    w = N.read_raw_ascii(os.path.join(CASES, "raw_ok.txt"))
    assert list(w) == ["time", "a", "x1.b"]
    assert w["a"][1] == 0.5 and w["x1.b"][2] == 0.0 and w["time"][2] == 2e-12
    with pytest.raises(sim.SimError):
        N.read_raw_ascii(os.path.join(CASES, "raw_cut.txt"))
    with pytest.raises(sim.SimError):
        N.read_raw_ascii(os.path.join(CASES, "spectrum_ok.log"))


def test_edge_results_skip_capacitive_node_and_fail_missing():
    cases = [dict(leaf="x", node="a", mate=None, slope=1e10, tau=40e-12),
             dict(leaf="x", node="c", mate=None, slope=1e10, tau=40e-12)]
    printed = {"hold_i_0": 1e-4, "hold_s_0": 2e-23, "hold_i_1": 1e-9, "hold_s_1": 1e-26}
    out = N.edge_results({"div": cases}, cases, printed)
    want = math.sqrt(N.node_sigma2(2e-23, 1e-4, 40e-12))
    assert out["noise_div_jit_fs"] == pytest.approx(want * 1e15, rel=1e-9)
    assert out["noise_div_skipped"] == 1 and out["noise_div_nodes"] == 1
    with pytest.raises(sim.SimError):
        N.edge_results({"div": cases}, cases, {"hold_i_0": 1e-4, "hold_s_0": 2e-23})


# ---------------------------------------------------------------- the edges deck's timing


def square(t, rises, width=2e-9, edge=50e-12):
    """0 to 1 V with 50 ps ramps, rising through 0.5 V at each of rises, width long."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.interp(t, [r - edge / 2, r + edge / 2, r + width - edge / 2,
                                        r + width + edge / 2], [0, 1, 1, 0], left=0, right=0))
    return v


def test_edge_timing_moves_tref_onto_the_second_fb_edge():
    t = np.arange(0, 12e-9, 1e-12)
    wave = {"time": t, "fb": square(t, [4.5e-9, 8.5e-9]), "refd": square(t, [2.0e-9, 6.0e-9, 10.0e-9])}
    t_fb, tref = N.edge_timing(wave, 1.88e-9)
    assert t_fb == pytest.approx(8.5e-9, abs=1e-13)
    # refd 6.5 ns early at its first edge: tref moves 2.5 ns later (6.5 ns less a 4 ns period)
    assert tref == pytest.approx(4.38e-9, abs=1e-13)
    wave["refd"] = square(t, [3.0e-9, 7.0e-9, 11.0e-9])
    assert N.edge_timing(wave, 1.88e-9)[1] == pytest.approx(3.38e-9, abs=1e-13)


def test_edge_timing_needs_two_fb_edges_and_a_refd_edge():
    t = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(sim.SimError):
        N.edge_timing({"time": t, "fb": square(t, [4.5e-9]), "refd": square(t, [2e-9])}, 1.88e-9)
    with pytest.raises(sim.SimError):
        N.edge_timing({"time": t, "fb": square(t, [4.5e-9, 8.5e-9]), "refd": 0 * t}, 1.88e-9)
    with pytest.raises(sim.SimError):
        N.edge_timing({"time": t, "fb": square(t, [4.5e-9, 8.5e-9])}, 1.88e-9)


def test_edge_text_sets_tref_and_the_window():
    deck = ".param tref=1.88n\n* saves\n.control\ntran 2p 12n 0 2p\nwrite edges.raw\n.endc\n"
    first = N.edge_text(deck, 1.88e-9, None, ["fb"], "/r/first.raw")
    assert "tran 2p 12n 0 2p" in first and ".save v(fb)" in first and "write /r/first.raw" in first
    second = N.edge_text(deck, 4.38e-9, 8.5e-9, ["fb", "x.a"], "/r/e.raw")
    assert ".param tref=4.380000n" in second
    assert "tran 2p 9.9000n 6.9000n 2p" in second and ".save v(x.a)" in second
    with pytest.raises(sim.SimError):
        N.edge_text(deck.replace("tran 2p 12n 0 2p", "tran 2p 7.4n 4.4n 2p"), 4.38e-9, 8.5e-9, [], "e")
    with pytest.raises(sim.SimError):
        N.edge_text(deck.replace(".param tref=1.88n", ".param tref=1.88"), 4.38e-9, 8.5e-9, [], "e")

"""Tests of bench/paths.py's reading code: magnitude and phase (with its sign) of each path from
the printed real and imaginary parts, the rails' loads from the earlier figures, and garbled or
missing prints that must fail. No ngspice.

    python3 -m pytest tests/test_paths.py
"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import paths as P  # noqa: E402
import sim  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/paths")


def printed(h):
    """What path_supply.sp prints for transfer functions h[p](f_hz)."""
    out = {}
    for f in P.TONES_MHZ:
        out[f"path_freq_{f}mhz_hz"] = f * 1e6
        for p in P.PATHS:
            v = h[p](f * 1e6)
            out[f"path_{p}_{f}mhz_re"] = v.real
            out[f"path_{p}_{f}mhz_im"] = v.imag
    return out


def pole(k, fp):
    return lambda f: k / (1 + 1j * f / fp)


def test_lagging_pole_gives_negative_phase():
    h = {"vddv": pole(0.1, 10e6), "vddd": pole(0.2, 1e6), "vmid": pole(0.01, 50e6),
         "vbv": lambda f: 0.05 * (1 + 1j * f / 5e6)}
    out = P.read(printed(h))
    assert out["path_vddv_10mhz_mag"] == pytest.approx(0.1 / math.sqrt(2), rel=1e-9)
    assert out["path_vddv_10mhz_deg"] == pytest.approx(-45.0, abs=1e-9)
    assert out["path_vddd_1mhz_deg"] == pytest.approx(-45.0, abs=1e-9)
    assert out["path_vddd_50mhz_deg"] == pytest.approx(-math.degrees(math.atan(50)), abs=1e-9)
    assert out["path_vmid_50mhz_mag"] == pytest.approx(0.01 / math.sqrt(2), rel=1e-9)
    # a leading zero gives a positive phase
    assert out["path_vbv_5mhz_deg"] == pytest.approx(45.0, abs=1e-9)
    assert len(out) == (2 * len(P.TONES_MHZ) + 1) * len(P.PATHS)
    assert out["path_vddd_max_mag"] == pytest.approx(0.2 / math.sqrt(2), rel=1e-9)  # at 1 MHz
    assert out["path_vbv_max_mag"] == pytest.approx(0.05 * math.hypot(1, 10), rel=1e-9)  # at 50


def test_worst_tone_in_both_orders():
    rising = {p: (lambda f: 0.01 * f / 1e6 + 0j) for p in P.PATHS}
    falling = {p: (lambda f: 0.01 * 1e6 / f + 0j) for p in P.PATHS}
    assert P.read(printed(rising))["path_vmid_max_mag"] == pytest.approx(0.5)
    assert P.read(printed(falling))["path_vmid_max_mag"] == pytest.approx(0.01)


def test_inverting_path_reads_180_not_minus_180():
    h = {p: (lambda f: -0.5 + 0j) for p in P.PATHS}
    out = P.read(printed(h))
    assert out["path_vmid_1mhz_deg"] == 180.0
    assert out["path_vmid_1mhz_mag"] == 0.5


def test_missing_or_garbled_print_fails():
    h = {p: pole(0.1, 10e6) for p in P.PATHS}
    good = printed(h)
    bad = dict(good)
    del bad["path_vbv_20mhz_im"]
    with pytest.raises(sim.SimError):
        P.read(bad)
    bad = dict(good)
    bad["path_vddd_2mhz_re"] = float("nan")
    with pytest.raises(sim.SimError):
        P.read(bad)
    bad = dict(good)
    bad["path_freq_5mhz_hz"] = 5.1e6  # the sweep point is not the tone
    with pytest.raises(sim.SimError):
        P.read(bad)
    bad = dict(good)
    bad["path_vddv_1mhz_re"] = bad["path_vddv_1mhz_im"] = 0.0
    with pytest.raises(sim.SimError):
        P.read(bad)


def test_rail_targets_from_figures_file():
    figs = P.read_figs_file(os.path.join(CASES, "figs_ok.txt"))
    iv, idd = P.rail_targets(figs)
    assert iv == pytest.approx(8.0)  # 5.5 + 2.5 mA
    assert idd == pytest.approx(4.2)  # 4 mA + (100 + 60 + 40) uA
    del figs["div_iddd_ma"]
    with pytest.raises(sim.SimError):
        P.rail_targets(figs)


def test_garbled_figures_file_fails():
    with pytest.raises(sim.SimError):
        P.read_figs_file(os.path.join(CASES, "figs_garbled.txt"))


def test_deck_sets_knobs_and_fails_without_them(tmp_path, monkeypatch):
    t = P.deck(8.0, 4.2)
    assert ".param iv_target=8 id_target=4.2" in t
    (tmp_path / "path_supply.sp").write_text("title\n* no knobs here\n.end\n")
    monkeypatch.setattr(P, "DECKS", str(tmp_path))
    with pytest.raises(sim.SimError):
        P.deck(8.0, 4.2)


def test_operating_point_check():
    figs = {"vref_v": 0.998}
    good = {"path_op_vref_v": 0.989, "path_op_vddv_v": 0.997, "path_op_vddd_v": 0.999}
    P.check_op(good, "path", figs, "t")
    # a transient operating point stopped before vref's filter settled (seen: vref 0.79 V)
    for k, v in (("path_op_vref_v", 0.79), ("path_op_vddv_v", 0.80), ("path_op_vddd_v", 1.2)):
        bad = dict(good, **{k: v})
        with pytest.raises(sim.SimError):
            P.check_op(bad, "path", figs, "t")
    with pytest.raises(sim.SimError):
        P.check_op({}, "path", figs, "t")


def test_rail_currents():
    p = {"path_i_vddv_ma": 8.0, "path_sink_vddv_ma": 2.0, "path_i_vddd_ma": 5.1,
         "path_sink_vddd_ma": 0.0}
    out = P.rail_currents(p, "path", 8.0, 4.6, "t")
    assert out["path_vddv_excess_ma"] == 0.0
    assert out["path_vddd_excess_ma"] == pytest.approx(0.5)  # rests above its target, no sink
    with pytest.raises(sim.SimError):  # a rail short of its target
        P.rail_currents(dict(p, path_i_vddv_ma=7.0), "path", 8.0, 4.6, "t")
    with pytest.raises(sim.SimError):  # a sink and still above its target
        P.rail_currents(dict(p, path_i_vddv_ma=9.0), "path", 8.0, 4.6, "t")


def write_network_deck(d, marker=True, knobs=True, shunts=True, options=".options method=trap"):
    lines = ["net: a test deck"]
    if knobs:
        lines.append(".param iv_target=0 id_target=0")
    if marker:
        lines.append(P.NODESET_MARK)
    if shunts:
        lines.append(P.SHUNT_MARK)
    lines += [options, ".control", "op", P.OP_MARK, ".endc", ".end"]
    (d / "net.sp").write_text("\n".join(lines) + "\n")


def test_network_deck_puts_in_knobs_and_nodeset(tmp_path, monkeypatch):
    monkeypatch.setattr(P, "DECKS", str(tmp_path))
    write_network_deck(tmp_path)
    (tmp_path / P.NODESET).write_text(P.nodeset_text({"vref": 0.99, "xrefs.vrb": 0.992,
                                                      "xdiv.xt1.z": 0.02, "xdiv.d2p": 0.9}, "test"))
    t = P.network_deck("net.sp", 8.0, 4.2)
    assert ".param iv_target=8 id_target=4.2" in t
    assert ".nodeset v(vref)=0.9900" in t and "v(xrefs.vrb)=0.9920" in t
    assert P.NODESET_MARK not in t and P.SHUNT_MARK not in t
    # the divider's nets alone get a shunt: none on vrefs' filter nodes
    assert "rsh0 xdiv.d2p 0 1e9 noisy=0\nrsh1 xdiv.xt1.z 0 1e9 noisy=0" in t
    assert t.count(" 1e9 noisy=0") == 2
    # no shunts marker, rshunt on every net, or no divider net to tie: each fails
    for kw in (dict(shunts=False), dict(options=".options method=trap rshunt=1e9")):
        write_network_deck(tmp_path, **kw)
        with pytest.raises(sim.SimError):
            P.network_deck("net.sp", 8.0, 4.2)
    write_network_deck(tmp_path)
    (tmp_path / P.NODESET).write_text(P.nodeset_text({"vref": 0.99}, "test"))
    with pytest.raises(sim.SimError):
        P.network_deck("net.sp", 8.0, 4.2)
    # no marker, no knobs, no nodeset file, a garbled or empty one: each fails
    write_network_deck(tmp_path, marker=False)
    with pytest.raises(sim.SimError):
        P.network_deck("net.sp", 8.0, 4.2)
    write_network_deck(tmp_path, knobs=False)
    with pytest.raises(sim.SimError):
        P.network_deck("net.sp", 8.0, 4.2)
    write_network_deck(tmp_path)
    for text in (".nodeset v(vref)=0.99 vmid=0.6\n", "* only a comment\n"):
        (tmp_path / P.NODESET).write_text(text)
        with pytest.raises(sim.SimError):
            P.network_deck("net.sp", 8.0, 4.2)
    (tmp_path / P.NODESET).unlink()
    with pytest.raises(sim.SimError):
        P.network_deck("net.sp", 8.0, 4.2)


def test_the_network_decks_take_the_nodeset():
    for name in ("path_supply.sp", "noise_supply.sp"):
        t = P.network_deck(name, 8.0, 4.2)
        assert " v(vref)=" in t and ".nodeset v(xcpp." in t and ".nodeset v(xdiv.xt1." in t
        assert "rshunt" not in t and "\nrsh0 xdiv." in t
    assert P.OP_MARK in P.deck(8.0, 4.2)


def test_seed_nets_keep_nets_only():
    got = P.seed_nets({"vref": 0.99, "xrefs.vrb": 0.99, "xrefs.xro.dt": 0.0, "xrefs.xcf1.1": 0.98,
                       "vmv#branch": 1e-3, "i(vmv)": 1e-3, "xdiv.xt1.z": 0.02})
    assert sorted(got) == ["vref", "xdiv.xt1.z", "xrefs.vrb"]


def test_nodeset_text_groups_and_rejects_nan():
    t = P.nodeset_text({"vref": 0.98878, "vmid": 0.5937, "xbias.ng": 0.4191, "xbias.pg": 0.6091,
                        "xbias.a1": 0.7791}, "made here", per_line=2)
    lines = t.splitlines()
    assert lines[0] == "* made here"
    assert lines[1] == ".nodeset v(vmid)=0.5937 v(vref)=0.9888"  # top-level nets first
    assert lines[2] == ".nodeset v(xbias.a1)=0.7791 v(xbias.ng)=0.4191"
    assert lines[3] == ".nodeset v(xbias.pg)=0.6091"
    with pytest.raises(sim.SimError):
        P.nodeset_text({"vref": float("nan")}, "x")
    with pytest.raises(sim.SimError):
        P.nodeset_text({}, "x")

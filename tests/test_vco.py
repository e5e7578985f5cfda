"""Short tests of the VCO bench's arithmetic (bench/vco.py): phase noise from an ISF and a noise
current, frequency noise to phase noise, the ISF from kicked crossings, the grouping by source, the
1/f^3 corner, and the supply sensitivities. No ngspice: the inputs are numbers and small logs in
tests/cases/vco/ written by hand in the form the decks print."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import vco  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "vco")
KT = 1.380649e-23 * 300.0


def read(name):
    return open(os.path.join(CASES, name)).read()


# ---- the noise arithmetic

def test_white_isf_gives_leeson_for_an_lc_tank():
    """A tank of R, C and amplitude A with a noiseless active part: L = kT / (R C^2 A^2 w^2)
    (Ham and Hajimiri; Leeson's formula with F = 1). Its ISF is sin(theta)/(C A), h_rms^2 = 1/(2 (CA)^2),
    and the resistor's current density is 4kT/R."""
    r, c, a, fm = 200.0, 1e-12, 0.5, 1e6
    want = 10 * np.log10(KT / (r * c ** 2 * a ** 2 * (2 * np.pi * fm) ** 2))
    got = vco.l_white_dbc(1.0 / (2 * (c * a) ** 2), 4 * KT / r, fm)
    assert got == pytest.approx(want, abs=0.01)
    assert got == pytest.approx(-116.78, abs=0.02)        # the number itself: a factor 2 is 3 dB off
    # 20 dB a decade, and twice the current is +3 dB
    assert vco.l_white_dbc(1.0 / (2 * (c * a) ** 2), 4 * KT / r, 10 * fm) == pytest.approx(got - 20, abs=1e-9)
    assert vco.l_white_dbc(1.0 / (2 * (c * a) ** 2), 8 * KT / r, fm) == pytest.approx(got + 3.0103, abs=1e-3)


def test_frequency_noise_to_phase_noise():
    """S_phi = S_f / fm^2 and L = S_phi / 2: K = 100 MHz/V on 1e-16 V^2/Hz is 1 Hz^2/Hz, -123.01 dBc/Hz
    at 1 MHz."""
    assert vco.l_fm_dbc((100e6) ** 2 * 1e-16, 1e6) == pytest.approx(-123.010, abs=0.005)


@pytest.mark.parametrize("bad", [(0.0, 1e-22, 1e6), (1e24, -1e-22, 1e6), (1e24, 1e-22, 0.0)])
def test_noise_arithmetic_refuses_non_positive_input(bad):
    with pytest.raises(ValueError):
        vco.l_white_dbc(*bad)


def _kicked(h, q, t, nk, mk, tstart):
    """Synthetic crossings: a reference at a steady period t, and a run whose kicks k (at
    tstart + k per + 2.5 ps) each advance the phase by q h(theta_k)."""
    per = (mk + 1.0 / nk) * t
    tfrom = tstart - 4 * t
    n = nk * mk + 6
    ref = tfrom + np.arange(n) * t
    tk = tstart + np.arange(nk) * per + 2.5e-12
    theta = 2 * np.pi * (((tk - tfrom) / t) % 1.0)
    dphi = q * h(theta)
    kick = ref - np.array([dphi[tk < x].sum() for x in ref]) * t / (2 * np.pi)
    return ref, kick, theta, dphi / q, per, tfrom


def test_isf_steps_recovers_a_known_isf_and_its_sign():
    t, nk, mk, tstart, q = 125e-12, 8, 10, 4e-9, 4e-15
    h = lambda th: 1e12 * (0.9 * np.cos(th) + 0.1)
    ref, kick, theta, hk, per, tfrom = _kicked(h, q, t, nk, mk, tstart)
    th_got, h_got = vco.isf_steps(ref, kick, t, tfrom, tstart, per, nk, q)
    assert np.allclose(th_got, theta, atol=1e-9)
    assert np.allclose(h_got, hk, rtol=1e-6, atol=1e3)
    # the runs swapped: every step changes sign (a lead is not read as a lag)
    _, h_swapped = vco.isf_steps(kick, ref, t, tfrom, tstart, per, nk, q)
    assert np.allclose(h_swapped, -hk, rtol=1e-3, atol=1e9)
    # twice the charge for the same crossings halves h
    _, h_half = vco.isf_steps(ref, kick, t, tfrom, tstart, per, nk, 2 * q)
    assert np.allclose(h_half, hk / 2, rtol=1e-6, atol=1e3)


def test_isf_steps_refuses_garbled_crossings():
    t, nk, mk, tstart, q = 125e-12, 8, 10, 4e-9, 4e-15
    ref, kick, _, _, per, tfrom = _kicked(lambda th: 1e12 * np.cos(th), q, t, nk, mk, tstart)
    with pytest.raises(ValueError):
        vco.isf_steps(ref, kick[:-3], t, tfrom, tstart, per, nk, q)          # unequal lengths
    with pytest.raises(ValueError):
        vco.isf_steps(ref * 2, kick * 2, t, tfrom, tstart, per, nk, q)       # a period far off
    zc, tc, pts, fv = vco.parse_isf_log(read("isf_garbled.log"))
    assert 2 not in zc[1]                                                     # "oops" is not a number
    with pytest.raises(ValueError):
        vco.isf_steps(list(zc[0].values()), list(zc[1].values()), t, tfrom, tstart, per, nk, q)


def test_fourier_fit_is_exact_for_a_short_series():
    th = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    h = 0.2 + np.cos(th) - 0.3 * np.sin(2 * th)
    f = vco.fourier_fit(th, h)
    x = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(f(x), 0.2 + np.cos(x) - 0.3 * np.sin(2 * x), atol=1e-9)
    with pytest.raises(ValueError):
        vco.fourier_fit(th[:5], h[:5])


def test_flicker_corner_of_a_known_spectrum():
    """L = A/f^2 + B/f^3 has its corner (the two terms equal) at B/A."""
    a, b = 1e-2, 5e3                                     # corner 500 kHz
    fms = (1e4, 1e5, 1e6, 1e7, 1e8)
    total = {f: 10 * np.log10(a / f ** 2 + b / f ** 3) for f in fms}
    assert vco.flicker_corner_hz(total) == pytest.approx(5e5, rel=0.25)
    # no flicker above the lowest offset: the corner reads at or below it
    assert vco.flicker_corner_hz({f: 10 * np.log10(a / f ** 2) for f in fms}) <= 1e4


# ---- the grouping by source, from a small log of vco_pnoise.sp's form

def test_pnoise_log_grouped_by_source():
    blocks, gates, corner, gain, gains, tailn = vco.parse_pnoise_log(read("pnoise_small.log"))
    assert set(blocks) == {(0, 8e9), (0, 1e6), (1, 8e9), (1, 1e6)}
    assert blocks[(0, 8e9)] == {"r.xlm.r1": 2e-12, "n.xpair.xm1.nsg13_lv_nmos": 1e-12, "n.xvp.xrbp.nr1": 0.0}
    assert gains[0] == (1.0, -0.5, 0.25)
    assert gates == {("varp", 1e6): 1e-8}
    assert corner == pytest.approx(49.1) and tailn[("closed", 1e6)] == pytest.approx(2e-10)
    w = 2 * np.pi * 1e6
    dev = "n.xpair.xm1.nsg13_lv_nmos"
    by = vco.pn_by_source(blocks, {dev: [1.0, -1.0]}, {"varp": 1e8}, gates, fms=(1e6,), f0=8e9)
    # tank: white, (1e12 * 2e-12)^2 = 4 (rad/s)^2/Hz at both points
    assert by["tank"][1e6] == pytest.approx(10 * np.log10(4 / (2 * w ** 2)), abs=1e-6)
    # pair: white 1 plus the signed mean at 1 MHz, (3 - 1)/2 = 1, squared
    assert by["pair"][1e6] == pytest.approx(10 * np.log10(2 / (2 * w ** 2)), abs=1e-6)
    # the signs in the other order give the same; equal signs do not
    by_sw = vco.pn_by_source(blocks, {dev: [-1.0, 1.0]}, {"varp": 1e8}, gates, fms=(1e6,), f0=8e9)
    by_eq = vco.pn_by_source(blocks, {dev: [1.0, 1.0]}, {"varp": 1e8}, gates, fms=(1e6,), f0=8e9)
    assert by_sw["pair"][1e6] == pytest.approx(by["pair"][1e6], abs=1e-9)
    assert by_eq["pair"][1e6] == pytest.approx(10 * np.log10(5 / (2 * w ** 2)), abs=1e-6)
    # varbias: two gates of 100 MHz/V on 1e-8 V/rtHz: S_f = 2 Hz^2/Hz, L = 1e-12
    assert by["varbias"][1e6] == pytest.approx(-120.0, abs=1e-6)
    assert by["bank"][1e6] == -np.inf and by["tail"][1e6] == -np.inf


def test_unknown_noise_source_fails():
    with pytest.raises(ValueError):
        vco.group_of("n.xsomething.xm9.nsg13_lv_nmos")
    assert vco.group_of("rin") is None
    assert vco.group_of("n.xvi.xrbn.nr1") == "varbias"
    assert vco.group_of("n.xvi.xmvn.nsg13_lv_nmos") == "tank"
    assert vco.group_of("r.xts.xcf.r1") == "tail"


# ---- supplies and drift

def test_push_figures_known_answer():
    df = vco.parse_push_log(read("push_small.log"))
    got = vco.push_figures(df, 8e9)
    assert got["vco_push_core_mhz_per_v"] == pytest.approx(8.0)
    assert got["vco_code_push_mhz_per_v"] == pytest.approx(2.0)
    assert got["vco_push_vddv_mhz_per_v"] == pytest.approx(10.0)
    assert got["vco_code_in_push_mhz_per_v"] == pytest.approx(0.2)
    assert got["vco_kvbv_mhz_per_v"] == pytest.approx(-400.0)
    # f falls from -40 to 125 C by 65 MHz of 8 GHz over 165 K
    assert got["vco_drift_ppm_per_k"] == pytest.approx(-65e6 / 8e9 / 165 * 1e6, rel=1e-9)
    # the temperatures the other way round: the drift changes sign
    df2 = dict(df)
    df2[9], df2[10] = df[10], df[9]
    assert vco.push_figures(df2, 8e9)["vco_drift_ppm_per_k"] == pytest.approx(65e6 / 8e9 / 165 * 1e6, rel=1e-9)


def test_push_figures_refuses_a_missing_case():
    df = vco.parse_push_log(read("push_small.log"))
    del df[7]
    with pytest.raises(ValueError):
        vco.push_figures(df, 8e9)


def test_knob_lines_missing_knob_fails():
    with pytest.raises(RuntimeError):
        vco._knob_lines("let tper = 1\n", {"nkick": 3})
    out = vco._knob_lines("compose hpv values 0\nlet tper = 1\n", {"hpv": [1.0, -2.0], "tper": 2e-12})
    assert "compose hpv values 1 (-2)" in out and "let tper = 2e-12" in out


def test_tail_side_devices_read_at_twice_the_carrier():
    """Behind the held tail node (tail coil, tail source, tail bank) the white noise counts at 2 f0;
    a main-coil resistor stays at f0."""
    blocks = {(k, f): {"r.xlt.r1": (2e-12 if f == 8e9 else 1e-12), "r.xlm.r1": (3e-12 if f == 8e9 else 5e-12)}
              for k in (0, 1) for f in (8e9, 16e9)}
    w = 2 * np.pi * 1e6
    by = vco.pn_by_source(blocks, {}, {}, {}, fms=(1e6,), f0=8e9, f2=16e9)
    assert by["tank"][1e6] == pytest.approx(10 * np.log10((1 + 9) / (2 * w ** 2)), abs=1e-6)
    by0 = vco.pn_by_source(blocks, {}, {}, {}, fms=(1e6,), f0=8e9)
    assert by0["tank"][1e6] == pytest.approx(10 * np.log10((4 + 9) / (2 * w ** 2)), abs=1e-6)
    assert vco.tail_side("n.xts.xm2.nsg13_lv_nmos") and not vco.tail_side("n.xpair.xm1.nsg13_lv_nmos")


# ---- the next stages' load

def _figs(name):
    import sim
    return sim.figures_of(read(name))


def test_load_figures_known_answer():
    """Both sides' mean, in F and S: C 84 and 86 fF is 85 fF, G 300 and 330 uS is 315 uS."""
    load = vco.load_figures(_figs("load_small.log"))
    assert sorted(load) == [7e9, 8e9, 9.2e9]
    assert load[7e9][0] == pytest.approx(85e-15, rel=1e-12)
    assert load[7e9][1] == pytest.approx(315e-6, rel=1e-12)
    assert load[9.2e9] == pytest.approx((80e-15, 510e-6), rel=1e-12)
    # linear between the points, held beyond them
    assert vco.load_at(load, 7.5e9) == pytest.approx((83.5e-15, 357.5e-6), rel=1e-12)
    assert vco.load_at(load, 10e9) == pytest.approx((80e-15, 510e-6), rel=1e-12)
    assert vco.load_at(load, 6e9) == pytest.approx((85e-15, 315e-6), rel=1e-12)


def test_load_figures_refuse_garbled_input():
    # the outn side's C 12 % off the outp side's at 8 GHz
    with pytest.raises(ValueError):
        vco.load_figures(_figs("load_garbled.log"))
    figs = _figs("load_small.log")
    del figs["vco_load_gn_us_9200"]
    with pytest.raises(ValueError):
        vco.load_figures(figs)
    figs = _figs("load_small.log")
    figs["vco_load_g_us_8000"] = figs["vco_load_gn_us_8000"] = -400.0
    with pytest.raises(ValueError):
        vco.load_figures(figs)


def test_load_correction_known_answer_either_order():
    """+0.1 % at 7 GHz and -0.3 % at 9 GHz: -0.1 % at 8 GHz, -0.5 % at 10 GHz, whichever end
    comes first."""
    ends = [(7e9, 1.001), (9e9, 0.997)]
    for e in (ends, ends[::-1]):
        assert vco.load_correction(e, 8e9) == pytest.approx(0.999, abs=1e-12)
        assert vco.load_correction(e, 10e9) == pytest.approx(0.995, abs=1e-12)
        assert vco.load_correction(e, 9e9) == pytest.approx(0.997, abs=1e-12)
    with pytest.raises(ValueError):
        vco.load_correction([(8e9, 1.0), (8e9, 1.001)], 8e9)


def test_load_in_the_decks():
    """The equivalent's values go into the .param line; the cells replace the equivalent in
    vco_tran.sp; a deck without the line fails; the equivalent's resistors are the 'load' source."""
    t = vco._with_load(open(os.path.join(ROOT, "bench/decks/vco_tran.sp")).read(), 80e-15, 400e-6)
    assert ".param cld=8e-14 rld=2500\n" in t
    with pytest.raises(RuntimeError):
        vco._with_load("cldp outp 0 20f\n", 80e-15, 400e-6)
    c = vco._with_cells(open(os.path.join(ROOT, "bench/decks/vco_tran.sp")).read())
    assert "xdv1 outp outn d2p d2n ibd1 vddd 0 cml_div2_in" in c
    assert "xob outp outn sgp sgn ibob sgvb vddvo 0 outbuf" in c
    assert "cldp" not in c and "rldn" not in c and "{cld}" not in c
    with pytest.raises(RuntimeError):
        vco._with_cells("cldp outp 0 20f\n")
    assert vco.group_of("rldp") == "load" and vco.group_of("rldn") == "load"


# ---- the bank's fit, every single measured (vi = 0.6 V) or the small bits scaled (0.3, 0.9 V)

def _bank(a, w, q, codes):
    return {c: float(vco.f_fit(a, np.asarray(w, float), q, c)) for c in codes}


def test_fit_recovers_known_weights():
    a, w, q = 1.25e-20, 1e-24 * np.array([1.0, 2.1, 4.0, 8.3, 16.0, 31.0, 63.0]), 4e18
    got = vco.fit(_bank(a, w, q, vco.FIT_CODES))
    assert got[0] == pytest.approx(a, rel=1e-12)
    assert got[1] == pytest.approx(w, rel=1e-6)
    assert got[2] == pytest.approx(q, rel=1e-4)


def test_fit_scales_the_missing_small_bits_from_the_reference():
    """At 0.3 and 0.9 V bits 0..3 take the reference's weights times bit 4's ratio: exact when the
    ratio is one for all bits; a reference off by 2 on bit 0 moves bit 0 by 2; bits 4..6 measured."""
    w6 = 1e-24 * np.array([1.0, 2.1, 4.0, 8.3, 16.0, 31.0, 63.0])
    w3 = 1.07 * w6
    edge = sorted(set(vco.EDGE_CODES) | set(vco.CARRY_CODES))
    f3 = _bank(1.32e-20, w3, -9e17, edge)
    got = vco.fit(f3, w_ref=w6)
    assert got[1] == pytest.approx(w3, rel=1e-6)
    assert got[2] == pytest.approx(-9e17, rel=1e-3)
    bad = w6 * np.array([2.0, 1, 1, 1, 1, 1, 1])
    got2 = vco.fit(f3, w_ref=bad)
    assert got2[1][0] / got[1][0] == pytest.approx(2.0, rel=1e-2)   # q takes up the sum a little
    assert got2[1][4:] == pytest.approx(w3[4:], rel=1e-2)


def test_fit_refuses_missing_codes():
    w = 1e-24 * np.array([1.0, 2.1, 4.0, 8.3, 16.0, 31.0, 63.0])
    edge = sorted(set(vco.EDGE_CODES) | set(vco.CARRY_CODES))
    with pytest.raises(ValueError):
        vco.fit(_bank(1.3e-20, w, 1e18, edge))                    # small bits without a reference
    with pytest.raises(ValueError):
        vco.fit(_bank(1.3e-20, w, 1e18, [c for c in edge if c != 16]), w_ref=w)   # bit 4 missing


def test_tran_knobs():
    """_tran writes the stop time, the window's start and the kick; the start-up time's kick is
    the small one."""
    t = vco._tran(68, 0.6, load=(80e-15, 400e-6))
    assert f"tstop={vco.T_STOP:.4g} tmeas={vco.T_STOP - vco.T_WIN:.4g}" in t
    assert f"qkick={vco.Q_KICK:.4g}" in t
    assert f"let tmeas = {vco.T_STOP - vco.T_WIN:.4g}\n" in t
    assert "qkick=5e-14" in vco._tran(68, 0.6, tstop=8e-9, load=(80e-15, 400e-6), qkick=vco.Q_KICK_START)


def test_pnoise_deck_prints_every_point_once():
    """vco_pnoise.sp's loops: 16 points at f0 and 2 f0 and the 4 offsets; gates and tail noise at the
    4 offsets (read from the deck: its knobs and loop bounds as bench/vco.py expects them)."""
    t = open(os.path.join(ROOT, "bench/decks/vco_pnoise.sp")).read()
    assert "while k < 16" in t and "while m <= 2" in t and t.count("while j < 4") == 2
    assert t.count('echo "pn_point $&k') == 2 and t.count('echo "pn_gate') == 2
    assert t.count('echo "pn_tailnoise') == 2
    assert len(t.splitlines()) < 200


def test_trap_unwarp_known_answer():
    """A tank read at 8 GHz with 4 ps trapezoidal steps is at tan(pi f h) / (pi h) = 8.0270 GHz;
    a factor 2 in h (8.108) or the warping's sign turned (7.973) falls outside 1 MHz."""
    assert abs(vco.trap_unwarp(8e9, 4e-12) - 8.02698e9) < 1e6
    # the three step sizes of T_STEP's note agree within 0.03 % once unwarped
    got = [vco.trap_unwarp(f, h) for f, h in ((8.13808e9, 2e-12), (8.12994e9, 3e-12), (8.11855e9, 4e-12))]
    assert max(got) / min(got) - 1 < 3e-4


@pytest.mark.parametrize("f, h", [(0.0, 4e-12), (-8e9, 4e-12), (8e9, 0.0), (8e10, 4e-12), (float("nan"), 4e-12)])
def test_trap_unwarp_refuses_an_unresolved_oscillation(f, h):
    with pytest.raises(vco.sim.SimError):
        vco.trap_unwarp(f, h)


@pytest.mark.parametrize("a", [0.0, 0.01, -0.01])
def test_vbv_filter_pole_known(a):
    """|T| = 0.7071 at f_h with a floor a: the pole is f_h sqrt((0.5 - a^2) / 0.5); either sign."""
    fp = 3000.0
    fh = fp * np.sqrt(0.5 / (0.5 - a * a))
    figs = {f"vbv_{k}_{s}": v for s in ("p", "i") for k, v in (("t0", 1.0), ("f707_hz", fh), ("floor", a))}
    got = vco.vbv_filter(figs)
    assert got["p"][0] == pytest.approx(fp, rel=1e-9) and got["i"][1] == pytest.approx(a)


@pytest.mark.parametrize("name,bad", [("vbv_t0_p", 0.5), ("vbv_f707_hz_i", -1.0), ("vbv_floor_p", 0.3),
                                      ("vbv_floor_i", float("nan")), ("vbv_t0_i", None)])
def test_vbv_filter_garbled_fails(name, bad):
    figs = {f"vbv_{k}_{s}": v for s in ("p", "i") for k, v in (("t0", 1.0), ("f707_hz", 3e3), ("floor", 1e-3))}
    if bad is None:
        del figs[name]
    else:
        figs[name] = bad
    with pytest.raises(ValueError):
        vco.vbv_filter(figs)


def test_tail_span_table_and_margin():
    """Peaks at the sweep's ends drop out; the table takes the nearest code; the margin is the nearer
    end's distance, negative outside; a resonance rising with the code fails."""
    res = {0: 26e9, 1: 18e9, 2: 17e9, 3: 16e9, 4: 15e9, 5: 10e9}
    tail = vco.tail_span(res)
    assert sorted(tail) == [1, 2, 3, 4]
    assert vco.tail_table(tail, [17.9e9, 16.2e9, 15.1e9]) == [1, 3, 4]
    assert vco.tail_margin_pct(tail, [16e9]) == pytest.approx(100 * 1 / 16)
    assert vco.tail_margin_pct(tail, [16e9, 18.5e9]) == pytest.approx(100 * -0.5 / 18.5)
    with pytest.raises(ValueError):
        vco.tail_span({0: 15e9, 1: 16e9})
    with pytest.raises(ValueError):
        vco.tail_span({0: 10e9, 1: 26e9})

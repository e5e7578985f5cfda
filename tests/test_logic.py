"""Tests of the logic bench's reading code (bench/logic.py) and of bench/lock_time.py's
parameter file and worst-of-three. No simulation runs here."""
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import logic  # noqa: E402
import lock_time  # noqa: E402
import sim  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def typ():
    with open(os.path.join(CASES, "typ_figs.json")) as f:
        d = json.load(f)
    return d["figs"], {float(k): (v[0], v[1], v[2]) for k, v in d["fits"].items()}


def params(text):
    out = {}
    for line in text.splitlines():
        if line and not line.startswith("#"):
            k, v = line.split()
            out[k] = float(v)
    return out


# ---- bench/logic.py: reading a case's log

def test_log_known_count_and_figures():
    figs, n = logic.parse_log(read("log_ok.txt"))
    assert n == 1
    assert figs["lock_us"] == pytest.approx(20.5)
    assert figs["lock_band"] == 61
    assert "failures" not in figs


@pytest.mark.parametrize("name", ["log_garbled.txt", "log_no_failures.txt", "log_count_mismatch.txt",
                                  "log_error.txt"])
def test_bad_log_fails(name):
    with pytest.raises(logic.ToolError):
        logic.parse_log(read(name))


def test_worst_in_both_orders():
    assert logic.worst({"245": 21.0, "250": 20.0, "255": 19.5}) == (21.0, "245")
    assert logic.worst({"245": 19.5, "250": 20.0, "255": 21.0}) == (21.0, "255")
    with pytest.raises(logic.ToolError):
        logic.worst({})


# ---- bench/lock_time.py

def test_lock_figures_worst_in_both_orders():
    a = {"cold_245": ({"lock_us": 22.0}, 0), "cold_250": ({"lock_us": 20.0}, 0),
         "cold_255": ({"lock_us": 19.0}, 1)}
    b = {"cold_245": ({"lock_us": 19.0}, 0), "cold_250": ({"lock_us": 20.0}, 0),
         "cold_255": ({"lock_us": 22.0}, 0)}
    fa, fb = lock_time.lock_figures(a), lock_time.lock_figures(b)
    assert fa["lock_us"] == 22.0 and fa["lock_us_245"] == 22.0 and fa["lock_case_failures"] == 1
    assert fb["lock_us"] == 22.0 and fb["lock_us_255"] == 22.0 and fb["lock_case_failures"] == 0


def test_lock_figures_no_lock_fails():
    res = {"cold_245": ({"lock_us": 22.0}, 0), "cold_250": ({}, 2), "cold_255": ({"lock_us": 19.0}, 0)}
    with pytest.raises(sim.SimError):
        lock_time.lock_figures(res)


def test_params_units_known_answer():
    figs, fits = typ()
    p = params(lock_time.params_text(figs, fits, 27.0))
    assert p["kp_hz_per_v"] == pytest.approx(400e6)
    assert p["ip_a"] == pytest.approx(750e-6)
    assert p["rp_ohm"] == pytest.approx(2500.0)
    assert p["ii_a"] == pytest.approx(75e-6)
    assert p["cint_f"] == pytest.approx(20e-12)
    assert p["cr_f"] == pytest.approx(2e-12)
    assert p["ready_us"] == pytest.approx(2.25) and p["search_start_us"] == pytest.approx(2.4)
    assert p["drift_ppm_per_k"] == pytest.approx(-50.0)
    # the curve: 9.128 GHz at code 0, vi = 0.9 V and 7.149 GHz at code 127, vi = 0.3 V
    w9 = [p[f"w{k}_09"] for k in range(7)]
    w3 = [p[f"w{k}_03"] for k in range(7)]
    assert lock_time.f_model(p["a_09"], w9, p["q_09"], 0) == pytest.approx(9.128e9, rel=1e-6)
    assert lock_time.f_model(p["a_03"], w3, p["q_03"], 127) == pytest.approx(7.149e9, rel=1e-6)


def test_params_same_as_the_bench_file():
    """The JSON case and tb/typ.params describe the same VCO and loop."""
    figs, fits = typ()
    p = params(lock_time.params_text(figs, fits, 27.0))
    with open(os.path.join(ROOT, "tb", "typ.params")) as f:
        t = params(f.read())
    assert set(p) == set(t)
    for k in t:
        assert p[k] == pytest.approx(t[k], rel=1e-9), k


@pytest.mark.parametrize("name", ["vco_kp_mhz_per_v", "cp_p_up_ua_06", "cp_p_rp_kohm", "cp_i_up_ua_06",
                                  "cs_ready_us", "cs_search_start_us"])
def test_params_missing_figure_fails(name):
    figs, fits = typ()
    del figs[name]
    with pytest.raises(sim.SimError):
        lock_time.params_text(figs, fits, 27.0)


def test_params_garbled_figure_fails():
    figs, fits = typ()
    figs["cp_p_rp_kohm"] = float("nan")
    with pytest.raises(sim.SimError):
        lock_time.params_text(figs, fits, 27.0)
    figs, fits = typ()
    del fits[0.9]
    with pytest.raises(sim.SimError):
        lock_time.params_text(figs, fits, 27.0)


def test_params_drawn_capacitors_when_not_printed():
    figs, fits = typ()
    del figs["cp_i_cint_pf"], figs["cp_p_cr_pf"], figs["vco_drift_ppm_per_k"]
    p = params(lock_time.params_text(figs, fits, 27.0))
    assert p["cint_f"] == pytest.approx(20e-12, rel=0.01)     # 4 x 57.7 um square MIM
    assert p["cr_f"] == pytest.approx(2e-12, rel=0.01)        # 36.5 um square MIM
    assert "drift_ppm_per_k" not in p


def test_model_curve_is_vco_fit():
    """tb/vco_rn.sv's bank equation (lock_time.f_model) is bench/vco.py's f_fit, q included."""
    import numpy as np
    import vco
    a, w, q = 1.25e-20, [5e-23 * 2 ** k for k in range(7)], 2e-4 / 1.25e-20
    for code in (0, 1, 37, 64, 127):
        assert lock_time.f_model(a, w, q, code) == pytest.approx(vco.f_fit(a, np.array(w), q, code), rel=1e-12)
    assert lock_time.f_model(a, w, 0.0, 0) == pytest.approx(1 / 1.25e-20 ** 0.5, rel=1e-12)


def test_dr5_range_in_both_orders():
    a = {"drift": ({"vi_min_v": 0.45, "vi_max_v": 0.82}, 0), "drift_hot": ({"vi_min_v": 0.50, "vi_max_v": 0.70}, 1)}
    b = {"drift": ({"vi_min_v": 0.50, "vi_max_v": 0.70}, 0), "drift_hot": ({"vi_min_v": 0.45, "vi_max_v": 0.82}, 0)}
    for res, n in ((a, 1), (b, 0)):
        f = lock_time.dr5_figures(res)
        assert f["dr5_vi_min_v"] == 0.45 and f["dr5_vi_max_v"] == 0.82 and f["dr5_failures"] == n
    with pytest.raises(sim.SimError):
        lock_time.dr5_figures({"drift": ({}, 1), "drift_hot": ({"vi_min_v": 0.5, "vi_max_v": 0.7}, 0)})

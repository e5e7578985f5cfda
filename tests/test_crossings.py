"""Usage: python3 -m pytest tests/test_crossings.py   (no ngspice)"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import crossings as X  # noqa: E402

CASES = os.path.join(ROOT, "tests/cases/crossings")


def rows():
    return {r["name"]: r for _, r in X.read_rows([os.path.join(CASES, "rows.toml")])}


def text(name):
    return open(os.path.join(CASES, name)).read()


def test_rows_on_block_benches_only():
    got = X.read_rows([os.path.join(CASES, "rows.toml")])
    assert [r["name"] for _, r in got] == ["f_low", "f_high", "viwin_lo", "dr11_bank_low"]
    assert {c for c, _ in got} == {"rows"}


def test_known_margins_and_sign():
    r = rows()
    # max row: 0.34 GHz inside, not 0.68 nor -0.34
    assert X.margin(7.5, r["f_low"]) == pytest.approx(0.34)
    assert X.judge(7.5, r["f_low"]) == "met"
    assert X.judge(7.9, r["f_low"]) == "missed"
    # min row the other way
    assert X.margin(8.5, r["f_high"]) == pytest.approx(0.34)
    assert X.judge(8.0, r["f_high"]) == "missed"
    # two-sided: the nearer side
    assert X.margin(0.51, r["viwin_lo"]) == pytest.approx(0.01)
    assert X.judge(0.47, r["viwin_lo"]) == "missed"
    assert X.judge(0.53, r["viwin_lo"]) == "missed"
    assert X.judge(0.52, r["viwin_lo"]) == "met"


def test_worst_in_both_orders():
    r = rows()
    assert X.worst({"slow_cold": 7.5, "ff_wcs": 7.8}, r["f_low"]) == "ff_wcs"
    assert X.worst({"ff_wcs": 7.8, "slow_cold": 7.5}, r["f_low"]) == "ff_wcs"
    assert X.worst({"slow_cold": 8.9, "ss_bcs": 8.5}, r["f_high"]) == "ss_bcs"
    assert X.worst({"ss_bcs": 8.5, "slow_cold": 8.9}, r["f_high"]) == "ss_bcs"
    with pytest.raises(X.RowError):
        X.worst({}, r["f_low"])


def test_row_at_named_corners_not_judged():
    r = rows()
    assert X.applies(r["dr11_bank_low"]) == "row at tt only"
    assert X.applies(r["f_low"]) is None


@pytest.mark.parametrize("name", ["rows_garbled.toml", "rows_text_limit.toml",
                                  "rows_min_above_max.toml", "no_such_rows.toml"])
def test_bad_rows_fail(name):
    with pytest.raises(X.RowError):
        X.read_rows([os.path.join(CASES, name)])


def test_printout_read():
    figs = X.read_figures(text("job_ok.txt"))
    assert figs["f_low_ghz"] == 7.5 and figs["bench_cpu_s"] == 61.2


@pytest.mark.parametrize("bad", [text("job_garbled.txt"), text("job_cut.txt"),
                                 "f_low_ghz = nan\nbench_cpu_s = 1\n",
                                 "f_low_ghz = 7.5\nf_low_ghz = 7.6\nbench_cpu_s = 1\n"])
def test_bad_printout_fails(bad):
    with pytest.raises(X.RowError):
        X.read_figures(bad)


def _jobs(vco_figs, stopped=()):
    jobs = {}
    for c in X.CROSSINGS:
        for s in X.STAGE_NAMES:
            ran = (c, s) not in stopped
            jobs[(c, s)] = dict(stage=s, corner=c, figs=dict(vco_figs) if s == "vco" and ran else {},
                                cpu_s=1.0 if ran else None, status="ran" if ran else "stopped",
                                cause="" if ran else "vco_x: ngspice failed", fallback="")
    return jobs


def test_table_marks_missed_stopped_and_unprinted():
    got = X.read_rows([os.path.join(CASES, "rows.toml")])
    got = [(c, r) for c, r in got if r["name"] in ("f_low", "f_high", "dr11_bank_low")]
    figs = {"f_low_ghz": 7.9, "f_high_ghz": 8.9}
    text_, problems = X.table(got, _jobs(figs, stopped={("ss_bcs", "vco")}), "test run")
    assert "| f_low_ghz | rows: f_low | ≤ 7.84 GHz | 7.9 missed | 7.9 missed | stopped | 7.9 missed | " in text_
    assert "| slow_cold | 1 | rows:f_low | none |" in text_
    assert "| ss_bcs | 0 | none | vco |" in text_
    assert "row at tt only" in text_
    # a figure shown without a row that a stage which ran did not print
    assert "slow_cold vco: vco_gm_margin" in problems
    assert not any(p.startswith("ss_bcs vco") for p in problems)


def test_every_real_row_has_a_block():
    for _, r in X.read_rows([os.path.join(ROOT, p) for p in X.ROW_FILES]):
        X.block_of(r["figure"].split(".")[1])
    with pytest.raises(X.RowError):
        X.block_of("nobody_knows_this")


def test_margins_kept_where_their_divider_ran(monkeypatch):
    monkeypatch.setenv("THULC8_CORNER", "tt")
    jobs = _jobs({"f_high_ghz": 9.068, "vco_kp_mhz_per_v": 382.8}, stopped={("ss_bcs", "div2")})
    jobs[("ss_bcs", "div1")]["figs"] = {"div1_fmax_ghz": 9.0}
    for c in X.CROSSINGS:
        if c != "ss_bcs":
            jobs[(c, "div1")]["figs"] = {"div1_fmax_ghz": 9.0}
            jobs[(c, "div2")]["figs"] = {"div2_fmax_ghz": 6.5}
    X.with_margins(jobs)
    # ss_bcs at 1.14 V: reach 9.068 + 0.3828 * 0.54 = 9.2747 GHz; 9 / 9.2747 = 0.9704, a miss
    assert jobs[("ss_bcs", "div1")]["figs"]["dr10_div_margin"] == pytest.approx(0.9704, abs=1e-4)
    assert "dr10_div2_margin" not in jobs[("ss_bcs", "div2")]["figs"]
    # ff_wcs at 1.26 V: reach 9.068 + 0.3828 * 0.66 = 9.3206; half of it against 6.5 GHz
    assert jobs[("ff_wcs", "div2")]["figs"]["dr10_div2_margin"] == pytest.approx(6.5 / 4.6603, abs=1e-4)


def test_cause_without_run_folder():
    err = ("netlist: ...\nchain: ngspice failed (exit 1) in /w/build/runs/div_chain.ab_1: Error: "
           "Transient op failed | doAnalyses: TRAN\n")
    assert X.cause_of(err, 1) == "chain: ngspice failed (exit 1): Error: Transient op failed | doAnalyses: TRAN"
    assert X.cause_of("", 3) == "exit 3"

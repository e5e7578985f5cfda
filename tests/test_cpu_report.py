"""Tests of bench/cpu_report.py: CPU-minutes by bench from the runs' logs."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import cpu_report  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "cpu_report", "run")


def test_tally_adds_by_bench_and_names_runs_without_figure():
    t = cpu_report.tally(os.path.join(CASE, "spec"))
    assert t["blocks"] == (900.0, 2, 0)          # 600 + 300, not a mean and not one of them
    assert t["pfdcp"] == (30.0, 2, 1)            # the failed sample is counted, not read as 0 s


def test_read_log_value_and_missing():
    assert cpu_report.read_log("a = 1\nbench_cpu_s = 12.5\n") == 12.5
    assert cpu_report.read_log("a = 1\n") is None


def test_read_log_garbled_fails():
    with pytest.raises(ValueError):
        cpu_report.read_log("bench_cpu_s = 1\nbench_cpu_s = 2\n")


def test_main_missing_report_fails(tmp_path):
    assert cpu_report.main(["x", str(tmp_path / "report.json")]) == 1


def test_main_prints_minutes(capsys):
    assert cpu_report.main(["x", os.path.join(CASE, "report.json")]) == 0
    out = capsys.readouterr().out
    assert "bench blocks: 15.0 CPU-minutes over 2 run(s)" in out
    assert "bench pfdcp: 0.5 CPU-minutes over 2 run(s); 1 run(s) printed no bench_cpu_s" in out

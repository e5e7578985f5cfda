"""bench/dr11_table.py: reads the VCO bench's printout and sets schematic beside extracted."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import dr11_table as d  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "dr11")


def _run(tmp_path, name, scale):
    text = open(os.path.join(CASES, "vco_tt.txt")).read()
    for c in d.CORNERS:
        p = tmp_path / name / "spec" / "vco" / c
        p.mkdir(parents=True)
        lines = []
        for line in text.splitlines():
            k, _, v = line.partition(" = ")
            lines.append(f"{k} = {float(v) * scale}" if k == "f_low_ghz" else line)
        (p / "command.log").write_text("\n".join(lines) + "\n")
    return str(tmp_path / name)


def test_known_answer(tmp_path):
    sch = d.read_run(_run(tmp_path, "s", 1.0))
    ext = d.read_run(_run(tmp_path, "e", 0.98))
    assert sch["tt"]["f_low_ghz"] == pytest.approx(7.17)
    assert sch["tt"]["vco_kp_mhz_per_v"] == pytest.approx(425.0)
    out = d.table(sch, ext, "test")
    # extracted 2 % low: the change is -2.0 %, not +2.0 % (sign) nor -4 % (factor of 2)
    assert "| tt | f_low: code 127, vi 0.3 V | GHz | 7.170 | 7.027 | -2.0 % |" in out
    # the other way round the sign flips
    assert "+2.0 %" in d.table(ext, sch, "test")
    assert out.count("| slow |") == len(d.FIGURES)


def test_garbled_fails(tmp_path):
    with pytest.raises(d.TableError):
        d.read_log(open(os.path.join(CASES, "vco_garbled.txt")).read(), [f[0] for f in d.FIGURES])


def test_missing_figure_fails():
    with pytest.raises(d.TableError, match="vco_gm_margin"):
        d.read_log("f_low_ghz = 7.1\n", ["f_low_ghz", "vco_gm_margin"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(d.TableError):
        d.read_run(str(tmp_path))

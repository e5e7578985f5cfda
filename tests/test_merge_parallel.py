"""layout/merge_parallel.py: identical parallel devices written once with m, nothing else changed."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_parallel as mp  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "merge", "cell.spice")


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_known_answer():
    text, n_in, n_out = mp.merge(open(CASE).read())
    assert (n_in, n_out) == (10, 6)
    d = devices(text)
    # three fingers, one of them turned over with its as/ad exchanged: one device, m=3
    assert d[0] == "X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.13u pre_layout=0 m=3"
    # a finger with other diffusion (the one Magic gives the shared area) or rfmode stays apart
    assert d[1].startswith("X3 ") and not d[1].endswith("m=3")
    assert d[2].startswith("X4 ") and "rfmode=1" in d[2] and "m=" not in d[2]
    # MIMs: the same plate order merges (m=2), the other order does not
    assert d[3] == "X5 a b cap_cmim l=26u w=26u m=2"
    assert d[4] == "X6 b a cap_cmim l=26u w=26u"
    # a resistor's ends in either order: one device, m=2
    assert d[5] == "X8 a g vss rhigh l=52.03u w=0.5u b=51 ps=0.18u m=2"
    # the parasitic capacitors are kept as they were
    assert "C0 a vss 1.5e-15" in text and "C1 a b 2e-15" in text
    assert text.splitlines()[1] == ".subckt t a b g vss" and text.rstrip().endswith(".ends t")


def test_values():
    assert mp.value("0.38p") == pytest.approx(0.38e-12)
    assert mp.value("2u") == pytest.approx(2e-6)
    assert mp.value("1meg") == pytest.approx(1e6)
    assert mp.value("1.5e-15") == pytest.approx(1.5e-15)


@pytest.mark.parametrize("line", [
    "X0 a g b vss nfet_made_up w=2u l=0.13u",              # unknown model
    "X0 a g b sg13_lv_nmos w=2u l=0.13u",                  # a node missing
    "X0 a g b vss sg13_lv_nmos w=two l=0.13u",             # a value that is not a number
    "X0 a g b vss sg13_lv_nmos w=2u l=0.13u m=2",          # already multiplied
])
def test_garbled_fails(line):
    with pytest.raises(mp.MergeError):
        mp.merge(f".subckt t a b g vss\n{line}\n.ends t\n")


def test_main_writes_nothing_on_error(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt t a\nX0 a nokit_res\n.ends t\n")
    out = tmp_path / "out.spice"
    assert mp.main(["merge_parallel.py", str(bad), str(out)]) == 1
    assert not out.exists()

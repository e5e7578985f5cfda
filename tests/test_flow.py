"""Tests of bench/flow.py's parsers: the timing sessions' figures, OpenSTA's power table, the
flow's design area, the kit's DRC report (.lyrdb) and LVS database (.lvsdb) and log.

The DRC and LVS inputs are written below in the form the kit's decks gave on sg13g2_inv_1
(23 Dec 2026): the cell as it is (clean, netlists match), the cell with two 0.10 um Metal1 bars (rule table metal1: two M1.a
markers), and against a netlist whose NMOS has gate and drain swapped (the .lvsdb cut to its
header and cross-reference, the part that the parser reads). The timing and power cases are the
tails of flow/sta.tcl's logs of the first routed run (build/flow, 23 Dec 12:40 UTC)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import flow  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow")


# KLayout's report forms, written here in the shape the kit's decks give them on sg13g2_inv_1
M1A_ITEM = """  <item><tags/><category>'M1.a'</category><cell>sg13g2_inv_1</cell><visited>false</visited>
   <multiplicity>1</multiplicity><values><value>edge-pair: (0,5;0,6)|(0.1,6;0.1,5)</value></values></item>
"""


def lyrdb(items):
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <description>Main DRC Run Report at</description>\n <top-cell>sg13g2_inv_1</top-cell>\n"
            " <categories><category><name>M1.a</name></category></categories>\n"
            f" <items>\n{items} </items>\n</report-database>\n")


INLINE = {
    "drc_clean.lyrdb": lyrdb(""),
    "drc_m1a_two.lyrdb": lyrdb(M1A_ITEM * 2),
    "drc_truncated.lyrdb": lyrdb(M1A_ITEM)[:200],
    "lvs_inv_match.lvsdb": ("#%lvsdb-klayout\nZ(\n X(sg13g2_inv_1 SG13G2_INV_1 1\n  Z(\n"
                            "   N(3 2 1)\n   N(1 3 1)\n   N(2 4 1)\n   N(4 1 1)\n   P(2 1 1)\n"
                            "   P(0 2 1)\n   P(1 3 1)\n   P(3 0 1)\n   D(1 1 1)\n   D(2 2 1)\n"
                            "  )\n )\n)\n"),
    # nmos gate and drain swapped: two nets and two pins unmatched, the cell not matched
    "lvs_inv_swapped.lvsdb": ("#%lvsdb-klayout\nZ(\n X(sg13g2_inv_1 SG13G2_INV_1 X\n  Z(\n"
                              "   N(3 1 0)\n   N(1 3 1)\n   N(2 4 1)\n   N(4 2 0)\n   P(2 0 1)\n"
                              "   P(0 2 1)\n   P(1 3 1)\n   P(3 1 1)\n   D(1 1 1)\n   D(2 2 0)\n"
                              "  )\n )\n)\n"),
    "lvs_no_xref.lvsdb": "#%lvsdb-klayout\nJ(\n W(sg13g2_inv_1)\n U(0.001)\n L(l6 '6/0')\n",
}


def text(name):
    if name in INLINE:
        return INLINE[name]
    return open(os.path.join(CASE, name)).read()


def test_sta_known_answer():
    assert flow.parse_sta(text("sta_slow_tail.log"), "slow") == (0.3986, 0.2218)
    assert flow.parse_sta(text("sta_fast_tail.log"), "fast") == (1.5167, 0.0660)
    assert flow.parse_sta(text("sta_slow_negative.log"), "slow") == (-0.125, 0.03)


def test_sta_wrong_corner_or_missing_line_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text("sta_slow_tail.log"), "fast")      # not read under another name
    with pytest.raises(flow.FlowError):
        flow.parse_sta(text("sta_fast_no_hold.log"), "fast")
    with pytest.raises(flow.FlowError):
        flow.parse_figures("setup_slack_slow_ns = 1\nsetup_slack_slow_ns = 2\n")


def test_worst_slack_both_orders_and_sign():
    # setup worst at slow, hold worst at fast: the least, whichever corner comes first
    assert flow.worst_slack({"slow": 0.3986, "fast": 1.5167}) == (0.3986, "slow")
    assert flow.worst_slack({"fast": 1.5167, "slow": 0.3986}) == (0.3986, "slow")
    assert flow.worst_slack({"slow": 0.2218, "fast": 0.066}) == (0.066, "fast")
    assert flow.worst_slack({"fast": 0.066, "slow": 0.2218}) == (0.066, "fast")
    # a negative slack is the worst, not the largest in size
    assert flow.worst_slack({"slow": -0.125, "fast": 0.05}) == (-0.125, "slow")
    assert flow.worst_slack({"fast": 0.05, "slow": -0.125}) == (-0.125, "slow")
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


def test_power_known_answer():
    # Total 3.714697e-03 W at typ
    assert flow.parse_power_uw(text("sta_typ_tail.log")) == pytest.approx(3714.697, abs=0.01)


def test_power_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_power_uw(text("power_garbled.log"))
    with pytest.raises(flow.FlowError):
        flow.parse_power_uw("")


def test_layout_figures_known_answer():
    figs = flow.parse_figures(text("sta_typ_tail.log"))
    assert figs["logic_cells"] == 1696
    assert figs["logic_core_area_um2"] == pytest.approx(60619.1)
    assert flow.parse_design_area(text("design_area.log")) == (30506.0, 50.0)
    with pytest.raises(flow.FlowError):
        flow.parse_design_area("Design area um^2\n")


def test_drc_counts():
    assert flow.parse_lyrdb(text("drc_clean.lyrdb"), "sg13g2_inv_1") == 0
    assert flow.parse_lyrdb(text("drc_m1a_two.lyrdb"), "sg13g2_inv_1") == 2


def test_drc_garbled_or_other_cell_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_lyrdb(text("drc_truncated.lyrdb"), "sg13g2_inv_1")
    with pytest.raises(flow.FlowError):
        flow.parse_lyrdb(text("drc_clean.lyrdb"), "thulc8_logic")


def test_lvs_counts():
    assert flow.parse_lvsdb(text("lvs_inv_match.lvsdb"), "sg13g2_inv_1") == 0
    # the circuit (X), nets 3 and 4 (no match) and device 2 (no match)
    assert flow.parse_lvsdb(text("lvs_inv_swapped.lvsdb"), "sg13g2_inv_1") == 4
    assert flow.parse_lvs_outcome(text("lvs_match.log")) is True
    assert flow.parse_lvs_outcome(text("lvs_fail.log")) is False


def test_lvs_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_lvsdb(text("lvs_no_xref.lvsdb"), "sg13g2_inv_1")
    with pytest.raises(flow.FlowError):
        flow.parse_lvsdb(text("lvs_inv_match.lvsdb"), "thulc8_logic")    # top circuit absent
    with pytest.raises(flow.FlowError):
        flow.parse_lvsdb(text("lvs_inv_match.lvsdb").replace("N(3 2 1)", "N(3 2 ?)"), "sg13g2_inv_1")
    with pytest.raises(flow.FlowError):
        flow.parse_lvs_outcome("")

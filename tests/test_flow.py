# ================================================================
# test_flow.py  readers of the OpenROAD flow's reports
# ================================================================

import json

import pytest

from flow.run_flow import (FlowError, design_size, drc_items, metric_count, total_power_mw, worst_over_corners,
                           worst_slacks)

# ---------------------------------------------------------------- slack

def test_worst_slacks_reads_setup_and_hold():
    text = "worst slack max -0.1234\nworst slack min 0.0567\n"
    assert worst_slacks(text) == (-0.1234, 0.0567)


def test_worst_slacks_keeps_each_edge_in_either_order():
    text = "worst slack min 0.0567\nworst slack max 2.5000\n"
    assert worst_slacks(text) == (2.5, 0.0567)


def test_worst_slacks_rejects_a_design_with_no_constrained_path():
    with pytest.raises(FlowError):
        worst_slacks("worst slack max INF\nworst slack min INF\n")
    with pytest.raises(FlowError):
        worst_slacks("worst slack max 1e+30\nworst slack min 0.2\n")


@pytest.mark.parametrize("text", ["", "worst slack max 0.5\n", "worst slack max 0.5\nworst slack min 0.1ns\n",
                                  "worst slack max 0.5\nworst slack max 0.6\nworst slack min 0.1\n"])
def test_worst_slacks_fails_on_a_missing_or_garbled_line(text):
    with pytest.raises(FlowError):
        worst_slacks(text)


def test_worst_over_corners_takes_each_least_from_either_order():
    slow_first = {"slow": (-0.2, 0.5), "fast": (1.0, -0.1)}
    fast_first = {"fast": (1.0, -0.1), "slow": (-0.2, 0.5)}
    assert worst_over_corners(slow_first) == (-0.2, -0.1)
    assert worst_over_corners(fast_first) == (-0.2, -0.1)
    assert worst_over_corners({"slow": (0.3, 0.2), "fast": (0.7, 0.1)}) == (0.3, 0.1)


def test_worst_over_corners_fails_without_a_corner():
    with pytest.raises(FlowError):
        worst_over_corners({})

# ---------------------------------------------------------------- violations

def test_metric_count_reads_the_named_key():
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 789, "detailedroute__route__drc_errors": 3})
    assert metric_count(text, "detailedroute__route__drc_errors") == 3


def test_metric_count_takes_the_last_check_of_a_repeated_key():
    text = ('{"detailedroute__antenna__violating__nets": 2, "detailedroute__antenna__violating__pins": 3, '
            '"detailedroute__antenna__violating__nets": 1}')
    assert metric_count(text, "detailedroute__antenna__violating__nets") == 1


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": 3", "{}",
                                  "{\"detailedroute__route__drc_errors\": -1}",
                                  "{\"detailedroute__route__drc_errors\": \"0\"}",
                                  "{\"detailedroute__route__drc_errors\": 1.5}"])
def test_metric_count_fails_on_a_missing_or_garbled_count(text):
    with pytest.raises(FlowError):
        metric_count(text, "detailedroute__route__drc_errors")


DRC_ITEM = """  <item>
   <category>'m1.2'</category>
   <cell>towrel_ctrl</cell>
   <values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values>
  </item>
"""


def drc_report(items):
    return ("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n"
            "  <category><name>m1.2</name></category>\n </categories>\n"
            f" <items>\n{items} </items>\n</report-database>\n")


def test_drc_items_counts_every_violation():
    assert drc_items(drc_report(DRC_ITEM * 3)) == 3
    assert drc_items(drc_report("")) == 0


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform\n", drc_report(DRC_ITEM)[:150],
                                  "<report-database><categories/></report-database>",
                                  "<lvs-database><items/></lvs-database>"])
def test_drc_items_fails_on_a_missing_or_garbled_report(text):
    with pytest.raises(FlowError):
        drc_items(text)

# ---------------------------------------------------------------- power and size

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.29e-04   3.20e-05   4.32e-10   6.61e-04  42.4%
Combinational          9.32e-05   1.30e-04   1.12e-09   2.23e-04  14.3%
Clock                  4.36e-04   2.38e-04   2.68e-10   6.74e-04  43.3%
----------------------------------------------------------------
Total                  1.16e-03   3.99e-04   1.82e-09   1.56e-03 100.0%
                          74.4%      25.6%       0.0%
"""


def test_total_power_reads_the_total_column_in_mw():
    assert total_power_mw(POWER) == pytest.approx(1.56)


@pytest.mark.parametrize("text", ["", POWER.replace("1.56e-03", "n/a"), POWER + POWER])
def test_total_power_fails_on_a_missing_or_garbled_total(text):
    with pytest.raises(FlowError):
        total_power_mw(text)


def test_design_size_leaves_out_the_taps():
    metrics = {"finish__design__instance__count__stdcell": 2417, "finish__design__instance__area__stdcell": 19926.6,
               "finish__design__instance__count__class:tap_cell": 518,
               "finish__design__instance__area__class:tap_cell": 648.1}
    cells, area = design_size(json.dumps(metrics))
    assert cells == 1899
    assert area == pytest.approx(19278.5)


def test_design_size_fails_without_the_tap_count():
    metrics = {"finish__design__instance__count__stdcell": 2417, "finish__design__instance__area__stdcell": 19926.6}
    with pytest.raises(FlowError):
        design_size(json.dumps(metrics))

# ================================================================
# test_ramp_bench.py  the ramp bench's readings and plants
# ================================================================

import numpy as np
import pytest

from model.measure import MeasurementError
from model.plant import Oscillator
from tb.harness import load_plant
from tb.ramp_measure import check_record, held_hops, hop_differences, hop_gaps, holdoff_figures, hops, summary
from tb.ramp_plants import drift_parameters, drift_shift, lock_point

VWL, VWH = 0.72, 1.39
CYCLES = 2000


def ramp_record(rising):
    """VCTRL along a ramp that ends 20 mV inside one edge, one hop and two slips."""
    share = np.linspace(0.0, 1.0, CYCLES)
    vctrl = 1.05 + (0.32 if rising else -0.31) * share
    codes = np.full(CYCLES, 30)
    step = -1 if rising else 1
    for index, cycle in enumerate((1000, 1032, 1064, 1096)):
        codes[cycle:] = 30 + step * (index + 1)
    slips = np.zeros(CYCLES, dtype=int)
    slips[[400, 1500]] = 1
    return {"vctrl": vctrl.tolist(), "code": codes.tolist(), "slips": slips.tolist()}


# ---------------------------------------------------------------- readings

@pytest.mark.parametrize("rising, margin", [(True, 0.02), (False, 0.02)])
def test_margin_hops_and_slips_both_ways(rising, margin):
    reading = summary(ramp_record(rising), VWL, VWH)
    assert reading["margin"] == pytest.approx(margin, abs=1e-9)
    assert reading["slips"] == 2
    assert len(reading["hops"]) == 1
    hop = reading["hops"][0]
    assert hop.steps == [1000, 1032, 1064, 1096]
    assert hop.changes == [-1 if rising else 1] * 4


def test_margin_is_negative_outside_the_window():
    record = ramp_record(True)
    record["vctrl"][1234] = VWH + 0.005
    assert summary(record, VWL, VWH)["margin"] == pytest.approx(-0.005, abs=1e-9)


def test_a_restart_jump_is_a_hop_of_its_own():
    codes = [20] * 50 + [32] * 50 + [31] * 50
    found = hops(codes)
    assert [hop.changes for hop in found] == [[12], [-1]]
    assert [hop.start for hop in found] == [50, 100]


def test_steps_too_far_apart_are_two_hops():
    codes = [10] * 10 + [11] * 65 + [12] * 10
    assert [hop.steps for hop in hops(codes)] == [[10], [75]]


@pytest.mark.parametrize("field, value", [("vctrl", float("nan")), ("code", 64), ("code", 3.5), ("slips", -1)])
def test_garbled_record_fails(field, value):
    record = ramp_record(True)
    record[field][700] = value
    with pytest.raises(MeasurementError):
        check_record(record)


def test_ragged_record_fails():
    record = ramp_record(False)
    record["slips"] = record["slips"][:-1]
    with pytest.raises(MeasurementError):
        summary(record, VWL, VWH)


def test_record_without_codes_fails():
    record = ramp_record(False)
    del record["code"]
    with pytest.raises(MeasurementError):
        summary(record, VWL, VWH)


def test_crossed_window_fails():
    with pytest.raises(MeasurementError):
        summary(ramp_record(True), VWH, VWL)


# ---------------------------------------------------------------- comparison

def test_hops_match_at_the_latency():
    model = hops(ramp_record(True)["code"])
    rtl = hops([30] * 3 + ramp_record(True)["code"][:-3])
    assert hop_differences(rtl, model, latency=3, tolerance=1) == []
    assert len(hop_differences(rtl, model, latency=0, tolerance=1)) == 1


def test_missing_and_extra_hops_differ():
    model = hops(ramp_record(True)["code"])
    assert len(hop_differences([], model, latency=0, tolerance=0)) == 1
    assert len(hop_differences(model + model, model, latency=0, tolerance=0)) == 1
    assert len(hop_differences(hops(ramp_record(False)["code"]), model, latency=0, tolerance=0)) == 1


def test_late_quarter_step_differs():
    codes = ramp_record(True)["code"]
    late = list(codes)
    late[1064] = late[1063]
    assert len(hop_differences(hops(late), hops(codes), latency=0, tolerance=0)) == 1


# ---------------------------------------------------------------- hold-off

HOLDOFF, DRIFT = 512, 16


def held_record(rising, gap=560, beyond=True, delay=0):
    """Two hops gap cycles apart, VCTRL beyond the edge from 300 cycles after the first until the second.

    A rising VCTRL crosses VWH and the hops go toward faster codes. delay
    cycles in front stand for a logic that acts that much later.
    """
    codes = np.full(2400, 30)
    step = -1 if rising else 1
    steps = [1000, 1032, 1064, 1096] + [1096 + gap + 32 * index for index in range(4)]
    for index, cycle in enumerate(steps):
        codes[cycle:] = 30 + step * (index + 1)
    vctrl = np.full(2400, 1.05)
    if beyond:
        vctrl[1396:1096 + gap] = VWH + 0.01 if rising else VWL - 0.01
    codes = np.concatenate([np.full(delay, 30), codes])
    vctrl = np.concatenate([np.full(delay, 1.05), vctrl])
    return hops(codes), vctrl


@pytest.mark.parametrize("rising", [True, False])
def test_a_hop_held_by_the_hold_off_both_ways(rising):
    found, vctrl = held_record(rising)
    assert hop_gaps(found) == [560]
    assert held_hops(found, vctrl, VWL, VWH, HOLDOFF, DRIFT) == 1


@pytest.mark.parametrize("rising", [True, False])
def test_vctrl_beyond_the_other_edge_holds_nothing(rising):
    found, vctrl = held_record(rising)
    assert held_hops(found, 2 * 1.05 - vctrl, VWL, VWH, HOLDOFF, DRIFT) == 0


def test_hop_after_the_hold_off_with_vctrl_inside_is_not_held():
    found, vctrl = held_record(True, gap=900, beyond=False)
    assert hop_gaps(found) == [900]
    assert held_hops(found, vctrl, VWL, VWH, HOLDOFF, DRIFT) == 0


def test_vctrl_back_inside_before_the_hold_off_ends_is_not_held():
    found, vctrl = held_record(True)
    vctrl[1096 + HOLDOFF - 3] = 1.2
    assert held_hops(found, vctrl, VWL, VWH, HOLDOFF, DRIFT) == 0


def test_hop_within_the_hold_off_is_not_held():
    found, vctrl = held_record(True, gap=300)
    assert hop_gaps(found) == [300]
    assert held_hops(found, vctrl, VWL, VWH, HOLDOFF, DRIFT) == 0


def test_latency_moves_the_hold_off_window():
    found, vctrl = held_record(True, delay=2)
    assert held_hops(found, vctrl, VWL, VWH, HOLDOFF, DRIFT, latency=2) == 1
    # VCTRL inside in the last two cycles before the hold-off ends, seen two cycles late
    vctrl[1096 + 2 + HOLDOFF - 2:1096 + 2 + HOLDOFF] = 1.05
    assert held_hops(found, vctrl, VWL, VWH, HOLDOFF, DRIFT, latency=2) == 1
    assert held_hops(found, vctrl, VWL, VWH, HOLDOFF, DRIFT, latency=0) == 0


def test_a_partial_hop_starts_no_gap():
    codes = [30] * 100 + [29] * 32 + [28] * 32 + [27] * 600 + [26] * 100
    found = hops(codes)
    assert [len(hop.steps) for hop in found] == [3, 1]
    assert hop_gaps(found) == []


@pytest.mark.parametrize("order", [1, -1])
def test_least_gap_and_fewest_held_over_ramps_in_either_order(order):
    close = held_record(True, gap=560) + (VWL, VWH, 0)
    apart = held_record(False, gap=900, beyond=False) + (VWL, VWH, 0)
    assert holdoff_figures([close, apart][::order], HOLDOFF, DRIFT) == (560, 0)


@pytest.mark.parametrize("garble", ["nan", "crossed", "short_holdoff", "order", "past_end"])
def test_garbled_hold_off_reading_fails(garble):
    found, vctrl = held_record(True)
    low, high, holdoff = VWL, VWH, HOLDOFF
    if garble == "nan":
        vctrl[1500] = float("nan")
    elif garble == "crossed":
        low, high = VWH, VWL
    elif garble == "short_holdoff":
        holdoff = DRIFT - 1
    elif garble == "order":
        found = found[::-1]
    elif garble == "past_end":
        vctrl = vctrl[:1200]
    with pytest.raises(MeasurementError):
        held_hops(found, vctrl, low, high, holdoff, DRIFT)


@pytest.mark.parametrize("single", [True, False])
def test_a_ramp_without_two_hops_gives_no_figures(single):
    found, vctrl = held_record(True)
    readings = [(found[:1], vctrl, VWL, VWH, 0)] if single else []
    with pytest.raises(MeasurementError):
        holdoff_figures(readings, HOLDOFF, DRIFT)


# ---------------------------------------------------------------- drift plants

def test_drift_puts_the_lock_point_on_the_edge_at_the_middle():
    params = load_plant("tt")
    code, ratio = 39, 16.0
    shift = drift_shift(params, code, ratio, -40.0, 105.0, params.vwh)
    drifted = drift_parameters(params, 105.0, shift)
    oscillator = Oscillator(drifted)
    assert lock_point(drifted, oscillator, code, ratio, 32.5) == pytest.approx(params.vwh, abs=1e-4)
    assert lock_point(drifted, oscillator, code, ratio, -40.0) == lock_point(params, Oscillator(params), code,
                                                                              ratio, -40.0)
    assert drifted.log_frequency["-40.0"] is params.log_frequency["-40.0"]


def test_drift_at_a_later_share_of_the_ramp():
    params = load_plant("fast")
    code, ratio = 33, 20.0
    shift = drift_shift(params, code, ratio, 105.0, -40.0, params.vwl, share=0.8)
    drifted = drift_parameters(params, -40.0, shift)
    assert lock_point(drifted, Oscillator(drifted), code, ratio, -11.0) == pytest.approx(params.vwl, abs=1e-4)

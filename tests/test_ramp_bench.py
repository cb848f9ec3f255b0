# ================================================================
# test_ramp_bench.py  the ramp bench's readings and plants
# ================================================================

import numpy as np
import pytest

from model.measure import MeasurementError
from model.plant import Oscillator
from tb.harness import load_plant
from tb.ramp_measure import check_record, hop_differences, hops, summary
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

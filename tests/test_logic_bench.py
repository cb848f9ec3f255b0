# ================================================================
# test_logic_bench.py  the logic bench's plant and its readings
# ================================================================

import math

import pytest

from model.plant import T_REF
from tb.harness import (DIVIDER, DRIFT, LEGAL, LOCK, RESET, STATUS, BenchPlant, bit_toggles, load_plant, nearest_code,
                        out_of_range, ratio_of)


def test_bit_toggles_counts_each_bit_once_per_change():
    log = [(0, 0b000), (10, 0b001), (10, 0b011), (10, 0b111), (30, 0b110)]
    assert bit_toggles(log) == [(10, 0), (10, 1), (10, 2), (30, 0)]


def test_bit_toggles_shows_a_zero_width_pulse_as_two_toggles():
    log = [(0, 0b01), (20, 0b11), (20, 0b01)]
    assert bit_toggles(log) == [(20, 1), (20, 1)]


def test_swallow_count_gives_n():
    assert ratio_of(2) == 16.0
    assert ratio_of(9) == 19.5
    assert ratio_of(10) == 20.0


def test_leakage_moves_vctrl_with_the_pump_off():
    params = load_plant("tt")
    plant = BenchPlant(params, 19.5, 27.0, leakage=10e-9, vctrl=params.vpreset, code=32)
    plant.coast(1e-6)
    # the charge on both capacitors, and the drop across R into C1
    total = params.c1 + params.c2
    expected = 10e-9 * 1e-6 / total + 10e-9 * params.r * params.c1 / total
    assert plant.vctrl - params.vpreset == pytest.approx(expected, rel=0.05)


def test_failing_divider_halves_fb_above_its_limit():
    params = load_plant("tt")
    plant = BenchPlant(params, 19.5, 27.0, fail_hz=1.0e9, vctrl=params.vwh, code=0)
    ring = plant.ring.evaluate(0, params.vwh, 27.0)[0]
    assert ring > 1.0e9
    assert plant.counted_frequency() == pytest.approx(ring / 2)


def test_new_ratio_restarts_the_count_after_the_present_phase():
    params = load_plant("tt")
    plant = BenchPlant(params, 19.5, 27.0, vctrl=params.vpreset, code=32)
    for _ in range(20):
        plant.clamp()
        plant.coast(T_REF)
    plant.set_ratio(16.0)
    assert plant.fb_count == math.floor(plant.state[4] / 16.0) + 1


def test_nearest_code_at_tt_is_inside_the_bank():
    params = load_plant("tt")
    assert 0 < nearest_code(params, 19.5, 27.0) < 63


def test_reset_values_are_legal():
    assert set(RESET) == set(LEGAL)
    for address, value in RESET.items():
        assert value in LEGAL[address]


def test_out_of_range_values_of_the_registers():
    assert out_of_range(DIVIDER) == [0, 1] + list(range(11, 256))
    assert out_of_range(DRIFT) == [0]
    assert len(out_of_range(LOCK)) == 31 and 0x24 not in out_of_range(LOCK)
    assert out_of_range(STATUS) == list(range(256))

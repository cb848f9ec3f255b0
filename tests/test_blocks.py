# ================================================================
# test_blocks.py  block figures of the model on known signals
# ================================================================

import numpy as np
import pytest

from model import blocks
from model.measure import MeasurementError
from model.spice import Corner


# ---------------------------------------------------------------- filter

def filter_impedance(frequency, r, c1, c2):
    s = 2j * np.pi * frequency
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def test_filter_elements_come_back():
    frequency = np.logspace(3, 9, 61)
    r, c1, c2 = blocks.filter_elements(frequency, filter_impedance(frequency, 3.3e3, 180e-12, 9e-12))
    assert r == pytest.approx(3.3e3, rel=1e-3)
    assert c1 == pytest.approx(180e-12, rel=1e-3)
    assert c2 == pytest.approx(9e-12, rel=1e-3)


def test_a_third_of_the_resistor_is_seen():
    frequency = np.logspace(3, 9, 61)
    r, _, _ = blocks.filter_elements(frequency, filter_impedance(frequency, 1.1e3, 180e-12, 9e-12))
    assert r == pytest.approx(1.1e3, rel=1e-3)


def test_swapped_capacitors_fail():
    frequency = np.logspace(3, 9, 61)
    impedance = 1 / (2j * np.pi * frequency * 9e-12) + 0 * frequency
    with pytest.raises(MeasurementError):
        blocks.filter_elements(frequency, impedance)


# ---------------------------------------------------------------- regulator

def test_single_pole_is_found():
    frequency = np.logspace(4, 9, 201)
    magnitude = np.abs(0.99 / (1 + 1j * frequency / 150e6))
    assert blocks.minus_3db(frequency, magnitude) == pytest.approx(150e6, rel=0.01)


def test_no_pole_in_range_fails():
    frequency = np.logspace(4, 6, 21)
    with pytest.raises(MeasurementError):
        blocks.minus_3db(frequency, np.ones_like(frequency))


# ---------------------------------------------------------------- band settling

def clock_with_step(old, new, switch, lag, stop=40e-9, points=400001, vdd=1.8):
    """A clock whose period moves from old to new, lag after switch."""
    time = np.linspace(0, stop, points)
    period = np.where(time < switch + lag, old, new)
    phase = np.cumsum(np.concatenate(([0.0], np.diff(time) / period[1:])))
    clock = vdd * (np.sin(2 * np.pi * phase) > 0)
    code = vdd * (time > switch)
    return time, clock.astype(float), code.astype(float)


def test_settling_time_follows_the_lag():
    time, clock, code = clock_with_step(1.0e-9, 1.04e-9, 12e-9, 3e-9)
    settle, step = blocks.settle_time(time, clock, code, 1.8)
    assert 2e-9 < settle < 5e-9
    assert step == pytest.approx(0.04, rel=0.05)


def test_a_faster_ring_after_switching_in_fails():
    time, clock, code = clock_with_step(1.04e-9, 1.0e-9, 12e-9, 0.0)
    with pytest.raises(MeasurementError, match="did not slow"):
        blocks.settle_time(time, clock, code, 1.8)


# ---------------------------------------------------------------- tuning

def tuning(step=0.05, quarter=0.25, gain=2.1, vdd=1.8):
    """Bands spaced by step in log f, quarter of a step a unit, f linear in VCTRL."""
    vpreset = 0.585 * vdd
    coarse = [1.5e9 * np.exp(-step * band) for band in range(16)]
    shape_v = np.array(blocks.SHAPE_RATIOS) * vdd
    shape = {band: np.log(1 + gain * (shape_v - vpreset)) for band in blocks.SHAPE_BANDS}
    return blocks.Tuning(vdd=vdd, temps=(27.0,), coarse={27.0: coarse},
                         quarter_share={27.0: {band: quarter for band in blocks.QUARTER_BANDS}},
                         shape_v=shape_v, shape={27.0: shape})


def test_tuning_at_the_preset_follows_the_code():
    bands = tuning()
    vpreset = 0.585 * 1.8
    assert bands.frequency(4 * 3, vpreset, 27.0) == pytest.approx(1.5e9 * np.exp(-0.15))
    assert bands.frequency(4 * 3 + 2, vpreset, 27.0) == pytest.approx(1.5e9 * np.exp(-0.15 - 2 * 0.25 * 0.05))


def test_gain_is_the_curve_slope():
    bands = tuning()
    vpreset = 0.585 * 1.8
    assert bands.gain(20, vpreset, 27.0) == pytest.approx(2.1 * bands.frequency(20, vpreset, 27.0), rel=0.01)


def fake_runs(monkeypatch, bank):
    """tuning_run answered from a bank function of code and VCTRL ratio."""
    runs = []

    def tuning_run(corner, temp, points, windows, name):
        runs.append((temp, list(points)))
        return [bank(4 * band + quarter, ratio, temp) for band, quarter, ratio in points], \
            [1.5e-3] * len(points), 1.0

    monkeypatch.setattr(blocks, "tuning_run", tuning_run)
    return runs


def test_bands_that_do_not_fall_fail(monkeypatch, tmp_path):
    fake_runs(monkeypatch, lambda code, ratio, temp: 1e9 * (1 + 0.01 * code) * (1 + 2 * (ratio - 0.585) * 1.8))
    corner = Corner(name="tt", vdd=1.8, temp=27.0, header="", netlist="", folder=tmp_path)
    with pytest.raises(MeasurementError, match="do not fall"):
        blocks.measure_tuning_bank(corner, (-40.0, 105.0), (800e6, 1000e6))


def test_bank_at_both_ends_builds_one_tuning(monkeypatch, tmp_path):
    def bank(code, ratio, temp):
        return 2.4e9 * np.exp(-0.14 * code / 4 - 1e-3 * temp) * (1 + 2.1 * 1.8 * (ratio - 0.585))

    runs = fake_runs(monkeypatch, bank)
    corner = Corner(name="tt", vdd=1.8, temp=27.0, header="", netlist="", folder=tmp_path)
    tuning, cpu = blocks.measure_tuning_bank(corner, (-40.0, 105.0), (800e6, 1000e6))
    assert tuning.temps == (-40.0, 105.0)
    for temp in (-40.0, 105.0):
        nearest = [int(np.argmin([abs(np.log(bank(4 * band, 0.585, temp) / target)) for band in range(16)]))
                   for target in (800e6, 1000e6)]
        for code in (4 * nearest[0], 4 * nearest[1], 4 * nearest[1] + 2):
            assert tuning.frequency(code, 0.585 * 1.8, temp) == pytest.approx(bank(code, 0.585, temp), rel=1e-6)
    middle = 4 * int(np.argmin([abs(np.log(bank(4 * band, 0.585, 27.0) / 894e6)) for band in range(16)]))
    assert tuning.frequency(middle, 0.7 * 1.8, 27.0) == pytest.approx(bank(middle, 0.7, 27.0), rel=1e-3)
    # ends first, then the rest in TUNING_CHUNKS decks, at each temperature
    assert len(runs) == 2 * (1 + blocks.TUNING_CHUNKS) and cpu == len(runs)
    assert set(tuning.measured_bands) >= {0, 15} and len(tuning.measured_bands) < 16
    assert tuning.ring_current[-40.0] == 1.5e-3


# ---------------------------------------------------------------- area

NETLIST = """
.subckt unit A B w=2
XM A B B B sky130_fd_pr__nfet_01v8 w={w} l=1 ad=1 as=1 pd=1 ps=1 $ a comment
.ends unit
.subckt towrel A B
XC A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X1 A B unit w=3
X2 A B unit
XR A B B sky130_fd_pr__res_high_po w=1 l=5
.ends towrel
"""


def test_area_counts_every_instance_with_its_parameters():
    area = blocks.estimated_area(NETLIST)
    assert area["cap"] == pytest.approx(100 * blocks.AREA_FACTORS["cap"])
    assert area["mos"] == pytest.approx((3 * 2 + 2 * 2) * blocks.AREA_FACTORS["mos"])
    assert area["res"] == pytest.approx(5 * blocks.AREA_FACTORS["res"])


def test_area_without_the_top_fails():
    with pytest.raises(MeasurementError):
        blocks.estimated_area(NETLIST.replace("towrel", "other"))


def test_code_sources_switch_in_the_first_units():
    lines = blocks.code_sources(10, 1)
    assert lines.count("{vdd}") == 11
    assert "VBT9 bt9_in 0 {vdd}" in lines
    assert "VBT10 bt10_in 0 0" in lines
    assert "VBF0 bf0_in 0 {vdd}" in lines and "VBF1 bf1_in 0 0" in lines


def test_tuning_near_measures_around_the_target_and_interpolates_the_rest(monkeypatch, tmp_path):
    def bank(code, ratio):
        return 2.4e9 * np.exp(-0.09 * code / 4) * (1 + 2.1 * 1.8 * (ratio - blocks.VPRESET_RATIO))

    runs = []

    def tuning_run(corner, temp, points, windows, name):
        runs.append(list(points))
        return [bank(4 * band + quarter, ratio) for band, quarter, ratio in points], [1e-3] * len(points), 1.0

    monkeypatch.setattr(blocks, "tuning_run", tuning_run)
    corner = Corner(name="tt", vdd=1.8, temp=27.0, header="", netlist="", folder=tmp_path)
    tuning, cpu = blocks.measure_tuning_near(corner, 27.0, 975e6, (0.54, 0.585, 0.63))
    nearest = int(np.argmin([abs(np.log(bank(4 * band, 0.585) / 975e6)) for band in range(16)]))
    assert nearest in tuning.measured_bands and len(tuning.measured_bands) == 7
    for code in (4 * nearest, 4 * nearest + 3, 0, 60):
        assert tuning.frequency(code, 0.585 * 1.8, 27.0) == pytest.approx(bank(code, 0.585), rel=1e-6)
    assert tuning.frequency(4 * nearest, 0.63 * 1.8, 27.0) == pytest.approx(bank(4 * nearest, 0.63), rel=1e-6)
    assert cpu == 2.0 and len(runs) == 2


def test_lock_point_from_two_points_in_either_order():
    points = [(1.04, 1030e6), (1.00, 950e6)]
    vlock, kvco = blocks.lock_point(points, 975e6)
    assert kvco == pytest.approx(2e9)
    assert vlock == pytest.approx(1.0125)
    assert blocks.lock_point(points[::-1], 975e6) == pytest.approx((vlock, kvco))


def test_lock_point_of_a_falling_curve_fails():
    with pytest.raises(MeasurementError, match="does not rise"):
        blocks.lock_point([(1.0, 1000e6), (1.04, 990e6)], 975e6)


# ---------------------------------------------------------------- static offset

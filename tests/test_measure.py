# ================================================================
# test_measure.py  measurement code on signals of known answer
# ================================================================

from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def square(frequency, duty, stop, delay=0.0, rise=20e-12, points=40001, swing=1.8):
    """A trapezoidal clock with known edges."""
    time = np.linspace(0.0, stop, points)
    phase = ((time - delay) * frequency) % 1.0
    period = 1.0 / frequency
    ramp = rise / period
    high_end = duty
    value = np.where(phase < ramp, phase / ramp,
             np.where(phase < high_end, 1.0,
             np.where(phase < high_end + ramp, 1.0 - (phase - high_end) / ramp, 0.0)))
    return time, swing * value


# ---------------------------------------------------------------- edges

def test_rising_edges_of_a_sine_are_at_zero_phase():
    time = np.linspace(0, 10e-9, 100001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rising = measure.edges(time, value, 0.9, "rise")
    assert np.allclose(rising, np.arange(1, 10) * 1e-9, atol=1e-15)


def test_falling_edges_are_half_a_period_later():
    time = np.linspace(0, 10e-9, 100001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    falling = measure.edges(time, value, 0.9, "fall")
    assert np.allclose(falling, np.arange(0, 10) * 1e-9 + 0.5e-9, atol=1e-15)


def test_edges_are_interpolated_between_samples():
    # one sample every nanosecond, level reached 0.25 of the way
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 0.0])
    assert measure.edges(time, value, 0.25, "rise")[0] == pytest.approx(0.25e-9)
    assert measure.edges(time, value, 0.25, "fall")[0] == pytest.approx(1.75e-9)


def test_direction_must_be_named():
    with pytest.raises(MeasurementError):
        measure.edges([0, 1], [0, 1], 0.5, "up")


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        measure.edges([0, 1, 2], [0, 1], 0.5)


# ---------------------------------------------------------------- periods

def test_period_and_frequency_of_975_mhz():
    time, value = square(975e6, 0.5, 20e-9)
    rising = measure.edges(time, value, 0.9)
    assert np.allclose(measure.periods(rising), 1 / 975e6, rtol=1e-4)
    assert measure.frequency(time, value, 0.9) == pytest.approx(975e6, rel=1e-4)


def test_frequency_is_not_off_by_two():
    time, value = square(500e6, 0.5, 20e-9)
    assert measure.frequency(time, value, 0.9) == pytest.approx(500e6, rel=1e-4)
    assert measure.frequency(time, value, 0.9) != pytest.approx(1e9, rel=0.1)


def test_one_edge_has_no_period():
    with pytest.raises(MeasurementError):
        measure.periods([1e-9])


def test_flat_signal_has_no_frequency():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        measure.frequency(time, np.zeros_like(time), 0.9)


# ---------------------------------------------------------------- duty cycle

def test_duty_cycle_of_two_thirds():
    # the divide-by-1.5 prescaler's output is high two half periods of three
    time, value = square(666.7e6, 2 / 3, 30e-9, rise=10e-12)
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(2 / 3, abs=2e-3)


def test_duty_cycle_tells_high_from_low():
    time, value = square(1e9, 0.3, 20e-9, rise=10e-12)
    assert measure.duty_cycle(time, value, 0.9) == pytest.approx(0.3, abs=2e-3)
    assert measure.duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(0.7, abs=2e-3)


# ---------------------------------------------------------------- phase error

def test_lagging_feedback_gives_a_positive_error():
    reference = np.arange(10) * 20e-9
    feedback = reference + 35e-12
    errors = measure.phase_errors(reference, feedback)
    assert np.allclose(errors, 35e-12)


def test_leading_feedback_gives_a_negative_error():
    reference = np.arange(10) * 20e-9 + 5e-9
    feedback = reference - 2e-9
    assert np.allclose(measure.phase_errors(reference, feedback), -2e-9)


def test_pairs_with_the_nearest_feedback_edge():
    reference = np.array([0.0, 20e-9, 40e-9])
    feedback = np.array([-19e-9, 1e-9, 21e-9, 39e-9])
    assert np.allclose(measure.phase_errors(reference, feedback), [1e-9, 1e-9, -1e-9])


def test_missing_feedback_edge_fails():
    reference = np.arange(5) * 20e-9
    feedback = np.array([0.0, 20e-9, 60e-9, 80e-9])
    with pytest.raises(MeasurementError):
        measure.phase_errors(reference, feedback)


# ---------------------------------------------------------------- worst

@pytest.mark.parametrize("values", [[3.0, -7.0, 5.0], [5.0, -7.0, 3.0], [-7.0, 5.0, 3.0]])
def test_worst_keeps_the_sign_in_any_order(values):
    assert measure.worst(values) == -7.0


@pytest.mark.parametrize("values", [[-2e-12, 9e-12], [9e-12, -2e-12]])
def test_worst_of_two_unequal_values(values):
    assert measure.worst(values) == 9e-12


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        measure.worst([])


def test_worst_with_nan_fails():
    with pytest.raises(MeasurementError):
        measure.worst([1.0, float("nan")])


def test_last_edges_needs_enough_edges():
    assert list(measure.last_edges([1, 2, 3, 4], 2)) == [3, 4]
    with pytest.raises(MeasurementError):
        measure.last_edges([1, 2], 3)


# ---------------------------------------------------------------- power

def test_mean_power_of_a_square_current():
    time = np.array([0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 3e-9, 3e-9 + 1e-15, 4e-9])
    current = np.array([1e-3, 1e-3, 3e-3, 3e-3, 1e-3, 1e-3, 3e-3, 3e-3])
    voltage = np.full_like(time, 1.8)
    assert measure.mean_power(time, current, voltage, 0, 4e-9) == pytest.approx(3.6e-3, rel=1e-5)


def test_power_window_outside_the_waveform_fails():
    with pytest.raises(MeasurementError):
        measure.mean_power([0, 1e-9], [1, 1], [1, 1], 0, 2e-9)


# ---------------------------------------------------------------- files

def test_reads_columns_by_name():
    data = measure.read_wrdata(CASES / "ramp.wrdata", ["time", "v(a)", "v(b)"])
    rising = measure.edges(data["time"], data["v(a)"], 0.9, "rise")
    falling = measure.edges(data["time"], data["v(b)"], 0.9, "fall")
    assert np.allclose(rising, [0.5e-9, 4.5e-9])
    assert np.allclose(falling, [0.5e-9, 4.5e-9])


def test_missing_file_fails():
    with pytest.raises(MeasurementError, match="no such"):
        measure.read_wrdata(CASES / "absent.wrdata")


def test_missing_column_fails():
    with pytest.raises(MeasurementError, match="no column"):
        measure.read_wrdata(CASES / "ramp.wrdata", ["time", "v(fb)"])


def test_garbled_number_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        measure.read_wrdata(CASES / "garbled.wrdata")


def test_short_row_fails():
    with pytest.raises(MeasurementError, match="fields"):
        measure.read_wrdata(CASES / "ragged.wrdata")


def test_backwards_time_fails():
    with pytest.raises(MeasurementError, match="increase"):
        measure.read_wrdata(CASES / "backwards.wrdata")


def test_figure_line_refuses_nan():
    assert measure.format_figure("lock_error_ps", 12.5) == "lock_error_ps = 12.5"
    with pytest.raises(MeasurementError):
        measure.format_figure("lock_error_ps", float("nan"))

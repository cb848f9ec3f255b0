# ================================================================
# test_spur.py  spur bench measurements on known signals
# ================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from model import spur_bench
from model.measure import MeasurementError
from model.spice import Corner

F_REF = 50e6
T_REF = 1 / F_REF


def uneven_time(start, stop, count=20001, seed=3):
    """Sorted sample times with uneven steps, as ngspice writes them."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count - 1)
    return start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps) / steps.sum()))


# ---------------------------------------------------------------- harmonics

def ripple(time, first=4e-6, second=2e-6, drift=2e3):
    angle = 2 * np.pi * F_REF * time
    return 1.05 + drift * time + first * np.sin(angle + 0.3) + second * np.cos(2 * angle - 1.1)


def test_harmonics_of_a_known_ripple():
    time = uneven_time(0, 6 * T_REF)
    amplitudes = spur_bench.harmonic_amplitudes(time, ripple(time), F_REF, T_REF, 4)
    assert amplitudes[0] == pytest.approx(4e-6, rel=1e-3)
    assert amplitudes[1] == pytest.approx(2e-6, rel=1e-3)


def test_harmonics_are_amplitudes_not_peak_to_peak():
    time = uneven_time(0, 5 * T_REF)
    amplitudes = spur_bench.harmonic_amplitudes(time, ripple(time, 1e-3, 0, 0), F_REF, 0, 4)
    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[0] != pytest.approx(2e-3, rel=0.1)


def test_drift_does_not_leak_into_the_fundamental():
    # 0.2 mV of drift a cycle against 1 uV of ripple
    time = uneven_time(0, 5 * T_REF)
    amplitudes = spur_bench.harmonic_amplitudes(time, ripple(time, 1e-6, 0, 1e4), F_REF, 0, 4)
    assert amplitudes[0] == pytest.approx(1e-6, rel=0.01)


def test_narrow_spikes_have_their_fourier_amplitude():
    # 1 mV spikes 200 ps wide once a cycle: fundamental 2 x 1 mV x 200 ps / 20 ns
    time = np.linspace(0, 5 * T_REF, 500001)
    value = np.where((time % T_REF) < 200e-12, 1e-3, 0.0)
    amplitudes = spur_bench.harmonic_amplitudes(time, value, F_REF, 0, 4)
    assert amplitudes[0] == pytest.approx(2 * 1e-3 * 200e-12 / T_REF, rel=1e-3)


def test_harmonics_outside_the_waveform_fail():
    time = uneven_time(0, 4 * T_REF)
    with pytest.raises(MeasurementError, match="outside"):
        spur_bench.harmonic_amplitudes(time, ripple(time), F_REF, T_REF, 4)


def test_harmonics_need_whole_cycles():
    time = uneven_time(0, 6 * T_REF)
    with pytest.raises(MeasurementError, match="whole number"):
        spur_bench.harmonic_amplitudes(time, ripple(time), F_REF, 0, 2.5)


def test_harmonics_of_a_garbled_waveform_fail():
    time = uneven_time(0, 6 * T_REF)
    value = ripple(time)
    value[100] = np.nan
    with pytest.raises(MeasurementError, match="nan"):
        spur_bench.harmonic_amplitudes(time, value, F_REF, 0, 4)


# ---------------------------------------------------------------- ripple, charge, mean

def test_ripple_of_a_drifting_triangle():
    time = np.linspace(0, 4 * T_REF, 40001)
    triangle = 2 * np.abs((time * F_REF) % 1 - 0.5)          # 0 to 1 and back
    value = 1.0 + 1e-4 * triangle + 5e3 * time
    assert spur_bench.ripple_pp(time, value, 0, 4 * T_REF) == pytest.approx(1e-4, rel=1e-3)


def test_cycle_charge_of_unequal_pulses():
    # up 20 uA for 340 ps, then down 20 uA for 300 ps, so 0.8 fC a cycle
    time = np.linspace(0, 3 * T_REF, 300001)
    phase = (time + T_REF / 2) % T_REF - T_REF / 2
    current = np.where((phase >= 0) & (phase < 340e-12), 20e-6, 0.0)
    current -= np.where((phase >= 40e-12) & (phase < 340e-12), 20e-6, 0.0)
    charges = spur_bench.cycle_charges(time, current, [T_REF, 2 * T_REF], T_REF)
    assert charges == pytest.approx([0.8e-15, 0.8e-15], rel=1e-3)
    assert spur_bench.cycle_charges(time, -current, [T_REF], T_REF)[0] == pytest.approx(-0.8e-15, rel=1e-3)


def test_cycle_outside_the_waveform_fails():
    time = np.linspace(0, 2 * T_REF, 1001)
    with pytest.raises(MeasurementError, match="outside"):
        spur_bench.cycle_charges(time, np.zeros_like(time), [0.0], T_REF)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    assert spur_bench.window_mean(time, 1e-3 * time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.4e-3)


# ---------------------------------------------------------------- spur

def test_spur_of_one_millivolt_at_two_gigahertz_a_volt():
    # beta = 2e9 x 1e-3 / 50e6 = 0.04, sideband 0.02
    assert spur_bench.spur_dbc(2e9, 1e-3, F_REF) == pytest.approx(20 * math.log10(0.02))


def test_spur_scales_with_amplitude_and_order():
    base = spur_bench.spur_dbc(2e9, 1e-5, F_REF)
    assert spur_bench.spur_dbc(2e9, 2e-5, F_REF) - base == pytest.approx(6.0206, abs=1e-3)
    assert spur_bench.spur_dbc(2e9, 1e-5, F_REF, order=2) - base == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("kvco, amplitude", [(2e9, 0.0), (2e9, -1e-6), (0.0, 1e-6)])
def test_spur_of_no_gain_or_ripple_fails(kvco, amplitude):
    with pytest.raises(MeasurementError):
        spur_bench.spur_dbc(kvco, amplitude, F_REF)


# ---------------------------------------------------------------- band and lock point

def falling_bands(top=1400e6, step=0.03):
    return lambda band: top * (1 - step * band)


@pytest.mark.parametrize("target", [975e6, 1000e6, 1200e6, 1390e6, 1050e6])
def test_nearest_band_matches_a_full_sweep(target):
    frequency_of = falling_bands()
    expected = min(range(16), key=lambda band: abs(frequency_of(band) - target))
    band, probed = spur_bench.nearest_band(frequency_of, target)
    assert band == expected
    assert len(probed) <= 6


@pytest.mark.parametrize("target, expected", [(2e9, 0), (100e6, 15)])
def test_nearest_band_beyond_the_bank_is_the_end_band(target, expected):
    band, _ = spur_bench.nearest_band(falling_bands(), target)
    assert band == expected


def test_null_offset_finds_the_zero_of_the_charge():
    calls = []

    def charge(delay):
        calls.append(delay)
        error = delay - 38.8e-12
        return 20.6e-6 * (error + error ** 2 / 4e-9)

    delay, trials = spur_bench.null_offset(charge, 0.0, 20e-12)
    assert delay == pytest.approx(38.8e-12, abs=0.05e-12)
    assert len(trials) == len(calls) <= spur_bench.OFFSET_RUNS


def test_null_offset_with_a_negative_zero():
    delay, _ = spur_bench.null_offset(lambda d: 20e-6 * (d + 15e-12), 0.0, 20e-12)
    assert delay == pytest.approx(-15e-12, abs=0.05e-12)


def test_null_offset_that_does_not_settle_fails():
    with pytest.raises(MeasurementError, match="did not settle"):
        spur_bench.null_offset(lambda d: np.cbrt(d - 40e-12), 0.0, 20e-12, runs=4)


def test_null_offset_of_a_flat_charge_fails():
    with pytest.raises(MeasurementError, match="does not change"):
        spur_bench.null_offset(lambda d: 1e-15, 0.0, 20e-12)


# ---------------------------------------------------------------- decks

def corner():
    return Corner(name="tt", vdd=1.8, temp=27, header="header.spice", netlist="cells.spice", folder=Path("."))


def test_pump_deck_sets_the_reset_code_and_the_delay():
    deck = spur_bench.pump_deck(corner(), 1.05, 38.8e-12, 3, 1000.0, "trial")
    assert "VIC0   ic0in 0 {vdd}" in deck
    assert "VIC1   ic1in 0 {0}" in deck
    assert "VIC2   ic2in 0 {0}" in deck
    assert f"pulse(0 {{vdd}} {spur_bench.FIRST_EDGE + 38.8e-12}" in deck

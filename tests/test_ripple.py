# ================================================================
# test_ripple.py  supply-ripple jitter arithmetic on known answers
# ================================================================

import math

import numpy as np
import pytest

from model import measure, pll, ripple_bench
from model.measure import MeasurementError
from model.ripple_bench import Jitter, Point
from model.spice import Corner
from model.transistor_loop import Setting

OMEGA = 2 * np.pi * ripple_bench.RIPPLE_FREQUENCY


# ---------------------------------------------------------------- jitter

def test_frequency_deviation_gives_its_integral():
    # 31.4159 kHz of deviation at 1 GHz and 1 MHz is 5 ps of time error
    assert ripple_bench.time_deviation(31.4159e3, 1e9) == pytest.approx(5e-12, rel=1e-5)
    assert ripple_bench.time_deviation(-31.4159e3j, 1e9) == pytest.approx(5e-12, rel=1e-5)
    assert ripple_bench.time_deviation(31.4159e3, 800e6) == pytest.approx(6.25e-12, rel=1e-5)


def test_time_deviation_without_a_carrier_fails():
    with pytest.raises(MeasurementError, match="positive"):
        ripple_bench.time_deviation(1e3, 0)


def test_worst_case_adds_the_amplitudes():
    jitter = Jitter(oscillator=10e-12, ckgen=2e-12, divider=1e-12, error_transfer=0.9)
    assert jitter.locked_oscillator == pytest.approx(9e-12)
    assert jitter.divider_at_output == pytest.approx(0.1e-12)
    # peak to peak is twice the sum of amplitudes, not the sum itself
    assert jitter.worst_pp == pytest.approx(2 * (9e-12 + 2e-12 + 0.1e-12))


def test_a_peaking_loop_raises_the_divider_part():
    # S = -0.3j gives H = 1 + 0.3j, so |H| = 1.044
    jitter = Jitter(oscillator=0, ckgen=0, divider=1e-12, error_transfer=-0.3j)
    assert jitter.worst_pp == pytest.approx(2e-12 * math.hypot(1, 0.3))


def test_error_transfer_takes_its_magnitude_whatever_its_phase():
    jitter = Jitter(oscillator=4e-12, ckgen=0, divider=0, error_transfer=-0.6 + 0.8j)
    assert jitter.worst_pp == pytest.approx(8e-12)


@pytest.mark.parametrize("parts", [(math.nan, 0, 0), (0, -1e-12, 0), (0, 0, math.inf)])
def test_garbled_amplitudes_fail(parts):
    with pytest.raises(MeasurementError, match="finite"):
        Jitter(*parts, error_transfer=0.9).worst_pp


def test_the_loop_barely_helps_at_one_megahertz():
    loop = pll.Loop(icp=20.6e-6, kvco=2e9, n=20, f_reg=80e6)
    assert 0.7 < abs(1 / (1 + pll.open_loop(loop, ripple_bench.RIPPLE_FREQUENCY))) < 1.1


# ---------------------------------------------------------------- regulator

def test_vctrl_ripple_is_a_capacitive_divider():
    # VDD couples 0.1 pF into VCTRL, which holds 0.4 pF of input and sits
    # on 9.5 pF of filter; with VCTRL held, VDD is at ground for the input
    coupling, inner, held = 0.1e-12, 0.4e-12, 9.5e-12
    vctrl, vreg = ripple_bench.regulator_ripple(
        supply=1e-3, control=1.0, supply_current=1j * OMEGA * coupling,
        control_current=-1j * OMEGA * (coupling + inner), filter_admittance=1j * OMEGA * held)
    assert vctrl == pytest.approx(0.01, rel=1e-9)
    assert vreg == pytest.approx(0.011, rel=1e-9)


def test_a_swapped_input_admittance_is_caught():
    right, _ = ripple_bench.regulator_ripple(0, 1, 1j * OMEGA * 1e-12, -1j * OMEGA * 1e-12, 1j * OMEGA * 9e-12)
    wrong, _ = ripple_bench.regulator_ripple(0, 1, 1j * OMEGA * 1e-12, 1j * OMEGA * 1e-12, 1j * OMEGA * 9e-12)
    assert abs(right) == pytest.approx(0.1)
    assert abs(wrong) == pytest.approx(0.125)


def test_vreg_gain_checks_its_signs():
    assert ripple_bench.vreg_gain(2e9, 0.998) == pytest.approx(2.004e9, rel=1e-4)
    with pytest.raises(MeasurementError, match="not positive"):
        ripple_bench.vreg_gain(-2e9, 0.998)
    with pytest.raises(MeasurementError, match="follows VCTRL"):
        ripple_bench.vreg_gain(2e9, -0.998)


# ---------------------------------------------------------------- supply step

def uneven_time(start, stop, count=40001, seed=5):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count - 1)
    return start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps) / steps.sum()))


def test_cubic_edges_find_a_sampled_sine_closely():
    # 1.4 V on a sine of 0.9 V about 0.9 V, where the sine bends
    time = uneven_time(0, 10e-9, count=801)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time - 0.3)
    exact = (np.arange(10) + (math.asin(5 / 9) + 0.3) / (2 * np.pi)) * 1e-9
    cubic = ripple_bench.rising_edges(time, value, 1.4)
    assert np.max(np.abs(cubic - exact)) < 0.01e-12
    # the straight line between samples misses by far more
    assert np.max(np.abs(measure.edges(time, value, 1.4, "rise") - exact)) > 0.05e-12


def test_cycle_means_of_a_known_waveform():
    # a ramp's mean over a cycle is its value at the centre, a sine's is nothing
    time = uneven_time(0, 20e-9)
    edges = np.arange(1, 15) * 1e-9
    means = ripple_bench.cycle_means(time, 1 + 1e6 * time, edges)
    assert means == pytest.approx(1 + 1e6 * (edges[1:] + edges[:-1]) / 2, rel=1e-9)
    means = ripple_bench.cycle_means(time, 0.5 * np.sin(2 * np.pi * 1e9 * time), edges)
    assert np.max(np.abs(means)) < 1e-5


def test_cycle_means_with_an_edge_outside_fail():
    time = uneven_time(0, 10e-9)
    with pytest.raises(MeasurementError, match="inside"):
        ripple_bench.cycle_means(time, np.ones_like(time), np.array([1e-9, 5e-9, 12e-9]))


def ring_run(frequencies, vreg):
    """A Point whose ring runs at the given frequency cycle by cycle."""
    ring = np.concatenate(([0.1e-9], 0.1e-9 + np.cumsum(1 / np.asarray(frequencies))))
    empty = np.array([])
    return Point(ring=ring, vreg=np.asarray(vreg, dtype=float), ck=empty, clocks=empty, fb=empty)


def test_direct_slope_takes_the_regulator_off_cycle_by_cycle():
    # the second run's VREG settles 2 mV lower and recovers; through VREG
    # at 2 GHz/V that moves each cycle, and VDD adds 3.7 MHz/V directly
    cycles, step, through_vreg, direct = 40, 5e-3, 2e9, -3.7e6
    settling = -2e-3 * np.exp(-np.arange(cycles) / 8)
    first = ring_run(np.full(cycles, 1e9), np.full(cycles, 1.05))
    second = ring_run(1e9 + direct * step + through_vreg * (settling + 6e-6), 1.05 + settling + 6e-6)
    window = ripple_bench.paired_cycles(first, second, 3e-9, 30)
    assert window == (3, 33)
    assert ripple_bench.direct_slope(first, second, window, through_vreg, step) == pytest.approx(direct, rel=1e-3)
    # with VREG's part left in, the start-up would swamp the direct slope
    assert abs(ripple_bench.direct_slope(first, second, window, 0, step) - direct) > 1e6


def test_runs_that_drift_apart_fail():
    first = ring_run(np.full(30, 1e9), np.ones(30))
    second = ring_run(np.full(30, 0.98e9), np.ones(30))
    with pytest.raises(MeasurementError, match="pair up"):
        ripple_bench.paired_cycles(first, second, 1e-9, 20)


def test_too_few_cycles_fail():
    first = ring_run(np.full(30, 1e9), np.ones(30))
    with pytest.raises(MeasurementError, match="fewer than 20"):
        ripple_bench.paired_cycles(first, first, 12e-9, 20)


def test_delays_from_the_last_edge_before():
    earlier = np.arange(10) * 1e-9
    found = ripple_bench.delays(earlier[2:] + 0.3e-9, earlier, 0.8e-9)
    assert found == pytest.approx(np.full(8, 0.3e-9))


def test_an_ambiguous_delay_fails():
    earlier = np.arange(10) * 1e-9
    with pytest.raises(MeasurementError, match="ambiguous"):
        ripple_bench.delays(earlier[2:] + 0.9e-9, earlier, 0.8e-9)
    with pytest.raises(MeasurementError, match="before any edge"):
        ripple_bench.delays(np.array([0.5e-9]), earlier + 1e-9, 0.8e-9)
    with pytest.raises(MeasurementError, match="no edge"):
        ripple_bench.delays(np.array([]), earlier, 0.8e-9)


def test_delay_slope_is_per_volt():
    earlier = np.arange(10) * 1e-9
    pairs = [(earlier[1:] + 287e-12, earlier), (earlier[1:] + 285.75e-12, earlier)]
    delay, slope = ripple_bench.delay_slope(pairs, 0.8e-9, 5e-3)
    assert delay == pytest.approx(287e-12)
    assert slope == pytest.approx(-0.25e-9)


# ---------------------------------------------------------------- search

def bank(code):
    """A bank that falls 1.2 % a code from 1250 MHz, and bends."""
    return 1250e6 * 0.988 ** code * (1 - 0.0001 * code ** 2 / 63)


def search(target):
    found = {code: bank(code) for code in (0, ripple_bench.CODES - 1)}
    for _ in range(ripple_bench.SEARCH_ROUNDS):
        wanted = ripple_bench.next_codes(found, target)
        if not wanted:
            return ripple_bench.nearest_code(found, target), found
        found.update({code: bank(code) for code in wanted})
    raise AssertionError("no bracket")


@pytest.mark.parametrize("target", [800e6, 900e6, 1000e6, 1200e6])
def test_nearest_code_is_found_in_few_probes(target):
    code, found = search(target)
    assert code == min(range(ripple_bench.CODES), key=lambda c: abs(bank(c) - target))
    assert len(found) <= 8


def test_targets_beyond_the_bank_take_its_ends():
    assert search(2000e6)[0] == 0
    assert search(100e6)[0] == ripple_bench.CODES - 1


def test_a_bank_that_rises_fails():
    found = {0: 700e6, 30: 800e6, ripple_bench.CODES - 1: 900e6}
    with pytest.raises(MeasurementError, match="slow down"):
        ripple_bench.next_codes(found, 850e6)


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n.param vdd=1.8\n")
    return Corner(name="tt", vdd=1.8, temp=27, header=str(path), netlist="cells.spice", folder=tmp_path)


def test_regulator_deck_drives_vdd_then_vctrl(header):
    deck = ripple_bench.regulator_deck(header, 1.0533, 1117.0)
    assert "VDD  vdd   0 {vdd} ac 1" in deck and "VCT  vctrl 0 1.05330 ac 0" in deck
    assert deck.index("ripple_supply.data") < deck.index("alter @VCT[acmag]=1") < deck.index("ripple_control.data")
    assert "ac lin 3 1 1e+06" in deck
    assert "XCP  up upb dn dnb ibcp" in deck and "*XIBCP" in deck
    assert "RL   vreg 0 1117.0" in deck
    # then UP and DN on in turn, each with the other held off
    assert deck.index("alter VUP dc=1.8") < deck.index('echo "pump_up') < deck.index("alter VDN dc=1.8")
    assert deck.index("alter VUP dc=0") < deck.index("alter VDN dc=1.8") < deck.index('echo "pump_down')


def test_sensitivity_deck_steps_vdd_with_the_divider_in(header):
    setting = Setting(code=17, vctrl=1.0533, swallow=10)
    deck = ripple_bench.sensitivity_deck(header, setting, (1.8, 1.805), 23e-9, 1.33e-11, "run")
    assert "alter VDD dc=1.800000" in deck and "alter VDD dc=1.805000" in deck
    assert deck.count("tran 1.33e-11 2.3e-08 0 1.33e-11") == 2
    # code 17 is four coarse units and one quarter unit, S = 10 sets bits 1 and 3
    assert "Rbt3 bt3 chi 1" in deck and "Rbt4 bt4 clo 1" in deck and "Rbf0 bf0 chi 1" in deck
    assert "Rs1 s1 chi 1" in deck and "Rs3 s3 chi 1" in deck and "Rs0 s0 clo 1" in deck
    assert "XRET  ck ckb pck tc fb vdd 0 retime" in deck
    assert "VCTL vctrl 0 1.053300" in deck

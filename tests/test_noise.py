# ================================================================
# test_noise.py  noise spectra and jitter on known answers
# ================================================================

import math

import numpy as np
import pytest

from model import noise
from model.measure import MeasurementError

F0 = 1e9


# ---------------------------------------------------------------- jitter

def test_flat_spectrum_integrates_to_its_bandwidth():
    grid = np.logspace(3, 8, 11)
    level = 1e-12
    expected = math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * F0)
    jitter = noise.integrated_jitter(grid, np.full(11, level), F0)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_jitter_is_not_doubled_or_halved():
    # 1e-12 rad^2/Hz over 25 MHz is 5e-3 rad, which is 0.796 ps at 1 GHz
    grid = np.array([1e3, 1e8])
    jitter = noise.integrated_jitter(grid, np.full(2, 1e-12), F0, f_low=1e3, f_high=25e6 + 1e3)
    assert jitter == pytest.approx(0.7958e-12, rel=1e-4)


def test_inverse_square_spectrum_matches_closed_form():
    grid = np.logspace(3, 8, 16)
    constant = 1e-2
    expected = math.sqrt(constant * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * F0)
    jitter = noise.integrated_jitter(grid, constant / grid ** 2, F0)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_inverse_frequency_spectrum_matches_closed_form():
    grid = np.logspace(3, 8, 6)
    constant = 1e-6
    expected = constant * math.log(25e6 / 10e3)
    assert noise.power_law_integral(grid, constant / grid, 10e3, 25e6) == pytest.approx(expected, rel=1e-9)


def test_band_outside_the_grid_fails():
    grid = np.logspace(5, 8, 7)
    with pytest.raises(MeasurementError):
        noise.integrated_jitter(grid, np.full(7, 1e-12), F0)


def test_zero_density_fails():
    grid = np.logspace(3, 8, 6)
    density = np.full(6, 1e-12)
    density[2] = 0
    with pytest.raises(MeasurementError):
        noise.integrated_jitter(grid, density, F0)


def test_single_sideband_level_is_half_the_phase_spectrum():
    assert noise.dbc(2e-10) == pytest.approx(-100.0)


def test_resistor_noise_is_four_kt_r():
    # 1 kOhm at 300 K is the textbook 4.07 nV/rtHz
    density = noise.resistor_noise(1e3, 300 - noise.KELVIN, np.logspace(3, 8, 4))
    assert np.sqrt(density) == pytest.approx(np.full(4, 4.07e-9), rel=2e-3)


def test_negative_resistance_fails():
    with pytest.raises(MeasurementError):
        noise.resistor_noise(-1.0, 27, [1e3])


# ---------------------------------------------------------------- sensitivity to phase noise

GRID = np.arange(64) / 64
OFFSETS = np.array([1e4, 1e5, 1e6])
OMEGA = 2 * math.pi * OFFSETS


def no_flicker(phases=64):
    return np.zeros((1, phases, len(OFFSETS)))


def test_white_noise_takes_the_mean_square_sensitivity():
    h0, h1, white = 0.2e15, 1e15, 1e-22
    node = noise.NodeSources(h0 + h1 * np.cos(2 * math.pi * GRID), np.full(64, white), no_flicker())
    s_phi = noise.cyclostationary_phase_noise(OFFSETS, [node])
    assert s_phi == pytest.approx((h0 ** 2 + h1 ** 2 / 2) * white / OMEGA ** 2, rel=1e-12)


def test_stationary_flicker_needs_a_dc_sensitivity():
    h1, constant = 1e15, 1e-16
    flicker = np.broadcast_to(constant / OFFSETS, (1, 64, 3)).copy()
    node = noise.NodeSources(h1 * np.cos(2 * math.pi * GRID), np.zeros(64), flicker)
    assert np.all(noise.cyclostationary_phase_noise(OFFSETS, [node]) < 1e-12 * h1 ** 2 * constant)


def test_modulated_flicker_is_upconverted_by_the_effective_dc_value():
    # cos(x) (1 + cos(x)) has a mean of one half
    h1, constant = 1e15, 1e-16
    size = (1 + np.cos(2 * math.pi * GRID)) ** 2
    flicker = (size[:, None] * constant / OFFSETS[None, :])[None, :, :]
    node = noise.NodeSources(h1 * np.cos(2 * math.pi * GRID), np.zeros(64), flicker)
    s_phi = noise.cyclostationary_phase_noise(OFFSETS, [node])
    assert s_phi == pytest.approx((h1 / 2) ** 2 * constant / OFFSETS / OMEGA ** 2, rel=1e-12)


def test_independent_devices_add_in_power_not_in_amplitude():
    # one device on each half cycle, where the sensitivity has opposite signs
    size, constant = 1e15, 1e-16
    h = np.where(GRID < 0.5, size, -size)
    flicker = np.zeros((2, 64, 3))
    flicker[0, GRID < 0.5] = constant / OFFSETS
    flicker[1, GRID >= 0.5] = constant / OFFSETS
    node = noise.NodeSources(h, np.zeros(64), flicker)
    s_phi = noise.cyclostationary_phase_noise(OFFSETS, [node])
    assert s_phi == pytest.approx(2 * (size / 2) ** 2 * constant / OFFSETS / OMEGA ** 2, rel=1e-12)


def test_nodes_add_in_power():
    node = noise.NodeSources(np.full(64, 1e15), np.full(64, 1e-22), no_flicker())
    one = noise.cyclostationary_phase_noise(OFFSETS, [node])
    assert noise.cyclostationary_phase_noise(OFFSETS, [node, node]) == pytest.approx(2 * one, rel=1e-12)


def test_mismatched_grids_fail():
    node = noise.NodeSources(np.ones(64), np.ones(32), no_flicker())
    with pytest.raises(MeasurementError):
        noise.cyclostationary_phase_noise(OFFSETS, [node])


# ---------------------------------------------------------------- sensitivity from kicked edges

PERIOD = 1e-9


def kicked_edges(kick_phases, charges, sensitivity, decay=0.25, size=300e-15, count=None):
    """Edges of a ring kicked once every four cycles, each kick leaving a relaxing transient."""
    kicks = [(8 + 4 * slot + phase) * PERIOD for slot, phase in enumerate(kick_phases)]
    count = count or 8 + 4 * len(kick_phases) + 6
    edges = np.arange(count) * PERIOD
    for time, phase, charge in zip(kicks, kick_phases, charges):
        after = edges > time
        shift = -sensitivity(phase) * charge * PERIOD / (2 * math.pi)
        cycles = np.arange(np.count_nonzero(after))
        edges[after] += shift + size * decay ** cycles
    return edges, np.array(kicks)


def test_kicks_give_back_their_sensitivity():
    def sensitivity(phase):
        return 3e12 * math.sin(2 * math.pi * phase) + 0.4e12

    phases = (np.arange(24) + 0.5) / 24
    charges = np.where(np.arange(24) % 2 == 0, 2e-15, -2e-15)
    edges, kicks = kicked_edges(phases, charges, sensitivity)
    period, found, measured = noise.isf_from_edges(edges, kicks, charges, 0.0)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    before = edges[np.searchsorted(edges, kicks) - 1]
    assert found == pytest.approx((kicks - before) / PERIOD, abs=1e-9)
    assert found == pytest.approx(phases, abs=2e-3)
    assert measured == pytest.approx([sensitivity(phase) for phase in phases], rel=1e-6)


def test_an_earlier_edge_is_a_positive_phase_shift():
    edges = np.arange(20) * PERIOD
    edges[10:] -= 1e-12
    period, _, measured = noise.isf_from_edges(edges, np.array([9.25 * PERIOD]), np.array([1e-15]), 0.0)
    assert measured[0] == pytest.approx(2 * math.pi * 1e-12 / PERIOD / 1e-15, rel=1e-9)


def test_kicks_closer_than_the_settling_fail():
    edges = np.arange(40) * PERIOD
    kicks = np.array([8.5, 10.5]) * PERIOD
    with pytest.raises(MeasurementError):
        noise.isf_from_edges(edges, kicks, np.array([1e-15, 1e-15]), 0.0)


def test_too_few_edges_after_the_last_kick_fail():
    edges = np.arange(12) * PERIOD
    with pytest.raises(MeasurementError):
        noise.isf_from_edges(edges, np.array([9.5 * PERIOD]), np.array([1e-15]), 0.0)


def test_a_geometric_tail_is_extrapolated():
    assert noise.settled_level(5 + 0.25, 5 + 0.0625, 5 + 0.015625) == pytest.approx(5.0)
    assert noise.settled_level(5 + 0.125, 5 - 0.0625, 5 + 0.03125) == pytest.approx(5.0)


def test_a_slow_change_is_not_extrapolated():
    assert noise.settled_level(1.0, 2.0, 2.9) == 2.9


def test_resampling_wraps_round_the_cycle():
    values = noise.periodic_resample([0.9, 0.1, 0.5], [1.0, 3.0, 0.0], [0.0, 0.95])
    assert values == pytest.approx([2.0, 1.5])


def test_kick_plan_leaves_four_edges_between_kicks():
    plan = noise.kick_plan(0.0, PERIOD)
    cycles = np.floor(plan.times / PERIOD)
    assert np.all(np.diff(cycles) >= noise.SLOT_CYCLES + 1)
    assert len(plan.times) == 3 * noise.KICK_PHASES + 2 + 4
    doubled = np.abs(plan.charges) > 1.5 * noise.KICK_CHARGE
    assert np.count_nonzero(doubled) == 2
    partners = np.nonzero(doubled)[0] - 1
    assert np.all(plan.charges[doubled] == 2 * plan.charges[partners])


# ---------------------------------------------------------------- ngspice output

def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_noise_table(tmp_path / "absent.txt")


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 oops\n")
    with pytest.raises(MeasurementError):
        noise.read_noise_table(path)


def test_noise_file_without_a_generator_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 1e-9\n")
    with pytest.raises(MeasurementError):
        noise.read_noise_table(path, ["onoise.m.x1.1overf"])


def test_negative_density_fails(tmp_path):
    path = tmp_path / "negative.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-9\n 1e4 -1e-9\n")
    with pytest.raises(MeasurementError):
        noise.read_noise_table(path)


def test_echoed_values_need_every_index():
    log_text = "cap0 0 1.5e-14\ncap0 2 1.7e-14\n"
    with pytest.raises(MeasurementError):
        noise.echoed(log_text, "cap0", 3)


def test_echoed_values_are_read_in_order():
    log_text = "cap1 1 2e-14\nother 0 9\ncap1 0 1e-14\n"
    assert noise.echoed(log_text, "cap1", 2) == pytest.approx([1e-14, 2e-14])


def test_echoed_garbage_fails():
    with pytest.raises(MeasurementError):
        noise.echoed("width 0 1e-10\nwidth 1 nan\n", "width", 2)


def test_listing_without_flicker_generators_fails():
    with pytest.raises(MeasurementError):
        noise.flicker_names("    onoise_spectrum     : voltage-density, real, 13 long\n", "xring")


def test_flicker_generators_are_read_from_the_listing():
    listing = ("    onoise.m.xring.xa1.xn.msky130_fd_pr__nfet_01v8_lvt.1overf: voltage-density, real, 13 long\n"
               "    onoise.m.xring.xa1.xn.msky130_fd_pr__nfet_01v8_lvt.id: voltage-density, real, 13 long\n"
               "    onoise.m.xdon.xp1.msky130_fd_pr__pfet_01v8.1overf: voltage-density, real, 13 long\n")
    assert noise.flicker_names(listing, "xring") == ["onoise.m.xring.xa1.xn.msky130_fd_pr__nfet_01v8_lvt.1overf"]

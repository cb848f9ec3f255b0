# ================================================================
# test_edge_noise.py  timing noise of the driven blocks, known answers
# ================================================================

import math
from types import SimpleNamespace

import numpy as np
import pytest

from model import edge_noise, pll
from model.measure import MeasurementError


def block(period=1e-9, window=(300e-12, 20e-12, 20e-12), coarse=5):
    return SimpleNamespace(name="test", period=period, window=window, coarse=coarse, nodes=("a", "b", "c"),
                           slow=(("c", 1e-6),))


# ---------------------------------------------------------------- grid

def test_offsets_are_fine_about_the_edge_and_coarse_elsewhere():
    offsets = edge_noise.grid_offsets(block())
    assert np.all(np.diff(offsets) > 0)
    fine = offsets[offsets >= -300e-12 - 1e-15]
    assert np.allclose(np.diff(fine), 20e-12)
    assert fine[-1] == pytest.approx(20e-12)
    assert len(offsets) == len(fine) + 5
    # the coarse points and the wrap are evenly spaced
    gap = (1e-9 - 320e-12) / 6
    assert np.allclose(np.diff(offsets[:6]), gap)
    assert offsets[0] + 1e-9 - offsets[-1] == pytest.approx(gap)


def test_a_window_that_fills_the_period_fails():
    with pytest.raises(MeasurementError):
        edge_noise.grid_offsets(block(period=330e-12))


def test_weights_integrate_a_periodic_function():
    offsets = edge_noise.grid_offsets(block())
    weights = edge_noise.periodic_weights(offsets, 1e-9)
    assert weights.sum() == pytest.approx(1e-9)
    assert np.sum(weights * np.ones_like(offsets)) == pytest.approx(1e-9)


# ---------------------------------------------------------------- events

def test_each_time_is_timed_from_the_reference_before_it():
    times, delays = edge_noise.first_after(np.array([1.0, 2.0, 3.0]), np.array([0.5, 1.25, 2.5, 3.75]))
    assert np.allclose(times, [1.25, 2.5, 3.75])
    assert np.allclose(delays, [0.25, 0.5, 0.75])


def test_obuf_events_time_clkout_rises_from_the_ck_rise_before_each():
    time = np.arange(0, 4e-9, 1e-12)
    vdd = 1.8
    ck = vdd * ((time % 1e-9) < 0.5e-9)
    # CLKOUT rises 200 ps after each CK rise and falls 150 ps after CKB's
    clkout = vdd * (((time - 0.2e-9) % 1e-9) < 0.45e-9) * (time > 0.2e-9)
    edges, delays = edge_noise.obuf_events({"time": time, "v(ck)": ck, "v(clkout)": clkout}, vdd)
    assert np.allclose(edges, [1.2e-9, 2.2e-9, 3.2e-9], atol=2e-12)
    assert np.allclose(delays, 0.2e-9, atol=2e-12)


def test_pfd_events_give_width_differences():
    time = np.arange(0, 10e-9, 1e-12)
    vdd = 1.8

    def pulse(start, width):
        value = np.zeros_like(time)
        for first in np.arange(start, 10e-9 - 1e-9, edge_noise.PFD_PERIOD):
            value[(time >= first) & (time < first + width)] = vdd
        return value

    table = {"time": time, "v(up)": pulse(1e-9, 400e-12), "v(dn)": pulse(1.01e-9, 395e-12)}
    rises, quantity = edge_noise.pfd_events(table, vdd)
    assert len(rises) >= 3
    assert np.allclose(quantity, 5e-12, atol=2e-12)


def test_pfd_events_fail_without_a_dn_pulse_beside_up():
    time = np.arange(0, 10e-9, 1e-12)
    up = np.where((time > 1e-9) & (time < 1.4e-9), 1.8, 0.0)
    dn = np.where((time > 6e-9) & (time < 6.4e-9), 1.8, 0.0)
    with pytest.raises(MeasurementError):
        edge_noise.pfd_events({"time": time, "v(up)": up, "v(dn)": dn}, 1.8)


# ---------------------------------------------------------------- kicks

def test_each_node_and_offset_is_kicked_both_ways_and_two_twice():
    test = block()
    offsets = edge_noise.grid_offsets(test)
    groups = edge_noise.kick_groups(test, offsets, {"a": 1e-15, "b": 2e-15, "c": 3e-15})
    # the slow node c is taken by a steady current, not kicked
    assert len(groups) == 2 * len(offsets)
    assert "c" not in {node for group in groups for node, _, _ in group}
    for group in groups:
        charges = [charge for _, _, charge in group]
        assert sum(charges) == pytest.approx(0)
    doubled = [group for group in groups if len(group) == 4]
    assert len(doubled) == 2
    # on the observed node, one and two steps before its edge, not at it
    assert {group[0][0] for group in doubled} == {"a"}
    assert sorted(group[0][1] for group in doubled) == pytest.approx([-40e-12, -20e-12])


# ---------------------------------------------------------------- transfer

def test_edge_noise_passes_in_band_and_is_filtered_above():
    loop = pll.Loop()
    transfer = pll.edge_noise_transfer(loop, np.array([1e3, 100e6]))
    assert transfer[0] == pytest.approx(1, rel=1e-3)
    assert transfer[1] < 1e-2


def test_white_timing_noise_folds_into_half_the_event_rate():
    # a 1 ps rms event error at 50 MHz spreads 2 sigma^2 / f_e over 0 to 25 MHz
    result = SimpleNamespace(s_t=np.full(3, 2 * (1e-12) ** 2 / 50e6))
    s_phi = edge_noise.phase_noise(result, 1e9)
    integrated = s_phi[0] * 25e6
    assert math.sqrt(integrated) / (2 * math.pi * 1e9) == pytest.approx(1e-12)


def test_at_rate_folds_the_white_part_at_the_new_rate_and_keeps_the_rest():
    sigma, rate, steady, flicker = 100e-15, 1e9, 1e-34, np.array([5e-33, 1e-34])
    white = 2 * sigma ** 2 / rate + steady
    result = edge_noise.EdgeNoise("obuf", rate, np.zeros(3), {}, white + flicker, np.full(2, white), sigma,
                                  2.0, 0.0, 0.0)
    slower = edge_noise.at_rate(result, 0.8e9)
    assert slower.rate == 0.8e9
    assert slower.s_t_white == pytest.approx(np.full(2, 2 * sigma ** 2 / 0.8e9 + steady))
    assert slower.s_t - slower.s_t_white == pytest.approx(flicker)

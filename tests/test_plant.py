# ================================================================
# test_plant.py  phase-domain plant, sequencer and scenarios
# ================================================================

import math

import numpy as np
import pytest

from model import measure, scenarios
from model.control import Registers
from model.plant import CODE_MAX, T_REF, Controls, Plant, PlantParameters


def parameters(f_preset=1.25e9, step=0.055, gain=2.1, tempco=0.0, offset_charge=-0.8e-15,
               up=21e-6, down=20e-6, vdd=1.8):
    """A plant whose log f falls by step a coarse unit and rises linearly with VCTRL."""
    voltages = np.arange(0.0, vdd + 1e-9, 0.005)
    vpreset = 0.585 * vdd
    tables = {}
    for temp in (-40.0, 105.0):
        scale = 1 + tempco * (temp - 27) / 145
        codes = np.arange(CODE_MAX + 1)
        frequency = f_preset * scale * np.exp(-step * codes[:, None] / 4) \
            * np.clip(1 + gain * (voltages[None, :] - vpreset), 0.05, None)
        tables[str(temp)] = np.log(frequency).tolist()
    return PlantParameters(
        vdd=vdd, temps=[-40.0, 105.0], voltages=voltages.tolist(), log_frequency=tables,
        pump_up=up, pump_down=down, pump_offset_charge=offset_charge, pump_reset=350e-12,
        r=3.3e3, c1=180e-12, c2=9e-12, preset_resistance=32e3, vpreset=vpreset,
        vwh=0.77 * vdd, vwl=0.40 * vdd, regulator_pole=200e6, band_tau=0.8e-9, modulation=0.0)


def locked_plant(params, code, ratio=19.5, first_error=0.0, temp=27.0):
    oscillator = Plant(params, ratio, temp, params.vpreset, code).oscillator
    vctrl = scenarios.lock_voltage(params, oscillator, code, ratio, temp)
    return Plant(params, ratio, temp, vctrl, code, theta=-first_error * ratio / T_REF)


def errors_of(plant):
    return measure.phase_errors(np.asarray(plant.ref_log), np.asarray(plant.fb_log))


# ---------------------------------------------------------------- plant

def test_open_loop_fb_runs_at_f_over_n():
    params = parameters()
    plant = Plant(params, 19.5, 27.0, params.vpreset, 16)
    controls = Controls(code=16, pfd_enable=False, preset=True)
    for _ in range(10):
        plant.cycle(controls)
    start = len(plant.fb_log)
    for _ in range(200):
        plant.cycle(controls)
    counted = len(plant.fb_log) - start
    expected = 200 * T_REF * plant.frequency() / 19.5
    assert abs(counted - expected) <= 1


def test_static_error_cancels_the_offset_charge():
    params = parameters(offset_charge=-0.8e-15, up=21e-6)
    plant = locked_plant(params, 18, first_error=0.2e-9)
    controls = Controls(code=18, pfd_enable=True, preset=False)
    for _ in range(400):
        plant.cycle(controls)
    # FB late by e charges I_up e, which must cancel the offset charge
    assert errors_of(plant)[-1] == pytest.approx(0.8e-15 / 21e-6, abs=1e-12)


def test_a_phase_step_settles_with_an_undershoot():
    params = parameters(offset_charge=0.0, up=20.5e-6, down=20.5e-6)
    plant = locked_plant(params, 18, first_error=1e-9)
    controls = Controls(code=18, pfd_enable=True, preset=False)
    for _ in range(150):
        plant.cycle(controls)
    errors = errors_of(plant)
    assert errors[0] == pytest.approx(1e-9, rel=1e-3)
    assert errors[1] < errors[0]
    assert -0.3e-9 < errors.min() < -0.05e-9
    assert abs(errors[-1]) < 10e-12


def test_reference_early_is_corrected_the_right_way():
    params = parameters(offset_charge=0.0, up=20.5e-6, down=20.5e-6)
    plant = locked_plant(params, 18, first_error=0.5e-9)
    vctrl = plant.vctrl
    plant.cycle(Controls(code=18, pfd_enable=True, preset=False))
    # FB late means the VCO is behind, so the pump raises VCTRL
    assert plant.vctrl > vctrl


def test_lost_reference_with_the_pfd_on_slips():
    params = parameters()
    plant = locked_plant(params, 18)
    controls = Controls(code=18, pfd_enable=True, preset=False)
    for index in range(30):
        plant.cycle(controls, ref=index < 5 or index > 20)
    assert plant.total_slips > 0


# ---------------------------------------------------------------- search

def nearest_code(params, ratio, temp=27.0):
    plant = Plant(params, ratio, temp, params.vpreset, 0)
    target = ratio / T_REF
    return min(range(CODE_MAX + 1),
               key=lambda code: abs(plant.oscillator.evaluate(code, params.vpreset, temp)[0] - target))


@pytest.mark.parametrize("ratio", [16.0, 19.5])
def test_search_lands_on_the_nearest_code(ratio):
    params = parameters()
    result = scenarios.searched(params, ratio, 27.0)
    assert abs(result.code - nearest_code(params, ratio)) <= 1
    assert abs(result.offset) < 0.015
    assert not result.end_of_bank and not result.cal_fail


def test_search_beyond_the_bank_fails_once_and_stays_closed():
    params = parameters(f_preset=0.5e9)
    registers = Registers(relock_cycles=2000)
    plant, sequencer = scenarios.power_up(params, 20.0, 27.0, registers)
    scenarios.run_cycles(plant, sequencer, 16000)
    assert sequencer.status.end_of_bank
    assert sequencer.status.cal_fail
    assert sequencer.controls.code == 0
    assert sequencer.controls.pfd_enable
    assert sequencer.status.searches == 1


def test_a_loop_that_never_locks_restarts_once():
    # The slowest code runs 18 % fast, inside what the count may miss at an
    # end code, but with a gain of 0.4 per volt the lock point lies 380 mV
    # below VPRESET, outside the window, so lock is never declared.
    step = 0.01
    params = parameters(f_preset=1.18 * 16 / T_REF * math.exp(step * CODE_MAX / 4), step=step, gain=0.4)
    registers = Registers(relock_cycles=1500)
    plant, sequencer = scenarios.power_up(params, 16.0, 27.0, registers)
    scenarios.run_cycles(plant, sequencer, 20000)
    assert sequencer.status.end_of_bank
    assert not sequencer.status.locked
    assert sequencer.status.searches == 2
    assert sequencer.status.cal_fail


# ---------------------------------------------------------------- scenarios

def test_cold_start_locks():
    params = parameters()
    plant, sequencer, history = scenarios.cold_start(params, 19.5, 27.0)
    assert sequencer.status.locked
    assert 30e-6 < sequencer.status.lock_time < 200e-6
    assert abs(plant.vctrl - params.vpreset) < 0.02


@pytest.mark.parametrize("ratio", [15.0, 15.5, 20.5, 22.5, 17.25])
def test_write_of_n_outside_the_range_changes_nothing(ratio):
    params = parameters()
    plant, sequencer, _ = scenarios.cold_start(params, 19.5, 27.0)
    searches = sequencer.status.searches
    sequencer.write_ratio(ratio)
    assert sequencer.status.write_error
    assert sequencer.ratio == 19.5
    assert sequencer.state == "closed" and sequencer.status.searches == searches
    scenarios.run_cycles(plant, sequencer, 300)
    assert sequencer.status.locked


def test_write_of_n_inside_the_range_starts_a_search():
    params = parameters()
    _, sequencer, _ = scenarios.cold_start(params, 19.5, 27.0)
    sequencer.write_ratio(16.0)
    assert not sequencer.status.write_error
    assert sequencer.ratio == 16.0 and sequencer.state == "preset"


def test_hop_of_one_band_slips_nothing():
    params = parameters()
    slips, peak = scenarios.hop(params, 16.0, 27.0, 1, settle_cycles=600)
    assert slips == 0
    assert 0 < peak < T_REF / 3


def test_ramp_with_a_flat_ring_has_no_hop():
    params = parameters(tempco=0.0)
    result = scenarios.ramp(params, 20.0, -40.0, 105.0, duration=100e-6)
    assert result.hops == 0 and result.slips == 0
    assert result.margin > 0.25


def test_ramp_with_a_steep_ring_hops():
    # 60 % of frequency over the ramp cannot stay inside the window
    params = parameters(tempco=-0.6)
    result = scenarios.ramp(params, 20.0, -40.0, 105.0, duration=200e-6)
    assert result.hops > 0

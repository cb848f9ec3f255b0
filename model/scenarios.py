# ================================================================
# scenarios.py  cold start, ramps, hops and relock on the model
# ================================================================

import math
from dataclasses import dataclass, field

import numpy as np

from model import measure
from model.control import Registers, Sequencer
from model.plant import T_REF, Controls, Plant

START_CYCLES = 20000        # cold start and search, 400 us
RAMP_TIME = 1e-3
REF_LOSS_TIME = 20e-6


@dataclass
class History:
    time: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)
    code: list = field(default_factory=list)
    locked: list = field(default_factory=list)
    slips: list = field(default_factory=list)
    temp: list = field(default_factory=list)

    def add(self, time, cycle, controls, status, temp):
        self.time.append(time)
        self.vctrl.append(cycle.vctrl_mid)
        self.code.append(controls.code)
        self.locked.append(status.locked)
        self.slips.append(cycle.slips)
        self.temp.append(temp)

    def array(self, name):
        return np.asarray(getattr(self, name))


def run_cycles(plant, sequencer, cycles, history=None, temp=None, ref=None, until=None):
    """Run whole reference cycles, the sequencer acting on each; stop early
    when until(sequencer) turns true."""
    history = history if history is not None else History()
    for index in range(cycles):
        if temp is not None:
            plant.temp = temp(plant.time)
        present = True if ref is None else ref(plant.time)
        controls = sequencer.controls
        cycle = plant.cycle(Controls(code=controls.code, pfd_enable=controls.pfd_enable,
                                     preset=controls.preset), ref=present)
        sequencer.step(cycle, plant.time)
        history.add(plant.time, cycle, sequencer.controls, sequencer.status, plant.temp)
        if until is not None and until(sequencer):
            break
    return history


def power_up(params, ratio, temp, registers=Registers()):
    """Plant and sequencer at power-up: VCTRL at ground, mid-range band."""
    plant = Plant(params, ratio, temp, vctrl=0.0, code=registers.start_code)
    return plant, Sequencer(ratio, registers)


def locked(sequencer):
    return sequencer.status.locked


def cold_start(params, ratio, temp, registers=Registers()):
    plant, sequencer = power_up(params, ratio, temp, registers)
    history = run_cycles(plant, sequencer, START_CYCLES, until=locked)
    if not sequencer.status.locked:
        raise measure.MeasurementError(f"no lock within {START_CYCLES} cycles at N = {ratio}, {temp} C")
    return plant, sequencer, history


# ---------------------------------------------------------------- search

@dataclass
class SearchResult:
    code: int
    vctrl: float           # where the loop settles, V
    offset: float          # from VPRESET, V
    end_of_bank: bool
    cal_fail: bool


def searched(params, ratio, temp):
    """Search from power-up, then the lock point at the chosen code."""
    plant, sequencer = power_up(params, ratio, temp)
    run_cycles(plant, sequencer, START_CYCLES, until=lambda s: s.state == "closed")
    if sequencer.state != "closed":
        raise measure.MeasurementError(f"search did not end at N = {ratio}, {temp} C")
    code = sequencer.controls.code
    vctrl = lock_voltage(params, plant.oscillator, code, ratio, temp)
    return SearchResult(code=code, vctrl=vctrl, offset=vctrl - params.vpreset,
                        end_of_bank=sequencer.status.end_of_bank, cal_fail=sequencer.status.cal_fail)


def lock_voltage(params, oscillator, code, ratio, temp):
    """VCTRL at which the code runs at N times the reference, by bisection."""
    target = ratio / T_REF
    low, high = 0.0, params.vdd
    if not oscillator.evaluate(code, low, temp)[0] < target < oscillator.evaluate(code, high, temp)[0]:
        raise measure.MeasurementError(f"code {code} cannot reach {target / 1e6:.1f} MHz at {temp} C")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if oscillator.evaluate(code, middle, temp)[0] < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ---------------------------------------------------------------- temperature ramp

@dataclass
class RampResult:
    margin: float          # least distance of VCTRL inside the window, V
    hops: int
    slips: int
    start_code: int
    vctrl_range: tuple


def ramp(params, ratio, start, end, duration=RAMP_TIME):
    """Search and lock at start, then a linear ramp to end with drift tracking."""
    plant, sequencer, history = cold_start(params, ratio, start)
    hops_before = sequencer.status.hops
    slips_before = plant.total_slips
    begin = plant.time
    cycles = int(round(duration / T_REF))
    trace = History()
    run_cycles(plant, sequencer, cycles, trace,
               temp=lambda time: start + (end - start) * min(max((time - begin) / duration, 0.0), 1.0))
    vctrl = trace.array("vctrl")
    margin = float(min(np.min(params.vwh - vctrl), np.min(vctrl - params.vwl)))
    return RampResult(margin=margin, hops=sequencer.status.hops - hops_before,
                      slips=plant.total_slips - slips_before, start_code=history.code[-1],
                      vctrl_range=(float(vctrl.min()), float(vctrl.max())))


# ---------------------------------------------------------------- hop

def hop(params, ratio, temp, direction, settle_cycles=1500):
    """Slips during one band hop of four quarter steps from lock."""
    plant, sequencer, _ = cold_start(params, ratio, temp)
    run_cycles(plant, sequencer, 200)
    slips_before = plant.total_slips
    errors_start = len(plant.ref_log)
    sequencer.force_hop(direction)
    run_cycles(plant, sequencer, settle_cycles)
    errors = measure.phase_errors(np.asarray(plant.ref_log[errors_start:]), np.asarray(plant.fb_log)) \
        if plant.total_slips == slips_before else np.array([math.nan])
    return plant.total_slips - slips_before, float(np.nanmax(np.abs(errors)))


# ---------------------------------------------------------------- relock

def relock_after_write(params, ratio, new_ratio, temp):
    """Time from a write of N to lock at the new N."""
    plant, sequencer, _ = cold_start(params, ratio, temp)
    start = plant.time
    plant.ratio = new_ratio
    sequencer.write_ratio(new_ratio)
    sequencer.status.lock_time = None
    run_cycles(plant, sequencer, START_CYCLES, until=locked)
    if not sequencer.status.locked:
        raise measure.MeasurementError(f"no relock after N {ratio} to {new_ratio}")
    return sequencer.status.lock_time - start


def relock_after_ref_loss(params, ratio, temp, lost=REF_LOSS_TIME):
    """Time from REF's return to lock after REF stopped for lost seconds."""
    plant, sequencer, _ = cold_start(params, ratio, temp)
    stop = plant.time + 10 * T_REF
    back = stop + lost
    run_cycles(plant, sequencer, int(round((back - plant.time) / T_REF)) + 1,
               ref=lambda time: not stop <= time < back)
    if sequencer.status.locked:
        raise measure.MeasurementError("lock stayed declared while REF was lost")
    returned = plant.time
    sequencer.status.lock_time = None
    run_cycles(plant, sequencer, START_CYCLES, until=locked)
    if not sequencer.status.locked:
        raise measure.MeasurementError("no relock after the reference returned")
    return sequencer.status.lock_time - returned

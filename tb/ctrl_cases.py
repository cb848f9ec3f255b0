# ================================================================
# ctrl_cases.py  cases of towrel_ctrl around the model's plant
# ================================================================

import dataclasses
import math
import os
import random

import cocotb
import numpy as np
from cocotb.triggers import ValueChange

from model import scenarios
from model.plant import T_REF
from tb.harness import (CTRL, DIVIDER, ERROR, LEGAL, PERIOD_PS, READ_ONLY, RELOCK, RESET, STATUS, BenchPlant, Checks,
                        Harness, bit_toggles, counts_at_preset, load_plant, nearest_code, out_of_range)

RESULTS = os.environ.get("LOGIC_RESULTS", ".")
TEMPS = {"tt": 27.0, "slow": 105.0, "fast": -40.0}
SWALLOW = {16.0: 2, 19.5: 9, 20.0: 10}
LOCK_LIMIT = 20000          # cycles from reset to lock, 400 us
HOLD_AFTER_LOCK = 1000
CANNOT_CYCLES = 25000       # five times the relock time
COAST_AFTER = 50            # cycles run edge by edge after REF stops
SEED = 20261221


# ---------------------------------------------------------------- common steps

def new_plant(corner, ratio, params=None, **keywords):
    params = params or load_plant(corner)
    return BenchPlant(params, ratio, TEMPS[corner], vctrl=0.0, code=32, **keywords), params


async def start(dut, plant, ratio, **keywords):
    """Reset, set N if it is not the reset value, and run to lock."""
    harness = Harness(dut, plant, **keywords)
    await harness.reset()
    if SWALLOW[ratio] != 9:
        await harness.run(4)
        harness.write(DIVIDER, SWALLOW[ratio])
    state = await harness.run(LOCK_LIMIT, until=lambda state: state["locked"])
    return harness, state


async def start_locked(dut, checks, plant, ratio, settle):
    """Search and lock, then settle cycles in lock; None, with the checks
    saved, where lock never came."""
    harness, state = await start(dut, plant, ratio)
    checks.check("locked before", state is not None and state["locked"])
    if state is None:
        finish(checks)
        return None
    await harness.run(settle)
    return harness


def lock_offset(params, plant, code, ratio, temp):
    try:
        return scenarios.lock_voltage(params, plant.ring, code, ratio, temp) - params.vpreset
    except Exception:
        return math.nan


def check_search(checks, harness, params, ratio, temp, state):
    """The searched code against the nearest code at VPRESET, and the lock inside the window."""
    plant = harness.plant
    checks.check("locked within 400 us", state is not None and state["locked"],
                 f"cycle {harness.cycle_index}")
    if state is None:
        return
    ideal = nearest_code(params, ratio, temp)
    code = state["code"]
    offset = lock_offset(params, plant, code, ratio, temp)
    checks.check("code within one quarter step of the nearest", abs(code - ideal) <= 1,
                 f"code {code}, nearest {ideal}")
    checks.check("VCTRL inside the window", params.vwl < plant.vctrl < params.vwh,
                 f"{plant.vctrl:.4f} V")
    checks.note(f"code {code} (nearest {ideal}), lock {offset * 1e3:+.1f} mV from VPRESET, "
                f"locked at {plant.time * 1e6:.1f} us")


async def hold_lock(checks, harness, cycles=HOLD_AFTER_LOCK):
    slips = harness.plant.total_slips
    code = harness.code
    lost = []
    await harness.run(cycles, on_cycle=lambda h, state, cycle: lost.append(1) if not state["locked"] else None)
    checks.check("lock held", not lost, f"{len(lost)} cycles unlocked of {cycles}")
    checks.check("no slip in lock", harness.plant.total_slips == slips,
                 f"{harness.plant.total_slips - slips} slips")
    checks.check("code held in lock", harness.code == code, f"{code} to {harness.code}")


def finish(checks):
    checks.save(RESULTS)
    failed = [result["label"] for result in checks.results if not result["passed"]]
    assert not failed, f"{checks.name}: {failed}"


def closed_steps(harness, after=0):
    """Code changes with the loop closed, after a cycle."""
    return [(cycle, new - old) for cycle, old, new, pfd in harness.code_log
            if cycle > after and pfd and old is not None]


async def watch_changes(signal, log):
    """Time and value of every change that the simulator reports."""
    log.append((int(cocotb.utils.get_sim_time(unit="ps")), int(signal.value)))
    while True:
        await ValueChange(signal)
        log.append((int(cocotb.utils.get_sim_time(unit="ps")), int(signal.value)))



# ---------------------------------------------------------------- search and lock

@cocotb.test()
@cocotb.parametrize(corner=["tt", "slow", "fast"], ratio=[16.0, 20.0])
async def search_lock(dut, corner, ratio):
    """Power-up, search and lock on the plant of a corner at its temperature."""
    await search_case(dut, f"search_lock_{corner}_{ratio:g}", corner, ratio, load_plant(corner))


async def search_case(dut, name, corner, ratio, params):
    checks = Checks(name)
    plant, params = new_plant(corner, ratio, params=params)
    harness, state = await start(dut, plant, ratio)
    check_search(checks, harness, params, ratio, TEMPS[corner], state)
    checks.check("no cal_fail", state is not None and not state["cal_fail"])
    if state is not None:
        await hold_lock(checks, harness)
    finish(checks)


# ---------------------------------------------------------------- calibration ends

@cocotb.test()
async def cannot_succeed(dut):
    """A ring at 0.45 of its tuning at slow and 1000 MHz: no code and no window reach it."""
    checks = Checks("cannot_succeed")
    ratio = 20.0
    plant, params = new_plant("slow", ratio, scale=lambda time: 0.45)
    harness = Harness(dut, plant)
    await harness.reset()
    await harness.run(4)
    harness.write(DIVIDER, SWALLOW[ratio])
    state = await harness.run(LOCK_LIMIT, until=lambda state: state["pfd_en"] and not state["preset"])
    closed_at = harness.cycle_index
    rises = harness.preset_rises
    checks.check("loop closed after the search", state is not None, f"cycle {closed_at}")
    await harness.run(CANNOT_CYCLES)
    state = harness.outputs()
    status = await harness.read(STATUS)
    checks.check("cal_fail set", state["cal_fail"])
    checks.check("closed on the nearest code, the bank's fast end", state["code"] == 0 and state["pfd_en"]
                 and not state["preset"], f"code {state['code']}")
    checks.check("end-of-bank status bit", status & 0x08, f"status {status:08b}")
    checks.check("never locked", not any(entry[4] for entry in harness.history))
    checks.check("no second restart in 0.5 ms, five relock times", harness.preset_rises - rises <= 1,
                 f"{harness.preset_rises - rises} restarts after closing")
    checks.note(f"closed at cycle {closed_at}, {harness.preset_rises - rises} restarts, "
                f"VCTRL {plant.vctrl:.3f} V after 0.5 ms")
    finish(checks)


async def outside_window_start(dut):
    """Reset on the tt plant at N = 19.5 with VWH 50 mV below VPRESET, so
    the loop settles outside its window and never locks."""
    params = load_plant("tt")
    params = dataclasses.replace(params, vwh=params.vpreset - 0.05)
    plant, params = new_plant("tt", 19.5, params=params)
    harness = Harness(dut, plant)
    await harness.reset()
    return harness, plant, params


@cocotb.test()
async def outside_window(dut):
    """A window whose upper edge lies 50 mV below VPRESET, so the loop settles outside it."""
    checks = Checks("outside_window")
    harness, plant, params = await outside_window_start(dut)
    await harness.run(3 * LOCK_LIMIT, until=lambda state: state["cal_fail"])
    state = harness.outputs()
    failed_at = plant.time
    checks.check("cal_fail set", state["cal_fail"], f"cycle {harness.cycle_index}")
    checks.check("one restart", harness.preset_rises == 1, f"{harness.preset_rises} restarts")
    rises = harness.preset_rises
    await harness.run(CANNOT_CYCLES)
    state = harness.outputs()
    checks.check("no second restart in 0.5 ms", harness.preset_rises == rises,
                 f"{harness.preset_rises - rises} more")
    checks.check("closed on the searched code", state["pfd_en"] and not state["preset"], f"code {state['code']}")
    checks.check("never locked", not any(entry[4] for entry in harness.history))
    checks.note(f"cal_fail at {failed_at * 1e6:.1f} us after one restart, code {state['code']}")
    finish(checks)


@cocotb.test()
async def relock_lowered(dut):
    """RELOCK lowered below the time already spent unlocked: the restart follows the write."""
    checks = Checks("relock_lowered")
    harness, plant, params = await outside_window_start(dut)
    await harness.run(LOCK_LIMIT, until=lambda state: state["pfd_en"] and not state["preset"])
    closed = harness.cycle_index
    await harness.run(3000)
    rises = harness.preset_rises
    checks.check("no restart yet", rises == 0, f"{rises} restarts")
    harness.write(RELOCK, 4)
    written = harness.cycle_index
    await harness.run(16, until=lambda state: harness.preset_rises > rises)
    checks.check("restart within 16 cycles of the write", harness.preset_rises == rises + 1,
                 f"{harness.cycle_index - written} cycles, {harness.preset_rises - rises} restarts")
    checks.note(f"RELOCK 4 (1024 cycles) written {written - closed} cycles after the loop closed, "
                f"restart {harness.cycle_index - written} cycles later")
    finish(checks)


@cocotb.test()
async def end_of_bank_locks(dut):
    """Slow, 105 C and 1000 MHz with the ring at 0.93 of its tuning: the end code, inside the window."""
    checks = Checks("end_of_bank_locks")
    ratio = 20.0
    plant, params = new_plant("slow", ratio, scale=lambda time: 0.93)
    harness, state = await start(dut, plant, ratio)
    counts = counts_at_preset(params, ratio, TEMPS["slow"])
    checks.check("locked within 400 us", state is not None and state["locked"])
    if state is not None:
        status = await harness.read(STATUS)
        offset = lock_offset(params, plant, state["code"], ratio, TEMPS["slow"])
        checks.check("end code", state["code"] == 0, f"code {state['code']}")
        checks.check("end-of-bank status bit", status & 0x08, f"status {status:08b}")
        checks.check("no cal_fail", not state["cal_fail"])
        checks.check("VCTRL inside the window", params.vwl < plant.vctrl < params.vwh, f"{plant.vctrl:.4f} V")
        checks.note(f"end code counts {0.93 * counts[0]:.1f} of 256 at VPRESET, lock {offset * 1e3:+.1f} mV "
                    f"from VPRESET")
        await hold_lock(checks, harness)
    finish(checks)


@cocotb.test()
async def slow_band(dut):
    """Band switches that settle in 0.5 us, against 1.5 ns in the ring bench."""
    await search_case(dut, "slow_band", "tt", 20.0, dataclasses.replace(load_plant("tt"), band_tau=0.5e-6))


# ---------------------------------------------------------------- lock detection

@cocotb.test()
async def aligned_fb(dut):
    """FB within tens of picoseconds of REF, moved at random by up to 30 ps each edge."""
    checks = Checks("aligned_fb")
    ratio = 16.0
    generator = random.Random(SEED)
    plant, params = new_plant("tt", ratio)
    harness, state = await start(dut, plant, ratio, fb_jitter=lambda: generator.uniform(-30e-12, 30e-12))
    checks.check("locked within 400 us", state is not None and state["locked"])
    if state is not None:
        lock_time = plant.time
        refs = np.asarray(plant.ref_log)
        fbs = np.asarray(plant.fb_log)
        errors = np.array([fbs[np.argmin(np.abs(fbs - ref))] - ref for ref in refs])
        outside = np.nonzero(np.abs(errors) > 50e-12)[0]
        settled = refs[outside[-1] + 1] if len(outside) else refs[0]
        windows = (lock_time - settled) / (32 * T_REF)
        checks.check("lock within six windows of FB settling to 50 ps", windows <= 6,
                     f"{windows:.2f} windows")
        checks.note(f"FB within 50 ps of REF from {settled * 1e6:.2f} us, lock declared "
                    f"{windows:.2f} windows later")
        await hold_lock(checks, harness)
    finish(checks)


@cocotb.test()
async def ref_stop_return(dut):
    """REF stops for 20 us in lock and comes back."""
    checks = Checks("ref_stop_return")
    ratio = 19.5
    plant, params = new_plant("tt", ratio)
    harness = await start_locked(dut, checks, plant, ratio, 200)
    if harness is None:
        return
    changes = []
    watcher = cocotb.start_soon(watch_changes(dut.pfd_en, changes))
    code = harness.code
    stop = plant.time
    back = stop + 20e-6
    absent = []
    await harness.run(1000, ref=lambda time: not stop <= time < back,
                      on_cycle=lambda h, s, c: absent.append(s) if not h.ref_present else None)
    last_ref = harness.start_ps + int(round(plant.ref_log[-1] * 1e12)) if plant.ref_log else 0
    falls = [time for time, value in changes[1:] if time > last_ref and not value]
    delay = (falls[0] - last_ref) / PERIOD_PS if falls else math.inf
    checks.check("pfd_en low within eight FB periods of the last REF edge", delay <= 8, f"{delay:.2f} periods")
    checks.check("pfd_en held low while REF is absent",
                 all(not s["pfd_en"] for s in absent[8:]), f"{len(absent)} cycles")
    checks.check("locked clear and lol set while REF is absent",
                 all(not s["locked"] and s["lol"] for s in absent[8:]))
    checks.check("no code change while REF is absent", all(s["code"] == code for s in absent))
    watcher.cancel()
    state = await harness.run(LOCK_LIMIT, until=lambda state: state["locked"])
    checks.check("relocked after REF returns", state is not None)
    checks.check("no restart", harness.preset_rises == 0, f"{harness.preset_rises} preset rises in all")
    checks.check("same code after relock", harness.code == code, f"{code} to {harness.code}")
    checks.note(f"pfd_en fell {delay:.2f} FB periods after the last REF edge, relock "
                f"{(plant.time - back) * 1e6:.1f} us after REF returned")
    finish(checks)


@cocotb.test()
async def ref_lost_5ms(dut):
    """REF lost for 5 ms at slow and 105 C with 10 nA onto VCTRL and a divider that fails above 1.2 GHz."""
    checks = Checks("ref_lost_5ms")
    ratio = 19.5
    plant, params = new_plant("slow", ratio, leakage=10e-9, fail_hz=1.2e9)
    harness = await start_locked(dut, checks, plant, ratio, 10)
    if harness is None:
        return
    stop = plant.time
    await harness.run(COAST_AFTER, ref=lambda time: False)
    await harness.coast(int(round(5e-3 / T_REF)) - COAST_AFTER)
    back = plant.time
    checks.check("REF absent for 5 ms", abs(back - stop - 5e-3) < T_REF, f"{(back - stop) * 1e3:.4f} ms")
    ring = plant.ring.evaluate(plant.state[3], plant.state[2], plant.temp)[0]
    checks.check("the ring outran the divider while REF was lost", ring > 1.2e9, f"{ring / 1e9:.2f} GHz")
    rises = harness.preset_rises
    state = await harness.run(3 * LOCK_LIMIT, until=lambda state: state["locked"])
    status = await harness.read(STATUS)
    checks.check("relocked by preset and search", state is not None and harness.preset_rises - rises == 1,
                 f"{harness.preset_rises - rises} restarts")
    checks.check("restarted status bit", status & 0x10, f"status {status:08b}")
    if state is not None:
        check_search(checks, harness, params, ratio, TEMPS["slow"], state)
        checks.note(f"VCTRL reached {max(entry[2] for entry in harness.history):.3f} V, relock "
                    f"{(plant.time - back) * 1e6:.1f} us after REF returned")
    finish(checks)


# ---------------------------------------------------------------- drift tracking

def drift_scale(params, plant, code, ratio, temp, target):
    """Tuning factor that moves the lock point of code to target volts, by bisection."""
    class Scaled:
        def __init__(self, factor):
            self.factor = factor

        def evaluate(self, code, vctrl, temp):
            frequency, slope_v, slope_c = plant.ring.oscillator.evaluate(code, vctrl, temp)
            return frequency * self.factor, slope_v * self.factor, slope_c * self.factor

    low, high = 0.2, 5.0
    for _ in range(50):
        middle = math.sqrt(low * high)
        voltage = scenarios.lock_voltage(params, Scaled(middle), code, ratio, temp)
        low, high = (low, middle) if voltage < target else (middle, high)
    return math.sqrt(low * high), Scaled


@cocotb.test()
@cocotb.parametrize(upward=[True, False])
async def drift(dut, upward):
    """A drift of the ring's tuning that takes VCTRL just past one window edge."""
    checks = Checks("drift_up" if upward else "drift_down")
    ratio = 19.5
    temp = TEMPS["tt"]
    factor = {"value": 1.0}
    plant, params = new_plant("tt", ratio, scale=lambda time: factor["value"])
    harness = await start_locked(dut, checks, plant, ratio, 100)
    if harness is None:
        return
    code = harness.code
    step = 4 if upward else -4
    edge = params.vwh if upward else params.vwl
    band_volts = abs(lock_offset(params, plant, code - step, ratio, temp) -
                     lock_offset(params, plant, code, ratio, temp))
    target = edge + (0.4 if upward else -0.4) * band_volts
    final, _ = drift_scale(params, plant, code, ratio, temp, target)

    coarse, quarter = [], []
    watchers = [cocotb.start_soon(watch_changes(dut.bt, coarse)), cocotb.start_soon(watch_changes(dut.bf, quarter))]
    begin = plant.time
    ramp = 5000 * T_REF
    slips = plant.total_slips
    after = harness.cycle_index
    unlocked = []

    def follow(h, s, c):
        share = min((h.plant.time - begin) / ramp, 1.0)
        factor["value"] = final ** share
        if not s["locked"]:
            unlocked.append(h.cycle_index)

    await harness.run(12000, on_cycle=follow)
    for watcher in watchers:
        watcher.cancel()
    steps = closed_steps(harness, after)
    expected = -1 if upward else 1
    checks.check("one hop of four quarter steps", [change for _, change in steps] == [expected] * 4,
                 f"steps {steps}")
    spacing = [later[0] - earlier[0] for earlier, later in zip(steps, steps[1:])]
    checks.check("quarter steps 32 cycles apart", all(gap == 32 for gap in spacing), f"{spacing}")
    toggles = [("bt", time, bit) for time, bit in bit_toggles(coarse)]
    toggles += [("bf", time, bit) for time, bit in bit_toggles(quarter)]
    times = {time - harness.start_ps for _, time, _ in toggles}
    off_edge = [time for time in times if time % PERIOD_PS]
    checks.check("code bits change only on REF's rising edge", not off_edge, f"{len(off_edge)} off-edge changes")
    repeated = len(toggles) - len(set(toggles))
    checks.check("no code bit glitch, one toggle of a bit at an edge and one edge a step",
                 not repeated and len(times) == len(steps),
                 f"{len(toggles)} bit toggles on {len(times)} edges for {len(steps)} steps")
    checks.check("no slip", plant.total_slips == slips, f"{plant.total_slips - slips} slips")
    checks.check("lock held through the hop", not unlocked, f"{len(unlocked)} cycles unlocked")
    checks.check("VCTRL back inside the window", params.vwl < plant.vctrl < params.vwh, f"{plant.vctrl:.4f} V")
    checks.note(f"tuning factor {final:.3f}, band {band_volts * 1e3:.1f} mV, steps at cycles "
                f"{[cycle for cycle, _ in steps]}, VCTRL {plant.vctrl:.4f} V at the end")
    finish(checks)


# ---------------------------------------------------------------- write of N

@cocotb.test()
async def write_n_locked(dut):
    """A write of N from 19.5 to 16 while locked."""
    checks = Checks("write_n_locked")
    plant, params = new_plant("tt", 19.5)
    harness, state = await start(dut, plant, 19.5)
    checks.check("locked at 19.5", state is not None and state["locked"])
    if state is None:
        finish(checks)
        return
    rises = harness.preset_rises
    harness.write(DIVIDER, SWALLOW[16.0])
    await harness.run(4)
    checks.check("lock cleared by the write", not harness.outputs()["locked"])
    state = await harness.run(LOCK_LIMIT, until=lambda state: state["locked"])
    checks.check("one new search", harness.preset_rises - rises == 1, f"{harness.preset_rises - rises}")
    checks.check("N is 16", plant.ratio == 16.0, f"{plant.ratio}")
    check_search(checks, harness, params, 16.0, TEMPS["tt"], state)
    if state is not None:
        await hold_lock(checks, harness)
    finish(checks)


@cocotb.test()
async def write_n_searching(dut):
    """A write of N from 19.5 to 20 in the middle of the search."""
    checks = Checks("write_n_searching")
    plant, params = new_plant("tt", 19.5)
    harness = Harness(dut, plant)
    await harness.reset()
    await harness.run(3000)
    codes = []
    harness.write(DIVIDER, SWALLOW[20.0])
    await harness.run(1502, on_cycle=lambda h, s, c: codes.append(s["code"]))
    # the register and then the sequencer take one edge each
    checks.check("search dropped for the preset wait at code 32", set(codes[3:1500]) == {32},
                 f"codes {sorted(set(codes[3:1500]))}")
    state = await harness.run(LOCK_LIMIT, until=lambda state: state["locked"])
    check_search(checks, harness, params, 20.0, TEMPS["tt"], state)
    finish(checks)


# ---------------------------------------------------------------- rejected writes

PRESET_CYCLES = 1500
SEARCH, CLOSED = 2, 3
NAMES = ["CTRL", "DIVIDER", "PUMP", "LOCK", "DRIFT", "HOLDOFF", "RELOCK", "STATUS", "CODE", "ERROR"]


def register_name(address):
    return NAMES[address] if address < len(NAMES) else f"0x{address:x}"


class Held:
    """Cycles in which an output that must hold moved."""

    def __init__(self, harness, names):
        state = harness.outputs()
        self.values = {name: state[name] for name in names}
        self.moved = []

    def __call__(self, harness, state, cycle):
        moved = [name for name, value in self.values.items() if state[name] != value]
        if moved:
            self.moved.append((harness.cycle_index, moved))


async def reject_every_write(checks, harness, held, state_after, read_back_each):
    """Every out-of-range value of every register, and two values at each read-only
    or unused address, with the error bit read after each write."""
    missed, changed, not_cleared, states = [], [], [], []
    writes = 0
    for address in list(LEGAL) + READ_ONLY:
        values = out_of_range(address) if address in LEGAL else [0x00, 0xff]
        requests = []
        for value in values:
            requests += [("write", address, value), ("read", ERROR)]
            if read_back_each and address in LEGAL:
                requests.append(("read", address))
        requests += ([("read", address)] if address in LEGAL else []) + [("read", ERROR), ("read", STATUS)]
        answers = await harness.access(requests, on_cycle=held)
        writes += len(values)

        # the error bit after each write, then the register and the cleared bit
        for (action, target, *value), answer in zip(requests, answers):
            if action != "read":
                written = value[0] if value else None
            elif target == ERROR and written is not None:
                if answer != 1:
                    missed.append(f"{register_name(address)} 0x{written:02x}")
                written = None
            elif target == address and address in LEGAL and answer != RESET[address]:
                changed.append(f"{register_name(address)} read 0x{answer:02x}")
        if answers[-2] != 0:
            not_cleared.append(register_name(address))
        if answers[-1] >> 6 != state_after:
            states.append(f"{register_name(address)} state {answers[-1] >> 6}")

    checks.check("error bit set by every rejected write", not missed,
                 f"{len(missed)} of {writes} writes left it clear {missed[:8]}")
    checks.check("every register reads back its value from before", not changed, f"{changed[:8]}")
    checks.check("error bit cleared by the read that returned it", not not_cleared, f"{not_cleared}")
    checks.check("state held, read after each register's writes", not states, f"{states}")
    checks.check("outputs held through the writes", not held.moved,
                 f"{len(held.moved)} cycles moved, first {held.moved[:3]}")
    return writes


@cocotb.test()
async def rejected_writes_locked(dut):
    """Every out-of-range value of every register written in lock, then legal writes."""
    checks = Checks("rejected_writes_locked")
    ratio = 19.5
    plant, params = new_plant("tt", ratio)
    harness = await start_locked(dut, checks, plant, ratio, 200)
    if harness is None:
        return
    before = await harness.access([("read", ERROR)])
    checks.check("error bit clear before the writes", before == [0], f"read {before}")
    slips = plant.total_slips
    first = harness.cycle_index
    held = Held(harness, ("locked", "lol", "cal_fail", "code", "s", "icode", "en", "pfd_en", "preset"))
    writes = await reject_every_write(checks, harness, held, CLOSED, read_back_each=True)
    rejected_cycles = harness.cycle_index - first

    # legal writes, each end of every range and back to the reset value
    unlocked = []
    watch = lambda h, state, cycle: unlocked.append(h.cycle_index) if not state["locked"] else None
    requests = [("write", CTRL, RESET[CTRL]), ("read", CTRL)]
    for address in LEGAL:
        if address in (CTRL, DIVIDER):
            continue
        for value in (min(LEGAL[address]), max(LEGAL[address]), RESET[address]):
            requests += [("write", address, value), ("read", address)]
    requests.append(("read", ERROR))
    answers = await harness.access(requests, on_cycle=watch)
    wrong = [f"{register_name(request[1])} 0x{request[2]:02x} read 0x{answer:02x}"
             for request, answer in zip(requests, answers[1:]) if request[0] == "write" and answer != request[2]]
    checks.check("legal writes taken", not wrong, f"{wrong}")
    checks.check("error bit clear after legal writes", answers[-1] == 0, f"read {answers[-1]}")
    checks.check("lock held through the legal writes", not unlocked, f"{len(unlocked)} cycles unlocked")
    checks.check("no slip", plant.total_slips == slips, f"{plant.total_slips - slips} slips")
    checks.note(f"{writes} rejected writes over {rejected_cycles} cycles in lock at N = {ratio:g}, then "
                f"{len(requests) // 2} legal writes, lock held on code {harness.code}")
    finish(checks)


@cocotb.test()
async def rejected_writes_searching(dut):
    """Every out-of-range value of every register written during the search."""
    checks = Checks("rejected_writes_searching")
    ratio = 19.5

    # the same search without writes, for its codes cycle by cycle
    plant, params = new_plant("tt", ratio)
    reference = Harness(dut, plant)
    await reference.reset()
    await reference.run(LOCK_LIMIT, until=lambda state: state["pfd_en"])
    closed = reference.cycle_index
    await reference.run(LOCK_LIMIT, until=lambda state: state["locked"])
    expected = [(entry[0], entry[3]) for entry in reference.history]

    plant, params = new_plant("tt", ratio)
    harness = Harness(dut, plant)
    await harness.reset()
    await harness.run(PRESET_CYCLES + 4)
    before = await harness.access([("read", ERROR), ("read", STATUS)])
    checks.check("searching, error bit clear, before the writes", before[0] == 0 and before[1] >> 6 == SEARCH,
                 f"error {before[0]}, status {before[1]:08b}")
    first = harness.cycle_index
    held = Held(harness, ("locked", "cal_fail", "s", "icode", "en", "pfd_en", "preset"))
    writes = await reject_every_write(checks, harness, held, SEARCH, read_back_each=False)
    span = harness.cycle_index - first
    state = await harness.run(LOCK_LIMIT, until=lambda state: state["locked"])
    check_search(checks, harness, params, ratio, TEMPS["tt"], state)
    codes = [(entry[0], entry[3]) for entry in harness.history]
    differ = next((pair for pair in zip(codes, expected) if pair[0] != pair[1]), None)
    checks.check("codes and lock cycle as in the search without writes", codes == expected,
                 f"{len(codes)} cycles against {len(expected)}, first difference {differ}")
    checks.note(f"{writes} rejected writes over cycles {first} to {first + span} of a search that closed at cycle "
                f"{closed} and locked at cycle {expected[-1][0]}")
    finish(checks)

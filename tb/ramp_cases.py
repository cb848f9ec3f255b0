# ================================================================
# ramp_cases.py  temperature ramps of towrel_ctrl around the plant
# ================================================================

import json
import os
from pathlib import Path

import cocotb

from model.plant import T_REF
from tb.harness import DIVIDER, BenchPlant, Harness, load_plant
from tb.ramp_plants import RAMPS, drift_parameters

LOCK_LIMIT = 20000          # cycles from reset to lock, 400 us
RESET_SWALLOW = 9


def swallow_of(ratio):
    return int(round(2 * (ratio - 15)))


@cocotb.test()
@cocotb.parametrize(name=list(RAMPS))
async def ramp(dut, name):
    """Search and lock at the start temperature, then a linear ramp to the other end and a hold there."""
    plan = json.loads(Path(os.environ["RAMP_PLAN"]).read_text())[name]
    ratio, start, end = plan["ratio"], plan["start"], plan["end"]
    duration = plan["ramp_cycles"] * T_REF
    params = load_plant(plan["corner"])
    if plan["shift"]:
        params = drift_parameters(params, end, plan["shift"])
    plant = BenchPlant(params, ratio, start, vctrl=0.0, code=32)
    harness = Harness(dut, plant)
    record = {"name": name, "locked_at_start": False}

    # search and lock at the start temperature
    await harness.reset()
    if swallow_of(ratio) != RESET_SWALLOW:
        await harness.run(4)
        harness.write(DIVIDER, swallow_of(ratio))
    state = await harness.run(LOCK_LIMIT, until=lambda state: state["locked"])
    if state is not None:
        record.update(locked_at_start=True, start_code=state["code"], lock_time=plant.time)
        trace = {"vctrl": [], "code": [], "slips": [], "locked": []}
        begin = plant.time

        def follow(harness, state, cycle):
            trace["vctrl"].append(cycle.vctrl_mid)
            trace["code"].append(state["code"])
            trace["slips"].append(cycle.slips)
            trace["locked"].append(state["locked"])
            share = min(max((plant.time - begin) / duration, 0.0), 1.0)
            plant.temp = start + (end - start) * share

        await harness.run(plan["run_cycles"], on_cycle=follow)
        record.update(trace)
        record["end_temp"] = plant.temp
    Path(os.environ["RAMP_RESULTS"], f"{name}.json").write_text(json.dumps(record))
    assert state is not None, f"{name}: no lock within {LOCK_LIMIT} cycles at {start:g} C"

#!/usr/bin/env python3
# ================================================================
# ramp_bench.py  temperature ramps of towrel_ctrl around the plant
# ================================================================

import json
import os
import resource
import sys
from pathlib import Path

from model import scenarios
from model.control import Registers
from model.measure import MeasurementError
from model.plant import T_REF
from tb.harness import load_plant
from tb.ramp_measure import held_hops, hop_differences, hop_gaps, holdoff_figures, summary
from tb.ramp_plants import (DIRECTIONS, HOLDOFF_EDGE_SHARE, HOLDOFF_RAMP_CYCLES, HOLDOFF_RUN_CYCLES, RAMP_CYCLES,
                            RAMPS, drift_parameters, drift_shift, static_margin)
from tb.reset_bench import run_cases

ROOT = Path(__file__).resolve().parents[1]
SEED = 20261221
CORNERS = ("tt", "slow", "fast")

# The RTL passes each comparator decision through two synchronizer flops, so
# its code moves two REF cycles after the model's sequencer's, which acts in
# the cycle of the decision. The runs lock at different cycles and their
# VCTRL differs by microvolts, which can move a crossing by one cycle.
LATENCY = 2
TOLERANCE = 1


# ---------------------------------------------------------------- plan

def plan_ramps():
    """Each ramp on the plant with the least static margin for it, the search's code at its start.

    A drift ramp runs on the plant of the specification's ramp of the same N
    and direction. Heating from -40 C it carries VCTRL to VWH at its middle,
    cooling from 105 C to VWL. A hold-off ramp does the same on a shorter
    ramp and reaches the edge later along it.
    """
    plan = {}
    for name, (ratio, direction) in RAMPS.items():
        start, end = DIRECTIONS[direction]
        if name.startswith(("drift", "holdoff")):
            entry = dict(plan[f"spec_n{ratio:g}_{direction}"])
            params = load_plant(entry["corner"])
            entry.pop("static_margins")
            entry["edge"] = params.vwh if direction == "up" else params.vwl
            share = 0.5
            if name.startswith("holdoff"):
                entry.update(ramp_cycles=HOLDOFF_RAMP_CYCLES, run_cycles=HOLDOFF_RUN_CYCLES)
                share = HOLDOFF_EDGE_SHARE
            entry["shift"] = drift_shift(params, entry["model_code"], ratio, start, end, entry["edge"], share)
            plan[name] = entry
            continue
        margins, codes = {}, {}
        for corner in CORNERS:
            params = load_plant(corner)
            codes[corner] = scenarios.searched(params, ratio, start).code
            margins[corner] = static_margin(params, codes[corner], ratio, start, end)
        corner = min(CORNERS, key=margins.get)
        plan[name] = {"corner": corner, "ratio": ratio, "start": start, "end": end, "model_code": codes[corner],
                      "shift": 0.0, "ramp_cycles": RAMP_CYCLES, "run_cycles": RAMP_CYCLES,
                      "static_margins": margins}
    return plan


def model_ramp(params, entry):
    """The model's sequencer through the same search and ramp as the RTL, as scenarios.ramp runs it."""
    start, end = entry["start"], entry["end"]
    plant, sequencer, history = scenarios.cold_start(params, entry["ratio"], start)
    begin = plant.time
    duration = entry["ramp_cycles"] * T_REF
    trace = scenarios.History()
    scenarios.run_cycles(plant, sequencer, entry["run_cycles"], trace,
                         temp=lambda time: start + (end - start) * min(max((time - begin) / duration, 0.0), 1.0))
    # History keeps the code set for the next cycle, the record the code in force
    return {"vctrl": trace.vctrl, "code": [history.code[-1]] + trace.code[:-1], "slips": trace.slips,
            "start_code": history.code[-1]}


# ---------------------------------------------------------------- RTL

def run_rtl(work, plan):
    results = work / "ramps"
    results.mkdir(parents=True, exist_ok=True)
    for old in results.glob("*.json"):
        old.unlink()
    plan_path = work / "plan.json"
    plan_path.write_text(json.dumps(plan, indent=1))

    environment = {"RAMP_PLAN": str(plan_path), "RAMP_RESULTS": str(results)}
    for name, failed in run_cases(work, "tb.ramp_cases", environment, SEED):
        if failed:
            print(f"ramp test {name} failed in cocotb")
    records = {}
    for name in plan:
        path = results / f"{name}.json"
        records[name] = json.loads(path.read_text()) if path.exists() else None
    return records


# ---------------------------------------------------------------- report

def hop_text(found):
    return ", ".join(f"{hop.start}:{''.join('+' if change > 0 else '-' for change in hop.changes)}"
                     for hop in found) or "none"


def compare(name, entry, record):
    """The RTL's record and the model's sequencer on the same drifted plant, and how their hops differ."""
    params = drift_parameters(load_plant(entry["corner"]), entry["end"], entry["shift"])
    model = model_ramp(params, entry)
    expected = summary(model, params.vwl, params.vwh)
    reading = summary(record, params.vwl, params.vwh)
    found = hop_differences(reading["hops"], expected["hops"], LATENCY, TOLERANCE)
    if record["start_code"] != model["start_code"]:
        found.insert(0, f"start code {record['start_code']}, model {model['start_code']}")
    lags = sorted({step - other for ours, theirs in zip(reading["hops"], expected["hops"])
                   for step, other in zip(ours.steps, theirs.steps)})
    print(f"ramp {name}: {entry['corner']} plant with its ring's frequency times exp({entry['shift']:+.3f}) "
          f"at {entry['end']:g} C, {entry['start']:g} to {entry['end']:g} C in {entry['ramp_cycles']} cycles "
          f"of {entry['run_cycles']}, toward {entry['edge']:.4f} V, code {record['start_code']}; "
          f"VCTRL {reading['vctrl_min']:.4f} to {reading['vctrl_max']:.4f} V; "
          f"RTL hops {hop_text(reading['hops'])}; model hops {hop_text(expected['hops'])}; RTL steps "
          f"{lags} cycles after the model's; slips RTL {reading['slips']}, model {expected['slips']}")
    for text in found:
        print(f"  differs: {text}")
    return params, model, expected, reading, found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ramp")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    plan = plan_ramps()
    records = run_rtl(work, plan)
    missing = [name for name, record in records.items() if record is None or not record["locked_at_start"]]
    for name in missing:
        print(f"ramp {name}: not run, the RTL {'saved no record' if records[name] is None else 'never locked'}")

    # ramps of the specification
    margins, hop_count, slip_count = [], 0, 0
    for name, entry in plan.items():
        if not name.startswith("spec") or name in missing:
            continue
        params = load_plant(entry["corner"])
        reading = summary(records[name], params.vwl, params.vwh)
        margins.append(reading["margin"])
        hop_count += len(reading["hops"])
        slip_count += reading["slips"]
        static = ", ".join(f"{corner} {value * 1e3:.1f}" for corner, value in entry["static_margins"].items())
        print(f"ramp {name}: {entry['corner']} plant (static margins {static} mV), {entry['start']:g} to "
              f"{entry['end']:g} C, code {records[name]['start_code']} (model {entry['model_code']}), "
              f"VCTRL {reading['vctrl_min']:.4f} to {reading['vctrl_max']:.4f} V, margin "
              f"{reading['margin'] * 1e3:.1f} mV, hops {hop_text(reading['hops'])}, slips {reading['slips']}")

    # drift ramps against the model's sequencer on the same plant
    differences, drift_hops, drift_slips = 0, [], 0
    for name, entry in plan.items():
        if not name.startswith("drift") or name in missing:
            continue
        _, _, _, reading, found = compare(name, entry, records[name])
        differences += len(found)
        drift_hops.append(len(reading["hops"]))
        drift_slips += reading["slips"]

    # hold-off ramps, where VCTRL is beyond the edge again before the hold-off ends
    registers = Registers()
    holdoff_differences, readings = 0, []
    for name, entry in plan.items():
        if not name.startswith("holdoff") or name in missing:
            continue
        params, model, expected, reading, found = compare(name, entry, records[name])
        holdoff_differences += len(found)
        low, high = params.vwl - params.comparator_offset, params.vwh + params.comparator_offset
        readings.append((reading["hops"], records[name]["vctrl"], low, high, LATENCY))
        for source, hops, vctrl, latency in (("RTL", reading["hops"], records[name]["vctrl"], LATENCY),
                                             ("model", expected["hops"], model["vctrl"], 0)):
            held = held_hops(hops, vctrl, low, high, registers.holdoff_cycles, registers.drift_cycles, latency)
            print(f"  {source}: {hop_gaps(hops) or 'no'} cycles from a hop's last step to the next hop's first, "
                  f"{held} hops held back by the hold-off")
    try:
        holdoff_gap, holdoff_held = holdoff_figures(readings, registers.holdoff_cycles, registers.drift_cycles)
    except MeasurementError as error:
        print(f"hold-off ramps: {error}")
        holdoff_gap = holdoff_held = None

    # a ramp that did not run leaves its figures unprinted
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"ramp bench CPU: {sum(use.ru_utime + use.ru_stime for use in usage) / 60:.2f} min")
    if not any(name.startswith("spec") for name in missing):
        print(f"margin_mv = {min(margins) * 1e3:.2f}")
        print(f"hops = {hop_count}")
        print(f"slips = {slip_count}")
    if not any(name.startswith("drift") for name in missing):
        print(f"drift_differences = {differences}")
        print(f"drift_hops_least = {min(drift_hops)}")
        print(f"drift_slips = {drift_slips}")
    if not any(name.startswith("holdoff") for name in missing):
        print(f"holdoff_differences = {holdoff_differences}")
        if holdoff_gap is not None:
            print(f"holdoff_gap_least = {holdoff_gap}")
            print(f"holdoff_held_least = {holdoff_held}")
    if missing or holdoff_gap is None:
        sys.exit(f"ramp bench: {len(missing)} ramps did not run"
                 + ("" if holdoff_gap is not None else ", and the hold-off ramps gave no figures"))


if __name__ == "__main__":
    main()

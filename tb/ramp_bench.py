#!/usr/bin/env python3
# ================================================================
# ramp_bench.py  temperature ramps of towrel_ctrl around the plant
# ================================================================

import json
import os
import resource
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

from model import scenarios
from model.plant import T_REF
from tb.harness import load_plant
from tb.ramp_measure import hop_differences, summary
from tb.ramp_plants import DIRECTIONS, RAMPS, drift_parameters, drift_shift, static_margin
from tb.reset_bench import RTL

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
    cooling from 105 C to VWL.
    """
    plan = {}
    for name, (ratio, direction) in RAMPS.items():
        start, end = DIRECTIONS[direction]
        if name.startswith("drift"):
            entry = dict(plan[f"spec_n{ratio:g}_{direction}"])
            params = load_plant(entry["corner"])
            entry.pop("static_margins")
            entry["edge"] = params.vwh if direction == "up" else params.vwl
            entry["shift"] = drift_shift(params, entry["model_code"], ratio, start, end, entry["edge"])
            plan[name] = entry
            continue
        margins, codes = {}, {}
        for corner in CORNERS:
            params = load_plant(corner)
            codes[corner] = scenarios.searched(params, ratio, start).code
            margins[corner] = static_margin(params, codes[corner], ratio, start, end)
        corner = min(CORNERS, key=margins.get)
        plan[name] = {"corner": corner, "ratio": ratio, "start": start, "end": end, "model_code": codes[corner],
                      "shift": 0.0, "static_margins": margins}
    return plan


def model_ramp(params, ratio, start, end):
    """The model's sequencer through the same search and ramp as the RTL, as scenarios.ramp runs it."""
    plant, sequencer, history = scenarios.cold_start(params, ratio, start)
    begin = plant.time
    trace = scenarios.History()
    scenarios.run_cycles(plant, sequencer, int(round(scenarios.RAMP_TIME / T_REF)), trace,
                         temp=lambda time: start + (end - start) * min(max((time - begin) / scenarios.RAMP_TIME,
                                                                               0.0), 1.0))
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

    runner = get_runner("icarus")
    runner.build(sources=RTL + [ROOT / "tb" / "ctrl_top.sv"], hdl_toplevel="ctrl_top", build_dir=work / "sim",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    environment = {"RAMP_PLAN": str(plan_path), "RAMP_RESULTS": str(results)}
    xml = runner.test(test_module="tb.ramp_cases", hdl_toplevel="ctrl_top", build_dir=work / "sim",
                      test_dir=work, seed=SEED, extra_env=environment, results_xml=str(work / "results.xml"))
    tests = [test for test in ElementTree.parse(xml).getroot().findall(".//testcase")
             if test.find("skipped") is None]
    for test in tests:
        if test.find("failure") is not None or test.find("error") is not None:
            print(f"ramp test {test.get('name')} failed in cocotb")
    records = {}
    for name in plan:
        path = results / f"{name}.json"
        records[name] = json.loads(path.read_text()) if path.exists() else None
    return records


# ---------------------------------------------------------------- report

def hop_text(found):
    return ", ".join(f"{hop.start}:{''.join('+' if change > 0 else '-' for change in hop.changes)}"
                     for hop in found) or "none"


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
        params = drift_parameters(load_plant(entry["corner"]), entry["end"], entry["shift"])
        model = model_ramp(params, entry["ratio"], entry["start"], entry["end"])
        expected = summary(model, params.vwl, params.vwh)
        reading = summary(records[name], params.vwl, params.vwh)
        found = hop_differences(reading["hops"], expected["hops"], LATENCY, TOLERANCE)
        if records[name]["start_code"] != model["start_code"]:
            found.insert(0, f"start code {records[name]['start_code']}, model {model['start_code']}")
        differences += len(found)
        drift_hops.append(len(reading["hops"]))
        drift_slips += reading["slips"]
        lags = sorted({step - other for ours, theirs in zip(reading["hops"], expected["hops"])
                       for step, other in zip(ours.steps, theirs.steps)})
        print(f"ramp {name}: {entry['corner']} plant with its ring's frequency times exp({entry['shift']:+.3f}) "
              f"at {entry['end']:g} C, toward {entry['edge']:.4f} V, code {records[name]['start_code']}; "
              f"RTL hops {hop_text(reading['hops'])}; model hops {hop_text(expected['hops'])}; RTL steps "
              f"{lags} cycles after the model's; slips RTL {reading['slips']}, model {expected['slips']}")
        for text in found:
            print(f"  differs: {text}")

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
    if missing:
        sys.exit(f"ramp bench: {len(missing)} ramps did not run")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ================================================================
# run_flow.py  towrel_ctrl through the stock OpenROAD flow
# ================================================================

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "towrel_ctrl.sdc"
CORES = 2
TOOLS = ("make", "openroad", "yosys", "klayout")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")

DESIGN_TCL = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
"""

TIMING_TCL = """\
report_worst_slack -max -digits 4 > {work}/slack_{corner}.rpt
report_worst_slack -min -digits 4 >> {work}/slack_{corner}.rpt
report_checks -path_delay min_max -group_path_count 3 -digits 3 > {work}/paths_{corner}.rpt
"""

# FB is timed at its fastest, but runs at REF's rate in lock.
POWER_TCL = """\
create_clock -name fb -period [get_property [get_clocks clk] period] [get_ports fb]
set_propagated_clock [get_clocks fb]
report_power > {work}/power_{corner}.rpt
"""


class FlowError(Exception):
    pass


# ---------------------------------------------------------------- report readers

def worst_slacks(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks in one report")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {value!r}") from None
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack in the report")
        # OpenSTA gives an infinite slack where no path is constrained
        if not math.isfinite(found[kind]) or abs(found[kind]) > 1e3:
            raise FlowError(f"worst {kind} slack {found[kind]} has no constrained path behind it")
    return found["max"], found["min"]


def metric_count(text, key):
    """A violation count from one of the flow's metrics files."""
    # The router writes the antenna counts again at each check, and the
    # last of them is the check of the final routing.
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics file is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"metrics file has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{key} is not a count: {value!r}")
    return value


def drc_items(text):
    """Violations in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout report is not XML: {error}") from None
    if root.tag != "report-database":
        raise FlowError(f"KLayout report starts with <{root.tag}>")
    items = root.find("items")
    if items is None:
        raise FlowError("KLayout report has no item list")
    return len(items.findall("item"))


def total_power_mw(text):
    """Total power in mW from report_power."""
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"power report has {len(totals)} total lines")
    try:
        watts = float(totals[0][3])
    except ValueError:
        raise FlowError(f"total power is not a number: {totals[0][3]!r}") from None
    return watts * 1e3


def design_size(text):
    """Cells without taps and fill, and their area in um2, from the final metrics."""
    names = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
             "finish__design__instance__count__class:tap_cell", "finish__design__instance__area__class:tap_cell")
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics file is not JSON: {error}") from None
    values = []
    for name in names:
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise FlowError(f"final metrics have no {name}")
        values.append(value)
    return int(values[0] - values[2]), values[1] - values[3]


def worst_over_corners(slacks):
    """Least setup and least hold slack over the corners, each from its own corner."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# ---------------------------------------------------------------- runs

def run(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{' '.join(command[:2])} exited {result.returncode}, see {log}\n{tail}")


def flow_variables(make, env, work):
    result = subprocess.run(make + [f"print-{name}" for name in VARIABLES], cwd=work, env=env,
                            capture_output=True, text=True)
    values = dict(re.findall(r"^([A-Z_]+): (.*?)\s*$", result.stdout, re.MULTILINE))
    missing = [name for name in VARIABLES if not values.get(name)]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow does not give {', '.join(missing) or 'its variables'}\n{result.stderr}")
    return values


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # fresh work folders
    work.mkdir(parents=True, exist_ok=True)
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    for old in work.glob("*.rpt"):
        old.unlink()

    # Yosys's abc hangs on a long TMPDIR. The flow's make must not inherit
    # the flags of a make that started signoff (make test runs with -j3 -O),
    # under which the flow stopped at its floorplan with no rule for 2_1_floorplan.sdc.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(NUM_CORES=str(CORES), TMPDIR="/tmp", WORK_HOME=str(work))
    make = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    variables = flow_variables(make, env, work)
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])

    # RTL to GDS, then KLayout's DRC
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(make + ["finish", "drc"], work / "flow.log", work, env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # one corner loaded at a time, on the routed design and its extraction
    sessions = {"slow": (variables["SLOW_LIB_FILES"], TIMING_TCL), "fast": (variables["FAST_LIB_FILES"], TIMING_TCL),
                "typical": (variables["LIB_FILES"].split()[0], POWER_TCL)}
    for corner, (liberty, commands) in sessions.items():
        script = work / f"session_{corner}.tcl"
        script.write_text((DESIGN_TCL + commands).format(liberty=liberty, results=results, sdc=SDC, work=work,
                                                         corner=corner))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work / f"session_{corner}.log", work, env)
    slacks = {corner: worst_slacks(read(work / f"slack_{corner}.rpt")) for corner in ("slow", "fast")}
    power = total_power_mw(read(work / "power_typical.rpt"))

    # violations
    route_metrics = read(logs / "5_2_route.json")
    routing = metric_count(route_metrics, "detailedroute__route__drc_errors")
    antenna = metric_count(route_metrics, "detailedroute__antenna__violating__nets")
    drc = drc_items(read(reports / "6_drc.lyrdb"))
    cells, area = design_size(read(logs / "6_report.json"))

    print(f"flow: {cells} cells and {area:.0f} um2 without taps and fill, "
          f"{wall:.0f} s wall and {cpu:.0f} s CPU on {CORES} cores")
    for corner, (setup, hold) in slacks.items():
        print(f"flow: at {corner}, setup slack {setup:.3f} ns and hold slack {hold:.3f} ns")
    print(f"flow: {routing} routing, {drc} KLayout DRC and {antenna} antenna violations")
    print("flow: KLayout DRC by the platform's deck, which checks the back-end layers from li up and the grid, with its front-end rules off")
    print(f"flow: {power:.2f} mW at typical with FB at REF's rate, vectorless at OpenSTA's default activity")
    print("flow: LVS not run, as the flow's make lvs fails as installed")
    setup, hold = worst_over_corners(slacks)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {routing + drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")

#!/usr/bin/env python3
# ================================================================
# logic_bench.py  towrel_ctrl in Icarus around the model's plant
# ================================================================

import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

import reset_bench

ROOT = Path(__file__).resolve().parents[1]
SEED = 20261221


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    results = work / "cases"
    results.mkdir(parents=True, exist_ok=True)
    for old in results.glob("*.json"):
        old.unlink()
    selected = sys.argv[1:] or None
    reset_bench.run(work / "reset")

    # build and run
    runner = get_runner("icarus")
    runner.build(sources=reset_bench.RTL + [ROOT / "tb" / "ctrl_top.sv"], hdl_toplevel="ctrl_top",
                 build_dir=work / "sim", build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    sys.path.insert(0, str(ROOT))
    environment = {"LOGIC_RESULTS": str(results)}
    xml = runner.test(test_module="tb.ctrl_cases", hdl_toplevel="ctrl_top", build_dir=work / "sim",
                      test_dir=work, testcase=selected, seed=SEED, extra_env=environment,
                      results_xml=str(work / "results.xml"))

    # every test that cocotb ran, and the checks that each one saved
    tests = [test for test in ElementTree.parse(xml).getroot().findall(".//testcase")
             if test.find("skipped") is None]
    if not tests:
        sys.exit("logic bench: cocotb ran no test")
    records = [json.loads(path.read_text()) for path in sorted(results.glob("*.json"), key=lambda path: path.stat().st_mtime)]
    crashed = len(tests) - len(records)
    failures = max(crashed, 0)
    for record in records:
        failed = [result for result in record["results"] if not result["passed"]]
        failures += len(failed)
        verdict = "pass" if not failed else f"{len(failed)} of {len(record['results'])} checks failed"
        print(f"logic case {record['name']}: {verdict}")
        for result in record["results"]:
            mark = "ok  " if result["passed"] else "FAIL"
            print(f"  {mark} {result['label']}" + (f" ({result['detail']})" if result["detail"] else ""))
        for note in record["notes"]:
            print(f"  note {note}")
    for test in tests:
        if test.find("failure") is not None or test.find("error") is not None:
            print(f"logic test {test.get('name')} failed in cocotb")
    if crashed:
        print(f"logic bench: {crashed} cases saved no checks")
    finished = len(records)

    print(f"failures = {failures}")
    print(f"cases = {finished}")


if __name__ == "__main__":
    main()

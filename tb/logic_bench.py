#!/usr/bin/env python3
# ================================================================
# logic_bench.py  towrel_ctrl in Icarus around the model's plant
# ================================================================

import json
import os
import sys
from pathlib import Path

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
    sys.path.insert(0, str(ROOT))
    tests = reset_bench.run_cases(work, "tb.ctrl_cases", {"LOGIC_RESULTS": str(results)}, SEED, selected)
    if not tests:
        sys.exit("logic bench: cocotb ran no test")

    # every test that cocotb ran, and the checks that each one saved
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
    for name, failed in tests:
        if failed:
            print(f"logic test {name} failed in cocotb")
    if crashed:
        print(f"logic bench: {crashed} cases saved no checks")
    finished = len(records)

    print(f"failures = {failures}")
    print(f"cases = {finished}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ================================================================
# reset_bench.py  towrel_ctrl in Icarus: reset test and cocotb runs
# ================================================================

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("towrel_ctrl*.sv"))


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image), *map(str, RTL),
                    str(ROOT / "tb" / "reset_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work, check=True)
    print(result.stdout, end="")
    found = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        sys.exit("reset test: no count of unknown outputs")


def run_cases(work, module, environment, seed, testcase=None):
    """Build towrel_ctrl under tb/ctrl_top.sv and run the cocotb tests of
    module; each test that ran, by name, and whether cocotb failed it."""
    runner = get_runner("icarus")
    runner.build(sources=RTL + [ROOT / "tb" / "ctrl_top.sv"], hdl_toplevel="ctrl_top", build_dir=work / "sim",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    xml = runner.test(test_module=module, hdl_toplevel="ctrl_top", build_dir=work / "sim", test_dir=work,
                      testcase=testcase, seed=seed, extra_env=environment, results_xml=str(work / "results.xml"))
    tests = [test for test in ElementTree.parse(xml).getroot().findall(".//testcase")
             if test.find("skipped") is None]
    return [(test.get("name"), test.find("failure") is not None or test.find("error") is not None)
            for test in tests]


def main():
    run(Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve())


if __name__ == "__main__":
    main()

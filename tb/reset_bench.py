#!/usr/bin/env python3
# ================================================================
# reset_bench.py  reset test of towrel_ctrl in Icarus
# ================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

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


def main():
    run(Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve())


if __name__ == "__main__":
    main()

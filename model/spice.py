# ================================================================
# spice.py  ngspice runs inside a sign-off command bench
# ================================================================

import os
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice runs of one bench at a time, each on one thread
JOBS = int(os.environ.get("TOWREL_JOBS", "4"))
_slots = threading.BoundedSemaphore(JOBS)


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    header: str
    netlist: str
    folder: Path


def signoff_corner(program):
    """The corner that the sign-off tool hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP")
    missing = [name for name in names if name not in os.environ]
    if missing:
        sys.exit(f"{program}: {', '.join(missing)} not set; run it through signoff")
    return Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                  temp=float(os.environ["SIGNOFF_TEMP"]), header=os.environ["SIGNOFF_HEADER"],
                  netlist=os.environ["SIGNOFF_NETLIST"], folder=Path(os.environ["SIGNOFF_DIR"]))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck_text, folder, name):
    """Run one deck in batch mode and return the CPU seconds it took.

    A non-zero exit or an error line in the log raises RuntimeError.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck_text)
    log_path = folder / f"{name}.log"
    with _slots, open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    used = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise RuntimeError(f"ngspice exited {process.returncode}; see {log_path}")
    text = log_path.read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "doAnalyses", "aborted"):
        if marker in text:
            raise RuntimeError(f"ngspice reported '{marker}'; see {log_path}")
    return used, text


def together(*calls):
    """Run the calls on threads, at most JOBS ngspice runs at once, and
    return their results in order; the first error is raised."""
    with ThreadPoolExecutor(max_workers=max(len(calls), 1)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]

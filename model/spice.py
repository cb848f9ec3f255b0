# ================================================================
# spice.py  ngspice runs inside a sign-off command bench
# ================================================================

import os
import resource
import subprocess
import sys
import threading
from contextlib import contextmanager
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice runs of one bench at a time, each on one thread; beyond the
# first, each waits for an idle core (_slot), so the cap matters only
# where the machine is otherwise idle, as in signoff's faults
CORES = os.cpu_count() or 1
JOBS = int(os.environ.get("TOWREL_JOBS", str(CORES)))
_running = 0
_reserved = [1]                  # runs that start whatever the machine's load
_turn = threading.Condition()
_ngspice_cpu = [0.0]
# every deck that this process ran, for the plant's record of what it read
DECKS = []

# batch control of every deck
BATCH = "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"])
QUIT = "\n".join(["quit", ".endc", ".end"])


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


def ngspice_cpu():
    """CPU seconds of every ngspice run of this process so far."""
    with _turn:
        return _ngspice_cpu[0]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def idle_cores():
    """Cores that no runnable thread holds at this moment."""
    with open("/proc/loadavg") as handle:
        runnable = int(handle.read().split()[3].split("/")[0])
    return CORES - (runnable - 1)


def reserve(runs):
    """Let this bench keep up to runs ngspice runs going whatever the
    machine's load, for a bench whose chain of runs is the longest in CI."""
    with _turn:
        _reserved[0] = max(1, min(runs, JOBS))


@contextmanager
def _slot():
    """A bench's reserved runs (one, unless reserve says more) always
    start; another starts beside them only while the machine has an idle
    core, so that the benches that signoff runs side by side never share a
    core because of it. Which runs overlap changes the CPU time only, never
    a result."""
    global _running
    with _turn:
        while _running >= _reserved[0] and (_running >= JOBS or idle_cores() < 1):
            _turn.wait(timeout=2.0)
        _running += 1
    try:
        yield
    finally:
        with _turn:
            _running -= 1
            _turn.notify_all()


def run_ngspice(deck_text, folder, name):
    """Run one deck in batch mode and return the CPU seconds it took.

    A non-zero exit or an error line in the log raises RuntimeError.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.spice"
    deck_path.write_text(deck_text)
    with _turn:
        DECKS.append(deck_path)
    log_path = folder / f"{name}.log"
    with _slot(), open(log_path, "w") as log:
        # line-buffered, so that a message on stderr never lands inside an echoed line
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    used = usage.ru_utime + usage.ru_stime
    with _turn:
        _ngspice_cpu[0] += used
        with open(folder / "ngspice_cpu.txt", "a") as books:
            books.write(f"{name} {used:.2f}\n")
    if process.returncode != 0:
        raise RuntimeError(f"ngspice exited {process.returncode}; see {log_path}")
    text = log_path.read_text(errors="replace")
    marker = log_error(text)
    if marker:
        raise RuntimeError(f"ngspice reported '{marker}'; see {log_path}")
    return used, text


def log_error(text):
    """The first error marker in an ngspice log, or None.

    The notices of a transient paused by a stop condition are not errors.
    The first pause of a transient that followed gmin stepping is reported
    with the stale message of that stepping, so any doAnalyses line right
    after a stop condition is taken as the pause.
    """
    kept, paused = [], False
    for line in text.splitlines():
        if (paused and line.startswith("doAnalyses:")) or "simulation interrupted" in line:
            continue
        if line.strip():
            paused = "condition met: stop" in line
        kept.append(line)
    kept = "\n".join(kept)
    for marker in ("Error", "error:", "Timestep too small", "doAnalyses", "aborted"):
        if marker in kept:
            return marker
    return None


def together(*calls):
    """Run the calls on threads, at most JOBS ngspice runs at once, and
    return their results in order; the first error is raised."""
    with ThreadPoolExecutor(max_workers=max(len(calls), 1)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]

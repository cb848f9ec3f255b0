# ================================================================
# prescaler_bench.py  prescaler and buffer benches on their decks
# ================================================================
"""Prescaler and buffer benches as sign-off command benches.

A nominal run takes the top speed and the MC timing from
benches/prescaler.spice, whose stand-in phases reach frequencies that the
ring cannot. A mismatch run takes the period modulation and the skews
from benches/prescaler_ring.spice, clocked by the ring itself. Each deck
holds one clock chain, because ngspice evaluates an idle chain at every
time step (doc/failures/prescaler-bench-run-time.md).

As the buffer bench (argument "buffer") it always runs the ring deck and
prints obuf's figures from the same transient, without their prefix. At
the slow corner the buffer's mismatch samples are the prescaler's samples
at 105 C, the same deck with the same header and cells, so within one
sign-off run the deck runs once and the second bench reads its log
(shared_run).
"""

import fcntl
import hashlib
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.spice import ROOT, run_ngspice, signoff_corner

BENCHES = ROOT / "benches"
NOMINAL_DECK = BENCHES / "prescaler.spice"
RING_DECK = BENCHES / "prescaler_ring.spice"

SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^[A-Za-z_]\w* = [-+0-9.eE]+$")
BUFFER_PREFIX = "buffer_"
MODES = ("prescaler", "buffer")
BUFFER_ROWS = ("slew_ps", "duty_pct")


def has_mismatch(header_text):
    """Whether the header switches device mismatch on; it must say either way."""
    values = SWITCH.findall(header_text)
    if not values:
        sys.exit("prescaler_bench: the header sets no MC_MM_SWITCH")
    return float(values[-1]) > 0.5


def run_deck(bench, header, netlist):
    """The bench deck with the corner's header and netlist in front.

    An included schematic of a block that the netlist already defines is
    dropped, so that a listed block is simulated as signoff supplies it
    (extracted where it is drawn) and any other from its schematic.
    """
    defined = {name.lower() for name in SUBCKT.findall(Path(netlist).read_text())}
    title, *body = bench.read_text().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    for line in body:
        match = INCLUDE.match(line)
        if match:
            path = (bench.parent / match.group(1)).resolve()
            if path.parent == ROOT / "circuits" and path.stem.lower() in defined:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def bench_mode(arguments):
    """The bench that the command line names, the prescaler by default."""
    if len(arguments) > 1:
        sys.exit(f"prescaler_bench: one argument at most, got {' '.join(arguments)}")
    mode = arguments[0] if arguments else "prescaler"
    if mode not in MODES:
        sys.exit(f"prescaler_bench: unknown bench '{mode}', expected one of {', '.join(MODES)}")
    return mode


def figures(log, mode):
    """The figure lines of one bench from a ring or stand-in deck's log."""
    lines = []
    for line in log.splitlines():
        line = line.strip()
        if not FIGURE.match(line):
            continue
        if line.startswith(BUFFER_PREFIX):
            if mode == "buffer":
                lines.append(line[len(BUFFER_PREFIX):])
        elif mode == "prescaler":
            lines.append(line)
    return lines


def run_key(deck, header, netlist):
    """What a run's result depends on: the deck below its include lines,
    every project file that it includes, and the header's and netlist's
    text below their title comments, which name the bench and the run."""
    digest = hashlib.sha256()
    body = deck.splitlines()[3:]
    digest.update("\n".join(body).encode())
    for line in body:
        match = INCLUDE.match(line)
        if match:
            digest.update(Path(match.group(1)).read_bytes())
    for path in (header, netlist):
        digest.update("\n".join(Path(path).read_text().splitlines()[1:]).encode())
    return digest.hexdigest()


def shared_run(deck, corner, name):
    """ngspice's CPU seconds and log for the deck, run once within a
    sign-off run. The runs of one sign-off run share its folder
    (SIGNOFF_DIR's third parent), which signoff empties first, so a log is
    never taken from another run or tree."""
    store = corner.folder.parents[2] / "shared_runs" / run_key(deck, corner.header, corner.netlist)[:20]
    store.mkdir(parents=True, exist_ok=True)
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "run.log").exists():
            source = (store / "source").read_text()
            print(f"prescaler_bench: the same deck, header and cells ran in {source}; its log is read")
            return 0.0, (store / "run.log").read_text()
        cpu, log = run_ngspice(deck, corner.folder, name)
        (store / "run.log").write_text(log)
        (store / "source").write_text(str(corner.folder))
        return cpu, log


def main():
    mode = bench_mode(sys.argv[1:])
    corner = signoff_corner("prescaler_bench")
    mismatch = has_mismatch(Path(corner.header).read_text())
    bench = RING_DECK if mismatch or mode == "buffer" else NOMINAL_DECK
    deck = run_deck(bench, corner.header, corner.netlist)
    cpu, log = shared_run(deck, corner, bench.stem) if mismatch else run_ngspice(deck, corner.folder, bench.stem)
    lines = figures(log, mode)
    for line in lines:
        print(line)
    print(f"cpu_min = {cpu / 60:.3f}")
    if mode == "buffer":
        missing = [name for name in BUFFER_ROWS if not any(line.startswith(f"{name} = ") for line in lines)]
        if missing:
            sys.exit(f"prescaler_bench: the ring deck printed no {', '.join(missing)}")


if __name__ == "__main__":
    main()

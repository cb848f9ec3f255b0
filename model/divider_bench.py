# ================================================================
# divider_bench.py  divider bench on stand-in and ring clocks
# ================================================================
"""Divider bench as a sign-off command bench.

benches/divider.spice sweeps every S from 2 to 10 at its own output
frequency on stand-in clocks, and benches/divider_ring.spice runs S = 2, 9
and 10 on CK and CKB from ckgen and the ring at the codes that its own
band search finds. Each deck holds one clock chain, because ngspice
evaluates an idle chain at every time step, so the ring's chain is
simulated only in the three runs that need it. The row figures take both
kinds of run.
"""

import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.prescaler_bench import run_deck
from model.spice import ROOT, run_ngspice, signoff_corner, together

BENCHES = ROOT / "benches"
SWEEP_DECK = BENCHES / "divider.spice"
RING_DECK = BENCHES / "divider_ring.spice"

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")


def figures(log):
    """Every "name = number" line of an ngspice log."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def combine(sweep, ring):
    """Each deck's figures under its prefix, and the row figures over both.

    A row figure is given only when both decks printed it, so that a deck
    that stopped short leaves the row without a figure.
    """
    result = {f"sweep_{name}": value for name, value in sweep.items()}
    result.update({f"ring_{name}": value for name, value in ring.items()})
    if "errors" in sweep and "errors" in ring:
        result["errors"] = sweep["errors"] + ring["errors"]
    if "margin_min_ps" in sweep and "margin_min_ps" in ring:
        result["margin_min_ps"] = min(sweep["margin_min_ps"], ring["margin_min_ps"])
    return result


def main():
    corner = signoff_corner("divider_bench")

    def run(bench):
        deck = run_deck(bench, corner.header, corner.netlist)
        return run_ngspice(deck, corner.folder, bench.stem)

    (sweep_cpu, sweep_log), (ring_cpu, ring_log) = together(lambda: run(SWEEP_DECK),
                                                            lambda: run(RING_DECK))
    for name, value in combine(figures(sweep_log), figures(ring_log)).items():
        print(f"{name} = {value:.6g}")
    print(f"sweep_cpu_s = {sweep_cpu:.1f}")
    print(f"ring_cpu_s = {ring_cpu:.1f}")
    print(f"cpu_min = {(sweep_cpu + ring_cpu) / 60:.3f}")


if __name__ == "__main__":
    main()

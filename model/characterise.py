#!/usr/bin/env python3
# ================================================================
# characterise.py  the plant of one corner from its block runs
# ================================================================
"""The model's plant from block simulations of the corner: the ring's
tuning bank, the pump, the filter, the band settling, the prescaler's
period modulation and the regulator. The model bench builds its plant
here, and so does the plant bench (`python3 model/characterise.py`, run by
`make cases` through signoff/cases.toml), which writes the same plant with
a record of every project file that the characterisation read: the Python
modules it ran, the files it opened, and every deck that ngspice ran with
what those include. The logic's and ramps' test plants in tests/cases are
written from that record by model/cases.py.
"""

import os

# one thread each, because signoff runs a bench per core
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import json  # noqa: E402
import re  # noqa: E402
import resource  # noqa: E402
import sys  # noqa: E402
from functools import partial  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, measure, spice  # noqa: E402
from model.cases import digest_of  # noqa: E402
from model.measure import MeasurementError  # noqa: E402
from model.plant import T_REF, PlantParameters, tables_from_tuning  # noqa: E402
from model.spice import ROOT, children_cpu, ngspice_cpu, signoff_corner, together  # noqa: E402

RATIOS = tuple(16 + 0.5 * step for step in range(9))
VOLTAGE_GRID = 2.5e-3

# The corners' headers come from the corner table of the locked limits
# file; the cells' netlist from each cell's schematic, or, for a drawn cell,
# from the extraction of the layout that its script draws.
CORNER_TABLE = "signoff/towrel.limits.toml"
LAYOUT_SCRIPTS = {"bddr": "layout/bddr.py"}
# the plant's writer, which runs after the characterisation
WRITER = "model/cases.py"


class Books:
    """CPU seconds of every simulation, by what it measured."""

    def __init__(self):
        self.cpu = {}

    def add(self, name, seconds):
        self.cpu[name] = self.cpu.get(name, 0.0) + seconds

    def figures(self):
        """Each part's ngspice CPU, the noise runs', the model's own Python
        with its worker processes, and their sum."""
        own = {f"cpu_{name}_min": seconds / 60 for name, seconds in self.cpu.items()}
        simulated = ngspice_cpu()
        if simulated - sum(self.cpu.values()) > 1.0:
            own["cpu_noise_min"] = (simulated - sum(self.cpu.values())) / 60
        usage = resource.getrusage(resource.RUSAGE_SELF)
        python = usage.ru_utime + usage.ru_stime + children_cpu() - simulated
        own["cpu_python_min"] = python / 60
        own["cpu_min"] = (simulated + python) / 60
        return own


def characterise(corner, temps, books, settling=True, modulation=True, tuning=None):
    """Block runs at the corner, side by side, and the plant built from them."""
    vpreset = blocks.VPRESET_RATIO * corner.vdd
    targets = (RATIOS[0] / T_REF, RATIOS[-1] / T_REF)
    calls = {"tuning": tuning or partial(blocks.measure_tuning_bank, corner, temps, targets),
             "pump": partial(blocks.measure_pump, corner, blocks.ICODE_RESET, vpreset),
             "filter": partial(blocks.measure_filter, corner)}
    if settling:
        calls["settling"] = partial(blocks.measure_settling, corner)
    if modulation:
        calls["modulation"] = partial(blocks.measure_modulation, corner)
    results = dict(zip(calls, together(*calls.values())))
    for name, result in results.items():
        books.add(name, result[-1])
    tuning, pump, loop_filter = results["tuning"][0], results["pump"][0], results["filter"][0]

    nearest = min(tuning.temps, key=lambda temp: abs(temp - corner.temp))
    regulator, cpu = blocks.measure_regulator(corner, vpreset, tuning.ring_current[nearest])
    books.add("regulator", cpu)

    # Left unmeasured, a band settles in 0.5 ns, far inside the search's
    # 160-cycle hold, and the prescaler has no period modulation.
    band_tau, band_step, pm = 0.5e-9, None, 0.0
    if settling:
        settle, band_step, _ = results["settling"]
        band_tau = max(settle / np.log(10), 1e-12)
    if modulation:
        pm = results["modulation"][0]

    voltages = np.arange(0.0, corner.vdd + VOLTAGE_GRID / 2, VOLTAGE_GRID)
    params = PlantParameters(
        vdd=corner.vdd, temps=[float(temp) for temp in tuning.temps], voltages=voltages.tolist(),
        log_frequency=tables_from_tuning(tuning, voltages, tuning.temps),
        pump_up=pump.up, pump_down=pump.down, pump_offset_charge=pump.offset_charge, pump_reset=pump.reset,
        r=loop_filter.r, c1=loop_filter.c1, c2=loop_filter.c2,
        preset_resistance=loop_filter.preset_resistance, vpreset=loop_filter.vpreset,
        vwh=loop_filter.vwh, vwl=loop_filter.vwl, regulator_pole=regulator.pole,
        band_tau=band_tau, modulation=pm,
        notes={"corner": corner.name, "vdd": corner.vdd, "icode": pump.icode,
               "measured_bands": list(tuning.measured_bands),
               "ring_current_a": {str(temp): value for temp, value in tuning.ring_current.items()}})
    measured = {
        "icp_up_ua": pump.up * 1e6, "icp_down_ua": pump.down * 1e6, "pump_mismatch_pct": pump.mismatch_pct,
        "pump_reset_ps": pump.reset * 1e12, "pump_offset_fc": pump.offset_charge * 1e15,
        "r_kohm": loop_filter.r / 1e3, "c1_pf": loop_filter.c1 * 1e12, "c2_pf": loop_filter.c2 * 1e12,
        "preset_kohm": loop_filter.preset_resistance / 1e3, "vpreset_v": loop_filter.vpreset,
        "regulator_pole_mhz": regulator.pole / 1e6,
    }
    if settling:
        measured["band_settle_ps"] = band_tau * np.log(10) * 1e12
        measured["band_step_pct"] = band_step * 100
    if modulation:
        measured["modulation_ps"] = pm * 1e12
    return params, measured


def model_plant(corner, books):
    """The model bench's plant: every block run at both temperature ends."""
    return characterise(corner, sorted(set(blocks.TEMPERATURE_ENDS)), books)


# ---------------------------------------------------------------- what was read

def _project_path(path):
    """path relative to the project's root, or None outside it."""
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return None


CELL_HEADER = re.compile(r"^\* (\w+)(, extracted by Magic)?$")
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(\S+)", re.IGNORECASE)


def deck_reads(deck, corner, found):
    """Project files that a deck reads through its includes, followed into
    the included files; a build file stands for what made it."""
    pending, seen = [Path(deck)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        relative = _project_path(path)
        if relative is None:
            continue            # the kit's models, outside the project
        text = path.read_text(errors="replace")
        if relative.startswith("build/") and (path.name.startswith("header_") or path == Path(corner.header)):
            found.add(CORNER_TABLE)
        elif relative.startswith("build/"):
            cells = [CELL_HEADER.match(line) for line in text.splitlines()]
            for match in filter(None, cells):
                name, extracted = match.groups()
                if extracted:
                    if name not in LAYOUT_SCRIPTS:
                        raise MeasurementError(f"{path}: {name} is extracted from a layout with no known script")
                    found.add(LAYOUT_SCRIPTS[name])
                else:
                    source = f"circuits/{name}.spice"
                    if not (ROOT / source).exists():
                        raise MeasurementError(f"{path}: cell {name} has no schematic {source}")
                    found.add(source)
        elif path != Path(deck):
            found.add(relative)
        for line in text.splitlines():
            match = INCLUDE.match(line)
            if match:
                included = Path(match.group(1).strip("'\""))
                pending.append(included if included.is_absolute() else path.parent / included)
    return found


def _own(relative):
    """A project source, not the environment, a build output or byte code."""
    return (relative is not None and not relative.startswith(("build/", ".venv/", ".git/"))
            and "__pycache__" not in relative)


def project_reads(corner, opened):
    """Every project file that this run read, with its SHA-256 digest.

    A build file counts as the files it was made from (deck_reads); the
    kit and the tools lie outside the project and are not digested."""
    found = {WRITER}
    for module in list(sys.modules.values()):
        relative = _project_path(getattr(module, "__file__", None) or "/")
        if _own(relative):
            found.add(relative)
    for path in opened:
        relative = _project_path(path)
        if _own(relative) and (ROOT / relative).is_file():
            found.add(relative)
    for deck in list(spice.DECKS):
        deck_reads(deck, corner, found)
    return {name: digest_of((ROOT / name).read_bytes()) for name in sorted(found)}


def watch_opens():
    """Paths that this process opens from now on, on any thread."""
    opened = set()

    def hook(event, args):
        if event == "open" and isinstance(args[0], (str, bytes, os.PathLike)):
            opened.add(os.fsdecode(args[0]))

    sys.addaudithook(hook)
    return opened


# ---------------------------------------------------------------- plant bench

def main():
    opened = watch_opens()
    corner = signoff_corner("characterise")
    books = Books()
    try:
        params, measured = model_plant(corner, books)
    except (RuntimeError, MeasurementError, ValueError) as error:
        sys.exit(f"characterise: {error}")
    (corner.folder / "plant.json").write_text(json.dumps(params.to_dict()))
    reads = project_reads(corner, opened)
    (corner.folder / "reads.json").write_text(json.dumps(reads, indent=1) + "\n")
    print(f"characterise: {len(reads)} project files read, {len(spice.DECKS)} decks run", flush=True)
    for name, value in {**measured, **books.figures()}.items():
        print(measure.format_figure(name, float(value)))


if __name__ == "__main__":
    main()

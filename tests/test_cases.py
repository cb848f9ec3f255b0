# ================================================================
# test_cases.py  the model's plant at each measured corner
# ================================================================

import json
import re
from pathlib import Path

import pytest

from model import cases, scenarios
from model.plant import PlantParameters

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "slow", "fast")
WINDOW_EDGE = 0.100          # V from VPRESET that the band search must reach


# files that every characterisation reads, so that a record without them
# cannot be the plant bench's
ALWAYS_READ = ("circuits/ring.spice", "circuits/cp.spice", "circuits/lf.spice", "benches/stimulus.spice",
               "model/characterise.py", "model/blocks.py", "model/plant.py", "layout/bddr.py",
               "signoff/towrel.limits.toml")


def plant_of(corner):
    path = CASES / f"plant_{corner}.json"
    if not path.exists():
        pytest.fail(f"{path.name} is missing; make cases writes it from the model bench's runs")
    return PlantParameters.from_dict(json.loads(path.read_text()))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("ratio", (16.0, 20.0))
def test_search_places_the_lock_point_near_the_preset(corner, ratio):
    params = plant_of(corner)
    for temp in params.temps:
        search = scenarios.searched(params, ratio, temp)
        assert not search.cal_fail
        assert abs(search.offset) < WINDOW_EDGE, f"{corner} at {temp:g} C"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("ratio", (16.0, 20.0))
def test_cold_start_locks(corner, ratio):
    params = plant_of(corner)
    for temp in params.temps:
        _, sequencer, _ = scenarios.cold_start(params, ratio, temp)
        assert sequencer.status.locked
        assert sequencer.status.lock_time < 200e-6


def test_cases_leave_out_the_fault_runs(tmp_path):
    from model import cases
    good = tmp_path / "towrel" / "spec" / "model" / "tt" / "plant.json"
    fault = tmp_path / "towrel" / "faults" / "zero_resistor_third" / "run" / "spec" / "model" / "tt" / "plant.json"
    for path in (good, fault):
        path.parent.mkdir(parents=True)
        path.write_text("{}")
    assert cases.newest(tmp_path, "**/model/tt/plant.json") == good
    with pytest.raises(SystemExit):
        cases.newest(tmp_path, "**/model/slow/plant.json")


@pytest.mark.parametrize("corner", CORNERS)
def test_plant_is_made_from_this_design(corner):
    """A plant whose characterisation read a file that has changed since
    stands for another design: make cases writes it anew."""
    path = CASES / f"plant_{corner}.json"
    record = json.loads(path.read_text())["notes"].get("made_from")
    assert record, f"{path.name} names no commit and carries no digest; make cases writes them"
    assert re.fullmatch(r"[0-9a-f]{40}", record["commit"]), record["commit"]
    missing = [name for name in ALWAYS_READ if name not in record["files"]]
    assert not missing, f"{path.name}'s record lacks {', '.join(missing)}"
    changed = cases.changed_files(record["files"])
    assert not changed, (f"{path.name} was made from commit {record['commit'][:7]}; since then these files that "
                         f"its characterisation read differ: {', '.join(changed)}; run make cases")


def test_changed_files_names_each_changed_or_missing_file(tmp_path):
    (tmp_path / "circuits").mkdir()
    kept, edited, removed = (tmp_path / "circuits" / name for name in ("a.spice", "b.spice", "c.spice"))
    for path in (kept, edited, removed):
        path.write_text(f"* {path.name}\n")
    files = {f"circuits/{path.name}": cases.digest_of(path.read_bytes()) for path in (kept, edited, removed)}
    assert cases.changed_files(files, tmp_path) == []
    edited.write_text("* b.spice, resized\n")
    removed.unlink()
    assert cases.changed_files(files, tmp_path) == ["circuits/b.spice (changed)", "circuits/c.spice (missing)"]

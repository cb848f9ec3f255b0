# ================================================================
# test_cases.py  the model's plant at each measured corner
# ================================================================

import json
from pathlib import Path

import pytest

from model import scenarios
from model.plant import PlantParameters

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "slow", "fast")
WINDOW_EDGE = 0.100          # V from VPRESET that the band search must reach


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

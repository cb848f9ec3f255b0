# ================================================================
# test_prescaler_bench.py  deck choice and assembly of the prescaler bench
# ================================================================

import pytest

from model import prescaler_bench
from model.spice import ROOT


def test_mismatch_switch_read_from_header():
    assert prescaler_bench.has_mismatch(".param MC_MM_SWITCH=1\n")
    assert not prescaler_bench.has_mismatch(".param MC_MM_SWITCH=0\n")
    assert prescaler_bench.has_mismatch(".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n")


def test_header_without_switch_stops_the_bench():
    with pytest.raises(SystemExit):
        prescaler_bench.has_mismatch(".param vdd=1.8\n")


def test_listed_blocks_come_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ckgen CKP CKN CK CKB VDD VSS\n.ends\n"
                       ".subckt bddr CK CKB MC PCK VDD VSS\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n")
    deck = prescaler_bench.run_deck(prescaler_bench.RING_DECK, header, netlist)
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]

    assert includes[:2] == [str(header), str(netlist)]
    assert str(ROOT / "circuits" / "ckgen.spice") not in includes
    assert str(ROOT / "circuits" / "ring.spice") in includes
    assert str(ROOT / "circuits" / "obuf.spice") in includes
    assert str(ROOT / "benches" / "stimulus.spice") in includes
    assert deck.splitlines()[0] == prescaler_bench.RING_DECK.read_text().splitlines()[0]


def test_both_decks_print_their_rows_figures():
    nominal = prescaler_bench.NOMINAL_DECK.read_text()
    ring = prescaler_bench.RING_DECK.read_text()
    for figure in ("fmax_ghz", "mc_ratio"):
        assert f'echo "{figure} = ' in nominal
    for figure in ("pm_ps", "ck_skew_ps", "ring_skew_ps"):
        assert f'echo "{figure} = ' in ring


def test_ring_deck_prints_the_buffer_rows_figures():
    ring = prescaler_bench.RING_DECK.read_text()
    for figure in ("buffer_slew_ps", "buffer_duty_pct"):
        assert f'echo "{figure} = ' in ring


LOG = """Circuit: prescaler_ring
pm_800_ps = 3.5
buffer_duty_800_pct = 49.1
ta                  =  8.732407e-09
pm_ps = 4.25
buffer_slew_ps = 120.5
buffer_duty_pct = 48.7
ck_skew_ps = 2
"""


def test_prescaler_takes_no_buffer_figure():
    assert prescaler_bench.figures(LOG, "prescaler") == ["pm_800_ps = 3.5", "pm_ps = 4.25", "ck_skew_ps = 2"]


def test_buffer_takes_its_own_figures_without_prefix():
    assert prescaler_bench.figures(LOG, "buffer") == ["duty_800_pct = 49.1", "slew_ps = 120.5",
                                                       "duty_pct = 48.7"]


def test_bench_mode_defaults_to_the_prescaler():
    assert prescaler_bench.bench_mode([]) == "prescaler"
    assert prescaler_bench.bench_mode(["buffer"]) == "buffer"


@pytest.mark.parametrize("arguments", [["buffers"], ["buffer", "prescaler"]])
def test_unknown_or_extra_mode_stops_the_bench(arguments):
    with pytest.raises(SystemExit):
        prescaler_bench.bench_mode(arguments)


def test_buffer_run_without_its_rows_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(prescaler_bench, "run_ngspice", lambda deck, folder, name: (6.0, "buffer_slew_ps = 120\n"))
    monkeypatch.setattr(prescaler_bench.sys, "argv", ["prescaler_bench.py", "buffer"])
    with pytest.raises(SystemExit) as stop:
        prescaler_bench.main()
    assert "duty_pct" in str(stop.value)


def sample_run(root, bench, run, title, seed=3):
    """A corner of one bench's mismatch sample, laid out as signoff lays it out."""
    from model.spice import Corner
    folder = root / "towrel" / "spec" / bench / run
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(f"* {title}\n.param MC_MM_SWITCH=1\n.option seed={seed}\n.temp 105\n")
    netlist = folder / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n.subckt ckgen CKP CKN CK CKB VDD VSS\n.ends\n")
    return Corner(name="slow", vdd=1.71, temp=105, header=str(header), netlist=str(netlist), folder=folder)


@pytest.fixture
def runs(monkeypatch):
    """The folders that ngspice is run in, with a figure for each run."""
    folders = []
    monkeypatch.setattr(prescaler_bench, "run_ngspice",
                        lambda deck, folder, name: folders.append(folder) or (60.0, "pm_ps = 9.5\n"))
    return folders


def shared(corner):
    deck = prescaler_bench.run_deck(prescaler_bench.RING_DECK, corner.header, corner.netlist)
    return prescaler_bench.shared_run(deck, corner, "prescaler_ring")


def test_the_same_sample_runs_once_for_both_benches(tmp_path, runs):
    prescaler = sample_run(tmp_path, "prescaler", "slow_temp_105_sample_3", "slow temp=105 sample 3")
    buffer = sample_run(tmp_path, "buffer", "slow_sample_3", "slow sample 3")
    assert shared(prescaler) == (60.0, "pm_ps = 9.5\n")
    assert shared(buffer) == (0.0, "pm_ps = 9.5\n")
    assert runs == [prescaler.folder]


def test_another_seed_runs_again(tmp_path, runs):
    first = sample_run(tmp_path, "prescaler", "slow_temp_105_sample_3", "slow temp=105 sample 3")
    second = sample_run(tmp_path, "buffer", "slow_sample_4", "slow sample 4", seed=4)
    shared(first)
    shared(second)
    assert runs == [first.folder, second.folder]

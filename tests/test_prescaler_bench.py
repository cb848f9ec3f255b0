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
    assert str(ROOT / "benches" / "stimulus.spice") in includes
    assert deck.splitlines()[0] == prescaler_bench.RING_DECK.read_text().splitlines()[0]


def test_both_decks_print_their_rows_figures():
    nominal = prescaler_bench.NOMINAL_DECK.read_text()
    ring = prescaler_bench.RING_DECK.read_text()
    for figure in ("fmax_ghz", "mc_ratio"):
        assert f'echo "{figure} = ' in nominal
    for figure in ("pm_ps", "ck_skew_ps", "ring_skew_ps"):
        assert f'echo "{figure} = ' in ring

# ================================================================
# test_benches.py  figure extraction of the command benches
# ================================================================

import re

import numpy as np
import pytest

from model import spice, transistor_loop, vco_bench
from model.measure import MeasurementError
from model.spice import Corner


# ---------------------------------------------------------------- vco bench

def tuning_log(found):
    return "\n".join(f"band {band} {end} {value}" for (band, end), value in found.items())


def even_bands(overlap_at=None, shared=0.5):
    """Sixteen bands 100 MHz wide stepping down by 50 MHz, so 50 percent overlap."""
    found = {}
    for band in range(16):
        low = 1500e6 - 50e6 * band
        found[(band, "low")] = low
        found[(band, "high")] = low + 100e6
    if overlap_at is not None:
        # move the slower band of one pair down so they share less
        found[(overlap_at + 1, "low")] -= 100e6 * (0.5 - shared)
        found[(overlap_at + 1, "high")] -= 100e6 * (0.5 - shared)
    return found


def test_tuning_reads_every_band_end():
    found = even_bands()
    parsed = vco_bench.tuning(tuning_log(found))
    assert parsed == found


def test_tuning_with_a_band_missing_fails():
    found = even_bands()
    del found[(7, "high")]
    with pytest.raises(MeasurementError, match="no frequency"):
        vco_bench.tuning(tuning_log(found))


def test_overlap_of_even_bands_is_half():
    assert vco_bench.overlap_pct(even_bands()) == pytest.approx(50.0)


@pytest.mark.parametrize("pair", [0, 7, 14])
def test_overlap_picks_the_least_pair_wherever_it_is(pair):
    # the moved band also overlaps more with the one below it, which must not count
    assert vco_bench.overlap_pct(even_bands(pair, shared=0.2)) == pytest.approx(20.0)


def test_overlap_of_a_gap_is_negative():
    found = even_bands(5, shared=-0.1)
    assert vco_bench.overlap_pct(found) == pytest.approx(-10.0)


def test_band_that_falls_with_vctrl_fails():
    found = even_bands()
    found[(3, "high")] = found[(3, "low")] - 1e6
    with pytest.raises(MeasurementError, match="does not rise"):
        vco_bench.overlap_pct(found)


def test_deck_times_every_band_end_once(tmp_path):
    corner = Corner(name="tt", vdd=1.8, temp=27, header="header.spice", netlist="cells.spice",
                    folder=tmp_path)
    echoes = re.findall(r'echo "band (\d+) (low|high) ', vco_bench.deck(corner))
    assert sorted(echoes) == sorted((str(band), end) for band in range(16) for end in ("low", "high"))


PAUSED = """ Reference value :  4.82886e-091 : condition met: stop  when time > 4.99664e-09
doAnalyses: Too many iterations without convergence

tran simulation interrupted
first               =  3.336791e-09
2 : condition met: stop  when time > 6.24655e-09
doAnalyses: pause requested

simulation interrupted
band 0 high 2.41E+09
"""


def test_pause_notices_are_not_errors():
    assert spice.log_error(PAUSED) is None


def test_convergence_failure_outside_a_pause_is_an_error():
    log = PAUSED + "first = 1e-09\ndoAnalyses: Too many iterations without convergence\n"
    assert spice.log_error(log) == "doAnalyses"


def test_failed_measure_is_an_error():
    log = PAUSED + "Error: measure  last  when(WHEN) : out of interval\n"
    assert spice.log_error(log) == "Error"


# ---------------------------------------------------------------- loop bench

def pulses(rising_edges, width, vdd, ramp=10e-12):
    """Breakpoints of a pulse train whose rising edges cross vdd/2 exactly at the given times."""
    points = [(0.0, 0.0)]
    for edge in rising_edges:
        points += [(edge - ramp, 0.0), (edge + ramp, vdd),
                   (edge + width - ramp, vdd), (edge + width + ramp, 0.0)]
    return points


def clock_edges(start, stop, periods):
    """Rising edges from start to stop whose periods repeat the given pattern."""
    edges, k = [start], 0
    while edges[-1] < stop:
        edges.append(edges[-1] + periods[k % len(periods)])
        k += 1
    return edges


CK_PERIODS = (1001e-12, 999e-12)                  # alternating by 2 ps: rms 1 ps
CLKOUT_PERIODS = (1000e-12, 1000e-12, 1003e-12)   # a 3 ps step every third period


def write_loop_waveforms(path, fb_offsets, current=-5e-3, vdd=1.8):
    """REF at 50 MHz and FB offset per cycle, and CK and CLKOUT with the
    period patterns above, as piecewise-linear waveforms."""
    period = 20e-9
    ref_edges = 1e-9 + period * np.arange(len(fb_offsets))
    fb_edges = ref_edges + np.array(fb_offsets)
    stop = ref_edges[-1] + period / 4
    trains = [np.array(pulses(ref_edges, period / 2, vdd)), np.array(pulses(fb_edges, period / 2, vdd)),
              np.array(pulses(clock_edges(0.3e-9, stop - 1e-9, CK_PERIODS), 0.5e-9, vdd)),
              np.array(pulses(clock_edges(0.4e-9, stop - 1e-9, CLKOUT_PERIODS), 0.5e-9, vdd))]
    time = np.unique(np.round(np.concatenate([train[:, 0] for train in trains] + [[stop]]), 15))
    columns = np.column_stack([time] + [np.interp(time, train[:, 0], train[:, 1]) for train in trains] +
                              [np.full_like(time, current), np.full_like(time, vdd), np.full_like(time, 1.0)])
    np.savetxt(path, columns, header="time v(ref) v(fb) v(ck) v(clkout) i(VDD) v(vdd) vctrl", comments="",
               fmt="%.12e")


def test_lock_error_is_the_largest_of_the_last_cycles(tmp_path):
    offsets = [2e-9] * 10 + [30e-12] * 19 + [-70e-12]
    write_loop_waveforms(tmp_path / "lock.wrdata", offsets)
    figures, _, errors = transistor_loop.loop_figures(tmp_path / "lock.wrdata", 1.8, 20, 0.5e-9)
    assert figures["lock_error_ps"] == pytest.approx(70, abs=0.1)
    assert figures["phase_offset_ps"] == pytest.approx((19 * 30 - 70) / 20, abs=0.1)
    assert errors[0] == pytest.approx(2e-9, abs=1e-13)


def test_lock_error_ignores_cycles_before_the_window(tmp_path):
    offsets = [-90e-12] + [2e-9] * 5 + [10e-12] * 20
    write_loop_waveforms(tmp_path / "lock.wrdata", offsets)
    figures, _, _ = transistor_loop.loop_figures(tmp_path / "lock.wrdata", 1.8, 20, 0.5e-9)
    assert figures["lock_error_ps"] == pytest.approx(10, abs=0.1)


def test_edges_before_the_enable_are_not_compared(tmp_path):
    offsets = [3e-9, -4e-9] + [5e-12] * 22
    write_loop_waveforms(tmp_path / "lock.wrdata", offsets)
    _, compared, errors = transistor_loop.loop_figures(tmp_path / "lock.wrdata", 1.8, 20, 39e-9)
    assert compared[0] == pytest.approx(41e-9, abs=1e-13)
    assert errors[0] == pytest.approx(5e-12, abs=1e-13)


def test_supply_power_has_the_right_sign(tmp_path):
    write_loop_waveforms(tmp_path / "lock.wrdata", [0.0] * 25, current=-5e-3)
    figures, _, _ = transistor_loop.loop_figures(tmp_path / "lock.wrdata", 1.8, 20, 0.5e-9)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_period_figures_measure_each_clocks_pattern(tmp_path):
    write_loop_waveforms(tmp_path / "lock.wrdata", [0.0] * 25)
    figures, _, _ = transistor_loop.loop_figures(tmp_path / "lock.wrdata", 1.8, 20, 0.5e-9)
    assert figures["ck_c2c_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["ck_period_rms_ps"] == pytest.approx(1.0, abs=0.01)
    assert figures["ck_period_ps"] == pytest.approx(1000.0, abs=0.01)
    assert figures["clkout_c2c_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["clkout_period_rms_ps"] == pytest.approx(np.sqrt(2.0), abs=0.01)
    # 19 reference cycles of 20 ns between the window's first and last REF edges
    assert figures["ck_periods"] == pytest.approx(380, abs=1)


def test_too_few_cycles_fail(tmp_path):
    write_loop_waveforms(tmp_path / "lock.wrdata", [0.0] * 12)
    with pytest.raises(MeasurementError):
        transistor_loop.loop_figures(tmp_path / "lock.wrdata", 1.8, 20, 0.5e-9)


def test_free_running_frequency_from_fb():
    fb = 5e-9 + 20.1e-9 * np.arange(8)
    assert transistor_loop.free_running(fb, 1e-9, 120e-9, 19.5) == pytest.approx(19.5 / 20.1e-9)


def test_free_running_takes_the_last_interval_of_a_settling_start():
    fb = np.cumsum([5e-9, 20.3e-9, 20.2e-9, 20.1e-9, 20.05e-9])
    assert transistor_loop.free_running(fb, 1e-9, 90e-9, 19.5) == pytest.approx(19.5 / 20.05e-9)


def test_free_running_needs_two_intervals():
    with pytest.raises(MeasurementError):
        transistor_loop.free_running(np.array([5e-9, 25e-9]), 1e-9, 120e-9, 19.5)


def test_a_dropped_initial_condition_fails():
    run = transistor_loop.Run(waveforms=None, cpu=0.0, vwin={"shc": 1.01})
    with pytest.raises(MeasurementError, match="dropped"):
        transistor_loop.check_start({"vctrl": np.array([0.2, 0.21]), "v(xtop.xvwin.shc)": np.array([1.01])},
                                    run, 1.03)
    with pytest.raises(MeasurementError, match="xvwin.shc"):
        transistor_loop.check_start({"vctrl": np.array([1.03]), "v(xtop.xvwin.shc)": np.array([1.03])}, run, 1.03)
    transistor_loop.check_start({"vctrl": np.array([1.0302]), "v(xtop.xvwin.shc)": np.array([1.0105])},
                                run, 1.03)


def test_a_run_without_vwin_nodes_fails():
    run = transistor_loop.Run(waveforms=None, cpu=0.0, vwin={"shc": 1.01})
    with pytest.raises(MeasurementError, match="saved no"):
        transistor_loop.check_start({"vctrl": np.array([1.03])}, run, 1.03)


def vwin_cycle(vctrl=1.0):
    """A warm cycle whose every node ramps by 1 mV a nanosecond from its own level."""
    start = transistor_loop.VWIN_WARM_CYCLES * transistor_loop.T_REF
    time = start + np.linspace(0.0, transistor_loop.T_REF, 201)
    levels = {node: 0.5 + 0.1 * index for index, node in enumerate(transistor_loop.VWIN_NODES)}
    nodes = {node: level + 1e6 * (time - start) for node, level in levels.items()}
    return transistor_loop.VwinCycle(vctrl=vctrl, time=time, nodes=nodes), levels


def test_vwin_start_is_read_at_the_run_s_clock_phase():
    cycle, levels = vwin_cycle()
    # REF 3 ns after the warm clock's phase: 2 ns before the warm run's cycle ends
    first_ref = transistor_loop.VWIN_PHASE + 3e-9
    starts = cycle.start(first_ref, 1.0)
    assert starts["fhr"] == pytest.approx(levels["fhr"] + 17e-3, abs=1e-6)
    early = cycle.start(transistor_loop.VWIN_PHASE - 3e-9, 1.0)
    assert early["fhr"] == pytest.approx(levels["fhr"] + 3e-3, abs=1e-6)


def test_vwin_start_moves_only_the_filters_on_vctrl():
    cycle, levels = vwin_cycle(vctrl=1.0)
    starts = cycle.start(transistor_loop.VWIN_PHASE, 1.02)
    for node in transistor_loop.VWIN_NODES:
        shift = 0.02 if node in transistor_loop.VWIN_ON_VCTRL else 0.0
        assert starts[node] == pytest.approx(levels[node] + shift, abs=1e-6)


def test_ref_is_placed_ahead_of_the_first_compared_fb_edge():
    fb = 3e-9 + 20.1e-9 * np.arange(5)
    first_fb = fb[-1] + 20.1e-9 * np.ceil((105e-9 - fb[-1]) / 20.1e-9)
    delay = transistor_loop.ref_delay(fb, 100e-9, 0.3e-9)
    assert delay == pytest.approx((first_fb - 0.3e-9) % 20e-9, abs=1e-15)
    assert (first_fb - 0.3e-9 - delay) / 20e-9 == pytest.approx(round((first_fb - 0.3e-9 - delay) / 20e-9))


def test_ref_placement_needs_two_fb_edges():
    with pytest.raises(MeasurementError):
        transistor_loop.ref_delay(np.array([5e-9]), 100e-9, 0.3e-9)


def pulse_level(spec, time):
    """High or low of an ngspice pulse(v1 v2 td tr tf pw per) with its edges taken as steps."""
    first, second, delay, _, _, width, period = spec[len("pulse("):-1].split()
    high_first = first == "{vdd}"
    if time < float(delay):
        return high_first
    inside = (time - float(delay)) % float(period) < float(width)
    return inside != high_first


@pytest.mark.parametrize("first_ref", [0.0, 3e-9, 10e-9, 12e-9, 19.5e-9, 23e-9])
def test_window_clock_is_the_inverted_ref_from_the_start(first_ref):
    spec = transistor_loop.window_clock(first_ref)
    for time in np.arange(0.05e-9, 60e-9, 0.5e-9):
        ref_high = (time - first_ref) % 20e-9 < 10e-9
        assert pulse_level(spec, time) == (not ref_high), f"{spec} at {time * 1e9:.2f} ns"


def test_reserved_runs_start_on_a_full_machine(monkeypatch):
    monkeypatch.setattr(spice, "idle_cores", lambda: 0)
    monkeypatch.setattr(spice, "_reserved", [1])
    monkeypatch.setattr(spice, "JOBS", 8)
    spice.reserve(3)
    with spice._slot(), spice._slot(), spice._slot():
        assert spice._running == 3
    assert spice._running == 0
    spice.reserve(20)
    assert spice._reserved == [8]

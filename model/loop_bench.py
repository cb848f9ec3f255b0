#!/usr/bin/env python3
# ================================================================
# loop_bench.py  model and transistor loop command benches
# ================================================================

import os

# one thread each, because signoff runs a bench per core
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import json  # noqa: E402
import sys  # noqa: E402
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor  # noqa: E402
from dataclasses import replace  # noqa: E402
from functools import partial  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, edge_noise, measure, noise, pll, scenarios, spice, transistor_loop  # noqa: E402
from model.measure import MeasurementError  # noqa: E402
from model.characterise import RATIOS, Books, characterise, model_plant  # noqa: E402
from model.plant import T_REF, Controls, Plant  # noqa: E402
from model.spice import JOBS, ROOT, idle_cores, signoff_corner, together  # noqa: E402

LOOP_SWALLOW = 9                 # N = 19.5, both moduli every reference cycle
STEP = 0.3e-9                    # phase step from the model's static offset at the first compared edge
# the loop starts within a few mV of VPRESET, so its tuning needs the
# bands near the target and the curve's shape near the preset only
LOOP_SHAPE_RATIOS = (0.54, 0.585, 0.63)
# A 100 pS shunt on every node lets the operating point converge under KLU
# at every corner; without it ngspice falls back to a transient operating
# point that drops the initial conditions. It leaks 100 pA from VCTRL,
# which moves the static phase offset by about 0.1 ps.
DECK_OPTIONS = "method=trap klu gshunt=1e-10"


def linear_loop(params, kvco, ratio):
    return pll.Loop(icp=0.5 * (params.pump_up + params.pump_down), r=params.r, c1=params.c1, c2=params.c2,
                    kvco=kvco, n=ratio, f_reg=params.regulator_pole, delay=T_REF / 2)


def temperature_tag(temp):
    return f"m{abs(temp):g}" if temp < 0 else f"p{temp:g}"


# ---------------------------------------------------------------- model bench

def cold_start_time(params, ratio, temp):
    return scenarios.cold_start(params, ratio, temp)[1].status.lock_time


def scenario_results(calls):
    """Results of independent scenario calls, in worker processes while
    the machine has idle cores, else one after another."""
    workers = max(1, min(len(calls), JOBS, idle_cores()))
    if workers == 1:
        return [call() for call in calls]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def band_margins(corner, params, searched):
    """Bandwidth and phase margin at the searched bands over N, at the
    corner's temperature and at both temperature ends."""
    figures = {}
    oscillator = Plant(params, RATIOS[0], params.temps[0], params.vpreset, 0).oscillator
    low, high = min(params.temps), max(params.temps)
    for label, temp in (("", corner.temp), ("_m40", low), ("_p105", high)):
        bandwidths, margins = [], []
        for ratio in RATIOS:
            result = searched[(ratio, temp)]
            kvco = oscillator.evaluate(result.code, result.vctrl, temp)[1]
            loop = linear_loop(params, kvco, ratio)
            bandwidths.append(pll.bandwidth(loop))
            margins.append(pll.phase_margin(loop))
        figures[f"bw_min{label}_mhz"] = min(bandwidths) / 1e6
        figures[f"bw_max{label}_mhz"] = max(bandwidths) / 1e6
        figures[f"pm_min{label}_deg"] = min(margins)
    return figures


def margin_bench(corner):
    """The model bench's bandwidth and phase margin alone, on the same
    plant: its rows at both temperature ends of tt need neither the
    scenarios nor the noise runs."""
    books = Books()
    params, _ = model_plant(corner, books)
    low, high = min(params.temps), max(params.temps)
    searches = sorted({(ratio, temp) for ratio in RATIOS for temp in (corner.temp, low, high)})
    results = scenario_results([partial(scenarios.searched, params, ratio, temp) for ratio, temp in searches])
    figures = band_margins(corner, params, dict(zip(searches, results)))
    figures.update(books.figures())
    return figures


def model_figures(corner, params):
    figures = {}
    low, high = min(params.temps), max(params.temps)

    # every scenario at once
    searches = sorted({(ratio, temp) for ratio in RATIOS + (16.0, 20.0) for temp in (corner.temp, low, high)})
    ramps = [(ratio, start, end) for ratio in (16.0, 20.0) for start, end in ((low, high), (high, low))]
    hops = [(ratio, direction) for ratio in (16.0, 20.0) for direction in (-1, 1)]
    calls = [partial(scenarios.searched, params, ratio, temp) for ratio, temp in searches]
    calls += [partial(scenarios.ramp, params, ratio, start, end) for ratio, start, end in ramps]
    calls += [partial(scenarios.hop, params, ratio, corner.temp, direction) for ratio, direction in hops]
    calls += [partial(cold_start_time, params, 19.5, corner.temp),
              partial(scenarios.relock_after_write, params, 16.0, 20.0, corner.temp),
              partial(scenarios.relock_after_ref_loss, params, 19.5, corner.temp)]
    results = scenario_results(calls)
    searched = dict(zip(searches, results[:len(searches)]))
    ramp_results = results[len(searches):len(searches) + len(ramps)]
    hop_results = results[len(searches) + len(ramps):len(searches) + len(ramps) + len(hops)]
    cold_start, relock_write, relock_ref_loss = results[-3:]

    # band search at both temperature ends
    for temp in params.temps:
        for ratio in (16.0, 20.0):
            result = searched[(ratio, temp)]
            tag = f"n{ratio:g}_{temperature_tag(temp)}"
            figures[f"band_{tag}"] = result.code
            figures[f"offset_{tag}_mv"] = result.offset * 1e3
            figures[f"end_of_bank_{tag}"] = float(result.end_of_bank)
            figures[f"cal_fail_{tag}"] = float(result.cal_fail)

    figures.update(band_margins(corner, params, searched))

    # temperature ramps both ways at both ends of N
    figures["ramp_margin_mv"] = min(result.margin for result in ramp_results) * 1e3
    figures["ramp_hops"] = sum(result.hops for result in ramp_results)
    figures["ramp_slips"] = sum(result.slips for result in ramp_results)
    figures["ramp_vctrl_min_v"] = min(result.vctrl_range[0] for result in ramp_results)
    figures["ramp_vctrl_max_v"] = max(result.vctrl_range[1] for result in ramp_results)

    # one-band hops either way
    figures["hop_slips"] = sum(count for count, _ in hop_results)
    figures["hop_peak_error_ns"] = max(peak for _, peak in hop_results) * 1e9

    # start-up and relock
    figures["cold_start_us"] = cold_start * 1e6
    figures["relock_write_us"] = relock_write * 1e6
    figures["relock_ref_loss_us"] = relock_ref_loss * 1e6
    return figures


# ---------------------------------------------------------------- jitter

JITTER_BAND = (10e3, 25e6)
JITTER_GRID = np.logspace(np.log10(JITTER_BAND[0]), np.log10(JITTER_BAND[1]), 121)
JITTER_RATIOS = (16.0, 20.0)


def jitter_by_source(corner, params, ratio, shared):
    """Output phase noise of each source through its loop transfer, at the
    searched code and lock point of N; every spectrum is an estimate from
    .noise and simulated sensitivities.

    ckgen's edges are the clock itself and clock the divider, so the loop
    treats its noise as the ring's. The retimer's and the PFD's edge noise
    enters at FB and REF, which the loop follows in band; each is one event
    a reference cycle, so its whole band folds below 25 MHz. bddr's and the
    counters' timing reaches FB only through the retimer, which takes FB
    from a ring edge with TC settled before it (retime_margin). obuf is
    outside the loop, so its edge noise reaches CLKOUT unshaped. The
    reference's own noise is outside the estimate.

    shared holds futures of the PFD's, the retimer's and obuf's timing
    noise, each taken once for every N. The PFD's events do not depend on
    N. The retimer and obuf are clocked through kit drivers whose edges do
    not change with the period, and a kick leaves the next event untouched
    (their leak is below 0.1 percent), so their timing noise per event is
    taken at the shortest ring period (N = 20) and obuf's white part is
    folded at each N's own event rate.
    """
    search = scenarios.searched(params, ratio, corner.temp)
    oscillator = Plant(params, ratio, corner.temp, params.vpreset, search.code).oscillator
    kvco = oscillator.evaluate(search.code, search.vctrl, corner.temp)[1]
    loop = linear_loop(params, kvco, ratio)
    folder = corner.folder / f"noise_n{ratio:g}"
    grid = JITTER_GRID
    carrier = ratio / T_REF
    code = noise.code_of(search.code)

    ring, (pump, fraction), ckgen = together(
        partial(noise.ring_noise, corner, search.vctrl, code, grid, folder),
        partial(noise.pump_noise, corner, search.vctrl, grid, folder),
        partial(edge_noise.edge_noise, edge_noise.ckgen_block(corner, search.vctrl, code, 1 / carrier), grid,
                folder / "ckgen"))
    regulator = noise.regulator_noise(corner, search.vctrl, search.vctrl / ring.supply_current, grid, folder)
    pfd, retimer = shared["pfd"].result(), shared["retime"].result()
    obuf = edge_noise.at_rate(shared["obuf"].result(), carrier)
    # The pump's noise reaches the filter only while it conducts. Taking
    # the fraction once, as for noise fast against the reference, overstates
    # its slow part by one over the fraction, which is kept as a margin.
    spectra = {
        "ring": ring.s_phi * pll.vco_noise_transfer(loop, grid),
        "regulator": regulator * pll.vreg_noise_transfer(loop, grid),
        "resistor": noise.resistor_noise(params.r, corner.temp, grid) * pll.vctrl_noise_transfer(loop, grid),
        "pump": fraction * pump * pll.pump_noise_transfer(loop, grid),
        "ckgen": edge_noise.phase_noise(ckgen, carrier) * pll.vco_noise_transfer(loop, grid),
        "retimer": edge_noise.phase_noise(retimer, carrier) * pll.edge_noise_transfer(loop, grid),
        "pfd": edge_noise.phase_noise(pfd, carrier) * pll.edge_noise_transfer(loop, grid),
        "obuf": edge_noise.phase_noise(obuf, carrier),
    }
    jitter = {name: noise.integrated_jitter(grid, spectrum, carrier, *JITTER_BAND) for name, spectrum in spectra.items()}
    table = np.column_stack([grid, ring.s_phi] + list(spectra.values()))
    np.savetxt(folder / "phase_noise.txt", table,
               header="offset_hz ring_free_running " + " ".join(spectra) + "   (rad^2/Hz, single-sided)")
    edges = {"ckgen_sigma_fs": ckgen.sigma_white * 1e15}
    return jitter, edges


def jitter_figures(corner, params):
    figures, worst = {}, None
    ring_period = T_REF / max(JITTER_RATIOS)
    blocks_once = {"pfd": edge_noise.pfd_block(corner, params.vpreset, 1 / T_REF),
                   "retime": edge_noise.retime_block(corner, ring_period, 1 / T_REF),
                   "obuf": edge_noise.obuf_block(corner, ring_period)}
    with ThreadPoolExecutor(max_workers=len(blocks_once)) as pool:
        shared = {name: pool.submit(edge_noise.edge_noise, block, JITTER_GRID, corner.folder / f"noise_{name}")
                  for name, block in blocks_once.items()}
        found = together(*(partial(jitter_by_source, corner, params, ratio, shared) for ratio in JITTER_RATIOS))
        for name, future in shared.items():
            figures[f"edge_{name}_sigma_fs"] = future.result().sigma_white * 1e15
    for ratio, (lines, edges) in zip(JITTER_RATIOS, found):
        total = float(np.sqrt(sum(value ** 2 for value in lines.values())))
        for name, value in lines.items():
            figures[f"jitter_n{ratio:g}_{name}_ps"] = value * 1e12
        figures[f"jitter_n{ratio:g}_ps"] = total * 1e12
        for name, value in edges.items():
            figures[f"edge_n{ratio:g}_{name}"] = value
        worst = total if worst is None else max(worst, total)
    figures["jitter_ps"] = worst * 1e12
    return figures


def area_figures(corner):
    text = Path(corner.netlist).read_text() + (ROOT / "circuits" / "towrel.spice").read_text()
    areas = blocks.estimated_area(text)
    return {"area_estimate_um2": sum(areas.values()), "area_mim_um2": areas["cap"],
            "area_mos_um2": areas["mos"], "area_res_um2": areas["res"]}


# The model bench's noise runs at tt are the longest chain of runs in CI, and
# on a machine that the other benches fill they would go one at a time.
NOISE_RESERVE = 4


def model_bench(corner):
    books = Books()
    if corner.name == "tt":
        spice.reserve(NOISE_RESERVE)
    params, measured = model_plant(corner, books)
    (corner.folder / "plant.json").write_text(json.dumps(params.to_dict()))
    # the noise runs go on beside the model's own scenarios
    with ThreadPoolExecutor(max_workers=1) as pool:
        jitter = pool.submit(jitter_figures, corner, params) if corner.name == "tt" else None
        figures = {**measured, **model_figures(corner, params), **area_figures(corner)}
        if jitter is not None:
            figures.update(jitter.result())
    figures.update(books.figures())
    return figures


# ---------------------------------------------------------------- loop bench

def model_response(params, code, ratio, temp, vctrl, first_error, cycles):
    """The model's REF to FB errors from the transistor run's starting point."""
    frequency = ratio / T_REF
    plant = Plant(params, ratio, temp, vctrl, code, theta=-first_error * frequency)
    controls = Controls(code=code, pfd_enable=True, preset=False)
    for _ in range(cycles):
        plant.cycle(controls)
    return measure.phase_errors(np.asarray(plant.ref_log), np.asarray(plant.fb_log))


def static_offset(params):
    """FB's lag behind REF in lock, at which the pump's offset charge is
    cancelled by the extra time of UP (lag) or DN (lead)."""
    charge = params.pump_offset_charge
    return -charge / (params.pump_up if charge < 0 else params.pump_down)


def initial_voltage(params, code, temp, frequency):
    """VCTRL at which the model's oscillator runs at the given frequency."""
    oscillator = Plant(params, 19.5, temp, params.vpreset, code).oscillator
    return scenarios.lock_voltage(params, oscillator, code, frequency * T_REF, temp)


def frequency_error(frequency, ratio):
    """FB's frequency against REF's, as a fraction."""
    return frequency * T_REF / ratio - 1


def probe_run(corner, setting, timing, cycle, name, books):
    """The whole loop up to 5 ns before the enable: FB's edges and its
    frequency over its last period."""
    probe = replace(timing, stop=timing.enable - 5e-9)
    run = transistor_loop.run(corner, setting, probe, T_REF / 4, name, DECK_OPTIONS, cycle)
    books.add("probe", run.cpu)
    data, _, fb = transistor_loop.edge_trains(run.waveforms, corner.vdd)
    transistor_loop.check_start(data, run, setting.vctrl)
    return fb, transistor_loop.free_running(fb, transistor_loop.FREE_START, probe.stop, setting.ratio)


def stage(corner, text):
    """A line of the loop bench's progress, which signoff writes to the
    run's command.log at once (make loop shows it)."""
    print(f"loop at {corner.name}: {text}", flush=True)


def loop_bench(corner):
    books = Books()
    stage(corner, "tuning near N = 19.5, the pump, the filter and the regulator: block runs")
    ratio = 15 + 0.5 * LOOP_SWALLOW
    near = partial(blocks.measure_tuning_near, corner, corner.temp, ratio / T_REF, LOOP_SHAPE_RATIOS)
    params, measured = characterise(corner, (corner.temp,), books, settling=False, modulation=False, tuning=near)
    search = scenarios.searched(params, ratio, corner.temp)
    if search.code // 4 not in params.notes["measured_bands"]:
        raise MeasurementError(f"the search ended in band {search.code // 4}, which was not measured")
    figures = {"search_code": search.code, "search_vctrl_v": search.vctrl,
               "search_offset_mv": search.offset * 1e3, **measured}
    stage(corner, f"tuning: bands {params.notes['measured_bands']} measured; the model's search ends at code "
          f"{search.code}, VCTRL {search.vctrl:.4f} V ({search.offset * 1e3:+.1f} mV from VPRESET)")
    stage(corner, f"pump: up {measured['icp_up_ua']:.2f} uA, down {measured['icp_down_ua']:.2f} uA, offset charge "
          f"{measured['pump_offset_fc']:+.3f} fC; filter {measured['r_kohm']:.2f} kOhm, {measured['c1_pf']:.1f} "
          f"and {measured['c2_pf']:.2f} pF; regulator pole {measured['regulator_pole_mhz']:.1f} MHz")

    setting = transistor_loop.Setting(code=search.code, vctrl=search.vctrl, swallow=LOOP_SWALLOW)
    timing = transistor_loop.Timing()
    oscillator = Plant(params, ratio, corner.temp, params.vpreset, search.code).oscillator
    kvco = oscillator.evaluate(search.code, search.vctrl, corner.temp)[1]

    # probe up to the enable: FB's frequency at the model's lock voltage,
    # which the block runs' stand-in loads miss by a few tenths of a percent
    cycle, cpu = transistor_loop.vwin_cycle(corner, setting.vctrl, "vwin")
    books.add("vwin", cpu)
    stage(corner, f"probe: the whole loop on transistors up to the enable, at code {setting.code}")
    _, measured_frequency = probe_run(corner, setting, timing, cycle, "probe", books)
    figures["probe_frequency_error_pct"] = 100 * frequency_error(measured_frequency, ratio)
    setting = replace(setting, vctrl=round(setting.vctrl + (ratio / T_REF - measured_frequency) / kvco, 6))
    figures["loop_vctrl_v"] = setting.vctrl
    stage(corner, f"probe: FB {figures['probe_frequency_error_pct']:+.3f} % off at the model's lock voltage; "
          f"VCTRL trimmed to {setting.vctrl:.4f} V")

    # a second probe from the trimmed voltage times FB up to the enable, and
    # REF is placed ahead of FB's first compared edge by the model's static
    # offset and STEP, so that the loop settles from a step of STEP. REF
    # runs at that phase from the start, and the window comparators, which
    # the logic clocks from REF, start in their periodic state at that phase
    # (doc/failures/vwin-loop-start.md).
    fb, trimmed_frequency = probe_run(corner, setting, timing, cycle, "placement", books)
    figures["trimmed_frequency_error_pct"] = 100 * frequency_error(trimmed_frequency, ratio)
    offset = static_offset(params)
    figures["model_static_offset_ps"] = offset * 1e12
    first_ref = transistor_loop.ref_delay(fb[fb > transistor_loop.FREE_START], timing.enable, offset + STEP)
    stage(corner, f"placement: FB {figures['trimmed_frequency_error_pct']:+.3f} % off from the trimmed voltage; the "
          f"lock run starts {(offset + STEP) * 1e12:.0f} ps from the model's static offset")

    # the whole loop from the trimmed voltage
    stage(corner, f"lock: the whole loop on transistors for {timing.stop * 1e6:g} us, the PFD enabled at "
                  f"{timing.enable * 1e9:g} ns")
    run = transistor_loop.run(corner, setting, timing, first_ref, "lock", DECK_OPTIONS, cycle)
    books.add("loop", run.cpu)
    loop, compared, errors = transistor_loop.loop_figures(run.waveforms, corner.vdd, timing.window,
                                                          timing.enable)
    figures.update(loop)
    stage(corner, f"lock: error {loop['lock_error_ps']:.2f} ps, static phase offset {loop['phase_offset_ps']:+.2f} ps "
          f"(model {offset * 1e12:+.2f}), {loop['power_mw']:.2f} mW, over the last {timing.window} reference "
          f"cycles; CK's period {loop['ck_period_ps']:.2f} ps, cycle to cycle {loop['ck_c2c_ps']:.2f} ps, rms "
          f"{loop['ck_period_rms_ps']:.2f} ps; CLKOUT's {loop['clkout_c2c_ps']:.2f} and "
          f"{loop['clkout_period_rms_ps']:.2f} ps (noiseless run)")

    # the model from the same start: its frequency before the enable and the first error
    data, _, fb = transistor_loop.edge_trains(run.waveforms, corner.vdd)
    transistor_loop.check_start(data, run, setting.vctrl)
    start_frequency = transistor_loop.free_running(fb, transistor_loop.FREE_START, timing.enable, ratio)
    start_vctrl = initial_voltage(params, search.code, corner.temp, start_frequency)
    predicted = model_response(params, search.code, ratio, corner.temp, start_vctrl, errors[0], len(errors))
    step = abs(errors[0])
    figures["step_ps"] = step * 1e12
    figures["model_error_pct"] = 100 * float(np.max(np.abs(predicted - errors))) / step
    figures["start_frequency_error_pct"] = 100 * frequency_error(start_frequency, ratio)
    np.savetxt(corner.folder / "step_response.txt", np.column_stack([compared, errors, predicted]),
               header="ref_edge_s transistor_error_s model_error_s")

    figures.update(books.figures())
    return figures


# ---------------------------------------------------------------- main

def main():
    parser = argparse.ArgumentParser(description="model and transistor loop benches")
    parser.add_argument("mode", choices=("model", "margin", "loop"))
    args = parser.parse_args()
    corner = signoff_corner(f"loop_bench {args.mode}")
    benches = {"model": model_bench, "margin": margin_bench, "loop": loop_bench}
    try:
        figures = benches[args.mode](corner)
    except (RuntimeError, MeasurementError, ValueError) as error:
        sys.exit(f"loop_bench {args.mode}: {error}")
    for name, value in figures.items():
        print(measure.format_figure(name, float(value)))


if __name__ == "__main__":
    main()

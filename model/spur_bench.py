#!/usr/bin/env python3
# ================================================================
# spur_bench.py  reference spur of the pump in lock
# ================================================================
"""Reference spur at the corner that signoff sets, from the transistor
PFD, pump, bias, filter and window comparators in lock and the KVCO of
the regulated ring."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, measure  # noqa: E402
from model.measure import MeasurementError  # noqa: E402
from model.spice import BATCH, QUIT, ROOT, run_ngspice, signoff_corner  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
TARGET = 975e6             # N = 19.5
BANDS = 16
PRESET = 0.585             # VPRESET over VDD
ICODE = 1                  # reset value of the pump code

# oscillator points
OSC_STOP = 12e-9
OSC_SETTLE = 4e-9
KVCO_SPAN = 0.02           # V either side of the lock point

# pump runs
FIRST_EDGE = 5e-9          # first REF edge, after the PFD enable
SEARCH_CYCLES = 3
# The window comparators' input filters take about half a microsecond to
# reach their periodic state; with six warm cycles the spur read 0.2 dB
# higher at tt.
WARM_CYCLES = 30
MEASURED_CYCLES = 4
OFFSET_TOLERANCE = 0.5e-12
OFFSET_RUNS = 6
FIRST_DELAYS = (0.0, 20e-12)
HARMONICS = 2


# ---------------------------------------------------------------- measurement

def harmonic_amplitudes(time, value, frequency, start, cycles, harmonics=HARMONICS):
    """Amplitudes of the first harmonics of value over whole cycles from start.

    The waveform is fitted by least squares with an offset, a linear drift
    and the harmonics, so that a slow drift of the mean does not leak into
    them. Each sample is weighted by the time it stands for, because the
    simulator's steps are short only around the pump's pulses.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and value must be one-dimensional, of equal length and at least two samples")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("the waveform holds nan or inf")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"{cycles} is not a whole number of cycles")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    steps = np.diff(grid)
    weights = np.sqrt(np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2)

    columns = [np.ones_like(grid), (grid - start) / (stop - start)]
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * frequency * (grid - start)
        columns += [np.cos(angle), np.sin(angle)]
    fit = np.linalg.lstsq(np.column_stack(columns) * weights[:, None], samples * weights, rcond=None)[0]
    return np.hypot(fit[2::2], fit[3::2])


def ripple_pp(time, value, start, stop):
    """Peak-to-peak of value between start and stop, less its linear drift."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three samples in the ripple window")
    drift = np.polyfit(time[inside], value[inside], 1)
    rest = value[inside] - np.polyval(drift, time[inside])
    return float(rest.max() - rest.min())


def cycle_charges(time, current, centres, period):
    """Charge of current over one period centred on each given time."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for centre in centres:
        start, stop = centre - period / 2, centre + period / 2
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"cycle at {centre:.4g} s lies outside the waveform")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        samples = np.concatenate(([np.interp(start, time, current)], current[inside],
                                  [np.interp(stop, time, current)]))
        charges.append(float(np.trapezoid(samples, grid)))
    return np.array(charges)


def window_mean(time, value, start, stop):
    """Mean of value between start and stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    return float(cycle_charges(time, value, [(start + stop) / 2], stop - start)[0] / (stop - start))


def spur_dbc(kvco, amplitude, f_ref, order=1):
    """Sideband of narrow-band FM relative to the carrier.

    A ripple of the given amplitude at order times f_ref moves the
    frequency by kvco times the amplitude, so the modulation index is
    that over order times f_ref, and each sideband is half of it.
    """
    if kvco <= 0 or amplitude <= 0 or f_ref <= 0:
        raise MeasurementError("KVCO, ripple amplitude and reference frequency must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * order * f_ref))


def nearest_band(frequency_of, target, bands=BANDS):
    """The band whose frequency is nearest target, by bisection.

    Frequency falls as the band code rises. Probes are cached, so each band
    is simulated at most once.
    """
    found = {}

    def probe(band):
        if band not in found:
            found[band] = frequency_of(band)
        return found[band]

    # The ends are not probed first: a target beyond them walks the
    # bisection to the end pair, whose nearer band is the end band.
    low, high = 0, bands - 1
    while high - low > 1:
        middle = (low + high) // 2
        if probe(middle) >= target:
            low = middle
        else:
            high = middle
    if probe(low) < probe(high):
        raise MeasurementError(f"band {high} runs faster than band {low}")
    band = low if probe(low) - target <= target - probe(high) else high
    return band, found


def null_offset(charge_of, first, second, tolerance=OFFSET_TOLERANCE, runs=OFFSET_RUNS):
    """FB delay where the pump's net charge per cycle is zero, by the secant method.

    Returns the delay and the trials as (delay, charge) pairs. A search that
    has not settled within the given number of runs fails.
    """
    trials = [(first, charge_of(first)), (second, charge_of(second))]
    while len(trials) < runs:
        (d0, q0), (d1, q1) = trials[-2], trials[-1]
        if q1 == q0:
            raise MeasurementError("the net charge does not change with the FB delay")
        delay = d1 - q1 * (d1 - d0) / (q1 - q0)
        trials.append((delay, charge_of(delay)))
        if abs(delay - d1) < tolerance:
            return delay, trials
    raise MeasurementError(f"the FB delay did not settle within {runs} runs: "
                           + ", ".join(f"{1e12 * d:.3f} ps" for d, _ in trials))


# ---------------------------------------------------------------- decks

def includes(corner):
    return "\n".join([f".include {corner.header}", f".include {corner.netlist}",
                      f".include {ROOT / 'benches' / 'stimulus.spice'}"])


def oscillator_deck(corner, band, voltages, name):
    """CK, VREG and the ring's current at each VCTRL, one band, VCTRL from a source."""
    runs = []
    for index, vctrl in enumerate(voltages):
        runs += [f"alter VCTL dc={vctrl:.5f}",
                 f"tran 20p {OSC_STOP} 0 20p",
                 f"wrdata {name}_{index}.wrdata v(ck) v(vreg) i(VIRING)",
                 "destroy all"]
    return f"""regulated ring at one band
{includes(corner)}

VDD  vdd   0 {{vdd}}
VCTL vctrl 0 {voltages[0]:.5f}
{blocks.bias_block()}
{blocks.code_sources(band, 0)}
{blocks.oscillator()}
{blocks.RING_KICK.format(prefix='')}

.options method=trap
{BATCH}
{chr(10).join(runs)}
{QUIT}
"""


def pump_deck(corner, vctrl, delay, cycles, ring_load, name):
    """PFD, pump, bias, filter, window comparators and regulator from REF and
    FB at 50 MHz, FB delayed."""
    stop = FIRST_EDGE + (cycles - 0.5) * T_REF + 0.1e-9
    return f"""pfd, pump, filter, vwin and regulator at 50 MHz, FB delayed by {1e12 * delay:.3f} ps
{includes(corner)}

* supplies, the macro's apart from the stimulus drivers
VDD  vdd  0 {{vdd}}
VDRV vdrv 0 {{vdd}}

* reference, feedback and enables through kit inverters
VREFIN refin 0 pulse(0 {{vdd}} {FIRST_EDGE} 30p 30p {T_REF / 2} {T_REF})
XDREF  refin ref vdrv 0 drive
VFBIN  fbin  0 pulse(0 {{vdd}} {FIRST_EDGE + delay} 30p 30p {T_REF / 2} {T_REF})
XDFB   fbin  fb  vdrv 0 drive
VENIN  enin  0 {{vdd}}
XDEN   enin  en  vdrv 0 drive
VPFIN  pfin  0 pwl(0 0 2n 0 2.05n {{vdd}})
XDPF   pfin  pfden vdrv 0 drive
VPRIN  prin  0 0
XDPR   prin  preset vdrv 0 drive
* the logic's window clock, the inverted reference
VWCIN  wcin  0 pulse({{vdd}} 0 {FIRST_EDGE} 30p 30p {T_REF / 2} {T_REF})
XDWC   wcin  vwclk vdrv 0 drive

* pump code
VIC0   ic0in 0 {{{'vdd' if ICODE & 1 else 0}}}
XDIC0  ic0in icode0 vdrv 0 drive
VIC1   ic1in 0 {{{'vdd' if ICODE & 2 else 0}}}
XDIC1  ic1in icode1 vdrv 0 drive
VIC2   ic2in 0 {{{'vdd' if ICODE & 4 else 0}}}
XDIC2  ic2in icode2 vdrv 0 drive

* front end
* VAM carries the pump's output current alone, for its charge per cycle.
XBIAS  en ibcp ibldo vpreset vwh vwl vdd 0 bias
XPFD   ref fb pfden up upb dn dnb vdd 0 pfd
XCP    up upb dn dnb ibcp icode0 icode1 icode2 vpump vdd 0 cp
VAM    vpump vctrl 0
XLF    vctrl vpreset preset vdd 0 lf
Cw_vctrl vctrl 0 20f

* window comparators on VCTRL, their outputs into the logic's flops
XVWIN  vctrl vwh vwl vwclk whi wlo vdd 0 vwin
Cl_whi whi 0 5f
Cl_wlo wlo 0 5f
.ic v(vctrl)={vctrl:.5f} v(xlf.vz)={vctrl:.5f}

* regulator on VCTRL
* The ring is replaced by a resistor that draws its mean current at the
* lock point. A deck with the running ring took eight CPU minutes at tt
* and gave a 50 MHz component on VCTRL within 2 percent of this one.
XLDO   vctrl en ibldo vreg vdd 0 ldo
RRING  vreg 0 {ring_load:.2f}
Cw_vreg vreg 0 20f

* The ripple is microvolts, so the tolerance is a hundred times
* tighter than the default.
.options method=trap reltol=1e-5
{BATCH}
save v(ref) v(fb) v(vctrl) v(vreg) i(VAM)
tran 5p {stop:.6g} 0 100p
wrdata {name}.wrdata v(ref) v(fb) v(vctrl) v(vreg) i(VAM)
{QUIT}
"""


# ---------------------------------------------------------------- runs

class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.cpu = 0.0
        self.count = 0

    def run(self, text, name):
        used, _ = run_ngspice(text, self.corner.folder, name)
        self.cpu += used
        return self.corner.folder

    def oscillator(self, band, voltages):
        """CK frequency and the ring's load (VREG over its mean current) at each VCTRL."""
        self.count += 1
        name = f"osc{self.count:02d}"
        folder = self.run(oscillator_deck(self.corner, band, voltages, name), name)
        result = []
        for index in range(len(voltages)):
            data = measure.read_wrdata(folder / f"{name}_{index}.wrdata", ["time", "v(ck)", "v(vreg)", "i(viring)"])
            late = data["time"] >= OSC_SETTLE
            time = data["time"][late]
            rising = measure.edges(time, data["v(ck)"][late], self.corner.vdd / 2, "rise")
            if len(rising) < 2:
                raise MeasurementError(f"{name}_{index}: fewer than two CK edges after {OSC_SETTLE:.3g} s")
            start, stop = rising[0], rising[-1]
            current = window_mean(time, data["i(viring)"][late], start, stop)
            load = window_mean(time, data["v(vreg)"][late], start, stop) / current
            result.append(((len(rising) - 1) / (stop - start), load))
        return result

    def pump(self, vctrl, delay, cycles, ring_load):
        self.count += 1
        name = f"pump{self.count:02d}"
        folder = self.run(pump_deck(self.corner, vctrl, delay, cycles, ring_load, name), name)
        return measure.read_wrdata(folder / f"{name}.wrdata",
                                   ["time", "v(ref)", "v(fb)", "v(vctrl)", "v(vreg)", "i(vam)"])

    def ref_edges(self, data):
        return measure.edges(data["time"], data["v(ref)"], self.corner.vdd / 2, "rise")

    def charge(self, vctrl, delay, ring_load):
        """Mean net pump charge of the last two whole cycles of a short run."""
        data = self.pump(vctrl, delay, SEARCH_CYCLES, ring_load)
        edges = measure.last_edges(self.ref_edges(data), 2)
        return float(np.mean(cycle_charges(data["time"], data["i(vam)"], edges, T_REF)))


def main():
    corner = signoff_corner("spur_bench")
    bench = Bench(corner)
    vpreset = PRESET * corner.vdd
    try:
        # band nearest the target at VPRESET, as the band search leaves it
        band, _ = nearest_band(lambda code: bench.oscillator(code, [vpreset])[0][0], TARGET)

        # lock point, KVCO and ring load from two points around it
        voltages = [vpreset - KVCO_SPAN, vpreset + KVCO_SPAN]
        results = bench.oscillator(band, voltages)
        vlock, kvco = blocks.lock_point([(v, f) for v, (f, _) in zip(voltages, results)], TARGET)
        if abs(vlock - vpreset) > KVCO_SPAN:
            voltages = [vlock - KVCO_SPAN, vlock + KVCO_SPAN]
            results = bench.oscillator(band, voltages)
            vlock, kvco = blocks.lock_point([(v, f) for v, (f, _) in zip(voltages, results)], TARGET)
        ring_load = float(np.interp(vlock, voltages, [load for _, load in results]))

        # static phase offset: FB delay that nulls the pump's net charge
        delay, trials = null_offset(lambda trial: bench.charge(vlock, trial, ring_load), *FIRST_DELAYS)

        # steady state in lock
        data = bench.pump(vlock, delay, WARM_CYCLES + MEASURED_CYCLES, ring_load)
        measured = measure.last_edges(bench.ref_edges(data), MEASURED_CYCLES)
        start = measured[0] - T_REF / 2
        stop = start + MEASURED_CYCLES * T_REF
        vctrl = harmonic_amplitudes(data["time"], data["v(vctrl)"], F_REF, start, MEASURED_CYCLES)
        vreg = harmonic_amplitudes(data["time"], data["v(vreg)"], F_REF, start, MEASURED_CYCLES)
        ripple = ripple_pp(data["time"], data["v(vctrl)"], start, stop)
        charges = cycle_charges(data["time"], data["i(vam)"], measured, T_REF)
        fb = measure.edges(data["time"], data["v(fb)"], corner.vdd / 2, "rise")
        offset = float(np.mean(measure.phase_errors(measured, fb)))

        # The ring follows VREG, but the regulator's transfer at 50 MHz can
        # peak above one, so the larger of the two components is taken.
        spur = spur_dbc(kvco, max(vctrl[0], vreg[0]), F_REF)
        spur2 = spur_dbc(kvco, max(vctrl[1], vreg[1]), F_REF, order=2)
    except (RuntimeError, MeasurementError) as error:
        sys.exit(f"spur_bench: {error}")

    figures = {
        "band": band,
        "vctrl_lock_v": vlock,
        "kvco_ghz_v": kvco / 1e9,
        "ring_load_ohm": ring_load,
        "static_offset_ps": offset * 1e12,
        "offset_runs": len(trials),
        "residual_fc": float(np.max(np.abs(charges))) * 1e15,
        "ripple_pp_uv": ripple * 1e6,
        "ripple_ref_uv": vctrl[0] * 1e6,
        "ripple_2ref_uv": vctrl[1] * 1e6,
        "vreg_ref_uv": vreg[0] * 1e6,
        "ref_spur_dbc": spur,
        "ref2_spur_dbc": spur2,
        "cpu_min": bench.cpu / 60,
    }
    for name, value in figures.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()

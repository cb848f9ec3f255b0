#!/usr/bin/env python3
# ================================================================
# ripple_bench.py  deterministic jitter from 1 MHz supply ripple
# ================================================================

import os

# one thread each, because signoff runs a bench per core
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import math  # noqa: E402
import re  # noqa: E402
import resource  # noqa: E402
import sys  # noqa: E402
from dataclasses import dataclass  # noqa: E402
from functools import partial  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, measure, pll, transistor_loop  # noqa: E402
from model.measure import MeasurementError  # noqa: E402
from model.spice import BATCH, QUIT, run_ngspice, signoff_corner, together  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
CODES = 4 * blocks.COARSE_UNITS + blocks.QUARTER_UNITS + 1
RATIOS = (20.0,)

# ripple
RIPPLE_FREQUENCY = 1e6
RIPPLE_AMPLITUDE = 5e-3      # V, 10 mV peak to peak

# search probes, which time no figure
PROBE_STEPS = 30             # a cycle at the highest frequency expected
PROBE_SETTLE = 6e-9
PROBE_PERIODS = 5            # at the lowest frequency expected
BANK_RANGE = (0.4e9, 1.5e9)  # Hz, before any code is measured
PROBE_SPREAD = 1.25          # frequency estimates are good to this factor
SEARCH_ROUNDS = 8
GUESS_GAIN = 2.1             # KVCO / f near the window centre, 1/V, first guess only
LOCK_SPAN = 0.015            # V, half the least spacing of the two lock points

# sensitivity runs
SUPPLY_STEP = 5e-3           # V, the ripple's amplitude
RUN_STEPS = 75               # a cycle at the target
RUN_SETTLE = 3e-9            # the ring's first cycles
RUN_STOP = 25e-9             # a reference period of cycles after RUN_SETTLE, and its FB edge
LOCK_TOLERANCE = 0.01        # CK in the first run against the target


# ---------------------------------------------------------------- search

def next_codes(found, target):
    """Codes to probe next for target, none once two adjacent codes bracket it.

    found maps code to frequency and holds both ends of the bank. Frequency
    falls as the code rises. The next two codes are found on the straight
    line in log frequency through the two measured codes nearest the target,
    which need not lie either side of it, so that a pair of adjacent codes
    gives the local step of the bank.
    """
    codes = sorted(found)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasurementError("the search needs both ends of the bank")
    frequencies = [found[code] for code in codes]
    if np.any(np.diff(frequencies) >= 0):
        raise MeasurementError(f"the bank does not slow down code by code: {dict(zip(codes, frequencies))}")
    faster = [code for code in codes if found[code] >= target]
    slower = [code for code in codes if found[code] < target]
    if not faster or not slower:
        return []
    low, high = faster[-1], slower[0]
    if high - low == 1:
        return []
    first, second = sorted(sorted(codes, key=lambda code: abs(math.log(found[code] / target)))[:2])
    guess = first + (second - first) * math.log(found[first] / target) / math.log(found[first] / found[second])
    below = int(math.floor(guess))
    return sorted({min(max(code, low + 1), high - 1) for code in (below, below + 1)})


def nearest_code(found, target):
    """The measured code whose frequency is nearest target; beyond the bank, its end."""
    faster = [code for code in sorted(found) if found[code] >= target]
    slower = [code for code in sorted(found) if found[code] < target]
    if not slower:
        return CODES - 1
    if not faster:
        return 0
    low, high = faster[-1], slower[0]
    if high - low != 1:
        raise MeasurementError(f"codes {low} and {high} do not bracket {target / 1e6:.1f} MHz")
    return low if found[low] - target <= target - found[high] else high


def estimate(found, code):
    """A code's frequency, geometric between the nearest measured codes."""
    codes = sorted(found)
    return float(np.exp(np.interp(code, codes, np.log([found[c] for c in codes]))))


def probe_window(low, high):
    """(stop, step, settle) of a probe whose frequency lies between low and high."""
    return PROBE_SETTLE + PROBE_PERIODS / low, 1 / (PROBE_STEPS * high), PROBE_SETTLE


# ---------------------------------------------------------------- regulator

def regulator_ripple(supply, control, supply_current, control_current, filter_admittance):
    """VCTRL and VREG per volt of VDD ripple, with VCTRL on the loop filter.

    supply and control are VREG per volt of VDD and of VCTRL with VCTRL held,
    and the currents are those that the circuit drives into the holding
    source. The filter takes the current that VDD drives into VCTRL, less
    what the circuit's own input admittance takes back.
    """
    input_admittance = -control_current
    vctrl = supply_current / (filter_admittance + input_admittance)
    return vctrl, supply + control * vctrl


def vreg_gain(kvco, control_gain):
    """The ring's frequency slope against VREG from KVCO and VREG's DC gain from VCTRL."""
    if kvco <= 0:
        raise MeasurementError(f"KVCO of {kvco / 1e9:.3f} GHz/V is not positive")
    if not 0.5 < control_gain < 1.5:
        raise MeasurementError(f"VREG follows VCTRL with a gain of {control_gain:.3f}")
    return kvco / control_gain


# ---------------------------------------------------------------- supply step

def cycle_means(time, value, edges):
    """Mean of a sampled waveform over each interval between successive edges."""
    time, value, edges = (np.asarray(array, dtype=float) for array in (time, value, edges))
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and value must be one-dimensional, of equal length and at least two samples")
    if len(edges) < 2 or np.any(np.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the edges must be rising, at least two and inside the waveform")
    grid = np.union1d(time, edges)
    samples = np.interp(grid, time, value)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)))
    at_edges = integral[np.searchsorted(grid, edges)]
    return np.diff(at_edges) / np.diff(edges)


@dataclass
class Point:
    """Edges of one sensitivity run, and VREG's mean over each ring cycle."""
    ring: np.ndarray
    vreg: np.ndarray
    ck: np.ndarray
    clocks: np.ndarray      # CK and CKB rising edges together
    fb: np.ndarray


def rising_edges(time, value, level):
    """Rising crossings of level, each on a cubic through the four samples around it.

    A straight line between samples 13 ps apart misplaces a CK edge by up
    to 0.2 ps, against delay steps of about a picosecond from the supply step.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    found = measure.edges(time, value, level, "rise")
    refined = []
    for edge, index in zip(found, np.searchsorted(time, found) - 1):
        if index < 1 or index + 2 >= len(time):
            refined.append(edge)
            continue
        scale = time[index + 1] - time[index]
        local = (time[index - 1:index + 3] - time[index]) / scale
        roots = np.roots(np.polyfit(local, value[index - 1:index + 3] - level, 3))
        roots = time[index] + scale * roots[(abs(roots.imag) < 1e-9) & (abs(roots.real - 0.5) <= 0.5 + 1e-6)].real
        if len(roots) == 0:
            raise MeasurementError(f"no crossing of {level:.4g} V near {edge:.6g} s")
        refined.append(roots[np.argmin(abs(roots - edge))])
    return np.array(refined)


def paired_cycles(first, second, start, count):
    """Indices (begin, end) of the ring edges that bound count cycles of both
    runs from the first edge after start.

    Both runs start alike, so the start-up cancels cycle by cycle, and a
    whole reference period of cycles holds every state of the divider,
    which loads CK a little differently from cycle to cycle.
    """
    begin = int(np.searchsorted(first.ring, start))
    end = begin + count
    if min(len(first.ring), len(second.ring)) <= end:
        raise MeasurementError(f"fewer than {count} ring cycles after {start:.3g} s")
    period = (first.ring[end] - first.ring[begin]) / count
    if np.any(np.abs(second.ring[begin:end + 1] - first.ring[begin:end + 1]) > 0.25 * period):
        raise MeasurementError("the two runs' ring edges do not pair up")
    return begin, end


def direct_slope(first, second, cycles, through_vreg, step):
    """The ring's frequency slope against VDD past VREG, in Hz/V.

    Each cycle's frequency difference between the runs, less through_vreg
    times the difference of VREG's mean over the cycle, is what VDD does to
    the ring directly. Taking VREG off cycle by cycle also takes off the
    regulator's start-up, which differs a little between the two supplies
    and fades only over tens of nanoseconds.
    """
    begin, end = cycles
    frequency = [1 / np.diff(point.ring[begin:end + 1]) for point in (first, second)]
    vreg = [point.vreg[begin:end] for point in (first, second)]
    return float(np.mean(frequency[1] - frequency[0] - through_vreg * (vreg[1] - vreg[0]))) / step


def delays(later, earlier, most):
    """Time from the last edge of earlier before each edge of later."""
    later, earlier = np.asarray(later, dtype=float), np.asarray(earlier, dtype=float)
    if len(later) == 0:
        raise MeasurementError("no edge to time")
    index = np.searchsorted(earlier, later) - 1
    if np.any(index < 0):
        raise MeasurementError("an edge comes before any edge it is timed from")
    found = later - earlier[index]
    if np.any(found > most):
        raise MeasurementError(f"a delay of {found.max() * 1e12:.1f} ps exceeds {most * 1e12:.1f} ps, "
                               "so the edge it follows is ambiguous")
    return found


def delay_slope(pairs, most, step):
    """Mean delay of the first run, from its (later, earlier) edges, and the
    slope of the mean delay against VDD from the second."""
    mean = [float(np.mean(delays(later, earlier, most))) for later, earlier in pairs]
    if min(mean) <= 0:
        raise MeasurementError("a delay is not positive")
    return mean[0], (mean[1] - mean[0]) / step


# ---------------------------------------------------------------- jitter

def time_deviation(frequency_deviation, carrier, frequency=RIPPLE_FREQUENCY):
    """Amplitude in s of the time error of a clock whose frequency swings by
    frequency_deviation (amplitude, Hz) at the modulation frequency."""
    if carrier <= 0 or frequency <= 0:
        raise MeasurementError("carrier and modulation frequencies must be positive")
    return abs(frequency_deviation) / (2 * np.pi * frequency * carrier)


@dataclass
class Jitter:
    oscillator: float       # s, free-running time error amplitude
    ckgen: float            # s, ckgen delay amplitude
    divider: float          # s, CK to FB delay amplitude
    error_transfer: complex # 1 / (1 + G) at the ripple frequency

    @property
    def closed_loop(self):
        return 1 - self.error_transfer

    @property
    def locked_oscillator(self):
        return abs(self.error_transfer) * self.oscillator

    @property
    def divider_at_output(self):
        """A late FB moves CK early through the closed loop."""
        return abs(self.closed_loop) * self.divider

    @property
    def worst_pp(self):
        """Peak-to-peak with the three amplitudes added, whatever their phases.

        ckgen sits inside the loop, which corrects part of its delay, but it
        is taken in full.
        """
        parts = (self.oscillator, self.ckgen, self.divider)
        if not all(math.isfinite(part) and part >= 0 for part in parts):
            raise MeasurementError(f"amplitudes {parts} must be finite and not negative")
        return 2 * (self.locked_oscillator + self.ckgen + self.divider_at_output)


# ---------------------------------------------------------------- decks

def static_sources(levels):
    """Kit drivers holding named nets at 0 or VDD."""
    return "\n".join(f"V{name.upper()} {name}_in 0 {'{vdd}' if high else 0}\n"
                     f"XD{name.upper()} {name}_in {name} vdd 0 drive" for name, high in levels.items())


RESPONSE = "real(v(vreg)) imag(v(vreg)) real(i(VCT)) imag(i(VCT))"


def pump_lines(vdd):
    """Operating points with UP and then DN held on, echoing the current into VCTRL."""
    lines = []
    for name, on, off in (("up", "VUP", "VUPB"), ("down", "VDN", "VDNB")):
        lines += [f"alter {on} dc={vdd}", f"alter {off} dc=0", "op", "let pump = i(VCT)",
                  f'echo "pump_{name} $&pump"', f"alter {on} dc=0", f"alter {off} dc={vdd}"]
    return lines


def regulator_deck(corner, vctrl, load):
    icode = transistor_loop.ICODE_RESET
    pump = {"up": 0, "upb": 1, "dn": 0, "dnb": 1} | {f"icode{bit}": icode >> bit & 1 for bit in range(3)}
    return f"""regulator transfers from VDD and VCTRL to VREG with the ring's current
{blocks.includes(corner, corner.temp)}

VDD  vdd   0 {{vdd}} ac 1
VCT  vctrl 0 {vctrl:.5f} ac 0
* bias, with the pump in place of its stand-in load
{blocks.bias_block().replace('XIBCP', '*XIBCP')}
XLDO vctrl en ibldo vreg vdd 0 ldo
RL   vreg 0 {load:.1f}
Cw_vreg  vreg  0 20f
Cw_vctrl vctrl 0 20f

* pump off on VCTRL, as between reference edges in lock
{static_sources(pump)}
XCP  up upb dn dnb ibcp icode0 icode1 icode2 vctrl vdd 0 cp

{BATCH}
ac lin 3 1 {RIPPLE_FREQUENCY:g}
wrdata ripple_supply.data {RESPONSE}
alter @VDD[acmag]=0
alter @VCT[acmag]=1
ac lin 3 1 {RIPPLE_FREQUENCY:g}
wrdata ripple_control.data {RESPONSE}
ac dec 20 10k 2g
wrdata ripple_sweep.data mag(v(vreg))
{chr(10).join(pump_lines(corner.vdd))}
{QUIT}
"""


def sensitivity_deck(corner, setting, supplies, stop, step, tag):
    runs = []
    for index, supply in enumerate(supplies):
        runs += [f"alter VDD dc={supply:.6f}",
                 f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                 f"wrdata {tag}_{index}.data v(ckp) v(ckn) v(ck) v(ckb) v(fb) v(vreg)",
                 "destroy all"]
    return f"""regulated ring, ckgen and divider, N = {setting.ratio:g}, on {len(supplies)} supplies
{blocks.includes(corner, corner.temp)}

VDD  vdd   0 {{vdd}}
VCTL vctrl 0 {setting.vctrl:.6f}
{blocks.bias_block()}
{blocks.oscillator()}

* band code and swallow count
* The two levels come from one driver each, because no code moves in the run.
{static_sources({"chi": 1, "clo": 0})}
{chr(10).join(transistor_loop.code_lines(setting))}

* divider
* Its inputs add to the stand-in load on CK, which slows CK's edges a
* little and errs toward more delay in ckgen.
{blocks.divider()}
{blocks.RING_KICK.format(prefix='')}

* Without a 100 pS shunt on every node the operating point fails at the
* slow corner, and ngspice's transient operating point drops the kick.
* With the extracted bddr it also fails at fast, where the transient
* operating point then stalls, unless bddr's state nets start from one of
* their states (doc/failures/ripple-extracted-bddr-op.md).
.nodeset v(xbddr.a)=0 v(xbddr.b)={corner.vdd:.4f}
.options method=trap gshunt=1e-10
{BATCH}
{chr(10).join(runs)}
{QUIT}
"""


# ---------------------------------------------------------------- runs

def read_point(path, vdd):
    data = measure.read_wrdata(path, ["time", "v(ckp)", "v(ckn)", "v(ck)", "v(ckb)", "v(fb)", "v(vreg)"])
    # a failed operating point drops the kick and starts the ring at its
    # metastable point, which no error line reports
    if abs(data["v(ckp)"][0]) > 0.05 or abs(data["v(ckn)"][0] - 0.7) > 0.05:
        raise MeasurementError(f"{path.name}: the ring did not start from its kick")
    time, level = data["time"], vdd / 2
    ring = rising_edges(time, data["v(ckp)"] - data["v(ckn)"], 0.0)
    ck = rising_edges(time, data["v(ck)"], level)
    ckb = rising_edges(time, data["v(ckb)"], level)
    return Point(ring=ring, vreg=cycle_means(time, data["v(vreg)"], ring), ck=ck,
                 clocks=np.sort(np.concatenate([ck, ckb])), fb=rising_edges(time, data["v(fb)"], level))


@dataclass
class Lock:
    code: int
    vctrl: float            # V
    kvco: float             # Hz/V
    current: float          # A, ring


@dataclass
class Regulator:
    """VREG and the current into the held VCTRL per volt of VDD and of VCTRL,
    at the ripple frequency unless marked DC, and the pump's current."""
    supply: complex
    supply_current: complex
    control_dc: float
    control: complex
    control_current: complex
    pole: float             # Hz, -3 dB of VREG from VCTRL
    pump: float             # A, mean of UP and DN


class Bench:
    def __init__(self, corner):
        self.corner = corner
        self.vpreset = blocks.VPRESET_RATIO * corner.vdd
        self.cpu = {}

    def add(self, name, seconds):
        self.cpu[name] = self.cpu.get(name, 0.0) + seconds

    def probe(self, points, windows, tag):
        """CK frequency and ring current at (code, VCTRL) points."""
        tuning = [(code // 4, code % 4, vctrl / self.corner.vdd) for code, vctrl in points]
        frequencies, currents, used = blocks.tuning_run(self.corner, self.corner.temp, tuning, windows, tag)
        self.add("search", used)
        return frequencies, currents

    def search(self, targets):
        """Nearest code of each target at VPRESET, and the frequency and ring
        current of every code probed."""
        codes = [0, CODES - 1]
        frequencies, currents = self.probe([(code, self.vpreset) for code in codes],
                                           [probe_window(*BANK_RANGE)] * 2, "ends")
        found, drawn = dict(zip(codes, frequencies)), dict(zip(codes, currents))
        for round_ in range(SEARCH_ROUNDS):
            codes = sorted(set().union(*(next_codes(found, target) for target in targets)) - set(found))
            if not codes:
                return {target: nearest_code(found, target) for target in targets}, found, drawn
            windows = [probe_window(estimate(found, code) / PROBE_SPREAD, estimate(found, code) * PROBE_SPREAD)
                       for code in codes]
            frequencies, currents = self.probe([(code, self.vpreset) for code in codes], windows, f"search{round_}")
            found.update(zip(codes, frequencies))
            drawn.update(zip(codes, currents))
        raise MeasurementError(f"no code brackets every target after {SEARCH_ROUNDS} rounds")

    def lock(self, targets):
        """Each target's code, with its lock VCTRL, KVCO and ring current from
        VPRESET and one more point beyond a lock point guessed at the typical gain."""
        codes, found, drawn = self.search(targets)
        points = []
        for target in targets:
            guess = (target - found[codes[target]]) / (GUESS_GAIN * target)
            offset = 2 * guess if abs(guess) >= LOCK_SPAN else math.copysign(2 * LOCK_SPAN, guess)
            points.append((codes[target], self.vpreset + offset))
        windows = [probe_window(target / PROBE_SPREAD, target * PROBE_SPREAD) for target in targets]
        frequencies, currents = self.probe(points, windows, "lock")
        locks = {}
        for target, (code, vctrl), frequency, current in zip(targets, points, frequencies, currents):
            lock, kvco = blocks.lock_point([(self.vpreset, found[code]), (vctrl, frequency)], target)
            share = (lock - self.vpreset) / (vctrl - self.vpreset)
            current = drawn[code] + share * (current - drawn[code])
            locks[target] = Lock(code=code, vctrl=lock, kvco=kvco, current=current)
        return locks

    def regulator(self, lock):
        folder = self.corner.folder
        used, log = run_ngspice(regulator_deck(self.corner, lock.vctrl, lock.vctrl / lock.current), folder,
                                "ripple_regulator")
        self.add("regulator", used)
        found = {}
        for source in ("supply", "control"):
            data = measure.read_wrdata(folder / f"ripple_{source}.data", ["frequency", *RESPONSE.lower().split()])
            if data["frequency"][0] != 1 or not math.isclose(data["frequency"][-1], RIPPLE_FREQUENCY, rel_tol=1e-9):
                raise MeasurementError(f"ripple_{source}.data: not DC and {RIPPLE_FREQUENCY:g} Hz")
            found[source] = (data["real(v(vreg))"] + 1j * data["imag(v(vreg))"],
                             data["real(i(vct))"] + 1j * data["imag(i(vct))"])
        sweep = measure.read_wrdata(folder / "ripple_sweep.data", ["frequency", "mag(v(vreg))"])

        # the pump's current enters VCTRL, and its sink's leaves it
        pump = dict(re.findall(r"^pump_(up|down) (\S+)$", log, re.MULTILINE))
        if len(pump) != 2:
            raise MeasurementError("ripple_regulator: no pump current with UP or DN on")
        up, down = float(pump["up"]), -float(pump["down"])
        if up <= 0 or down <= 0:
            raise MeasurementError(f"ripple_regulator: pump currents {up:.3g} and {down:.3g} A")
        (supply, supply_current), (control, control_current) = found["supply"], found["control"]
        return Regulator(supply=supply[-1], supply_current=supply_current[-1], control_dc=control[0].real,
                         control=control[-1], control_current=control_current[-1],
                         pole=blocks.minus_3db(sweep["frequency"], sweep["mag(v(vreg))"]), pump=(up + down) / 2)

    def sensitivity(self, ratio, lock):
        """Edges of the ring, CK and FB at VDD and at VDD plus the step."""
        tag = f"sensitivity_n{ratio:g}"
        setting = transistor_loop.Setting(code=lock.code, vctrl=lock.vctrl, swallow=int(2 * (ratio - 15)))
        supplies = (self.corner.vdd, self.corner.vdd + SUPPLY_STEP)
        step = float(f"{1 / (RUN_STEPS * ratio * F_REF):.3g}")
        used, log = run_ngspice(sensitivity_deck(self.corner, setting, supplies, RUN_STOP, step, tag),
                                self.corner.folder, tag)
        if "Transient op started" in log:
            raise MeasurementError(f"{tag}: no operating point, see {tag}.log")
        return [read_point(self.corner.folder / f"{tag}_{index}.data", supply)
                for index, supply in enumerate(supplies)], used


# ---------------------------------------------------------------- figures

def ratio_figures(ratio, lock, regulator, loop_filter, points):
    target = ratio * F_REF
    first, second = points

    # frequency, ckgen and divider delay at VDD and VDD plus the step,
    # over one reference period of cycles
    if ratio != round(ratio):
        raise MeasurementError(f"N = {ratio:g} needs two reference periods for a whole number of cycles")
    begin, end = paired_cycles(first, second, RUN_SETTLE, round(ratio))
    frequency = (end - begin) / (first.ring[end] - first.ring[begin])
    if abs(frequency / target - 1) > LOCK_TOLERANCE:
        raise MeasurementError(f"N = {ratio:g}: CK runs at {frequency / 1e6:.2f} MHz, not near "
                               f"{target / 1e6:.0f} MHz")
    through_vreg = vreg_gain(lock.kvco, regulator.control_dc)
    direct = direct_slope(first, second, (begin, end), through_vreg, SUPPLY_STEP)
    inside = [(point.ring[begin], point.ring[end]) for point in points]
    ck = [point.ck[(point.ck > low) & (point.ck <= high)] for point, (low, high) in zip(points, inside)]
    fb = [point.fb[(point.fb > low) & (point.fb <= high)] for point, (low, high) in zip(points, inside)]
    if len(ck[0]) != end - begin or len(ck[1]) != end - begin:
        raise MeasurementError(f"N = {ratio:g}: {len(ck[0])} and {len(ck[1])} CK edges in {end - begin} cycles")
    if len(fb[0]) != 1 or len(fb[1]) != 1 or abs(fb[1][0] - fb[0][0]) > 0.25 / frequency:
        raise MeasurementError(f"N = {ratio:g}: FB edges {fb[0]} and {fb[1]} s do not pair up, one a period")
    ckgen_delay, ckgen_slope = delay_slope([(edges, point.ring) for edges, point in zip(ck, points)],
                                           0.8 / frequency, SUPPLY_STEP)
    divider_delay, divider_slope = delay_slope([(edges, point.clocks) for edges, point in zip(fb, points)],
                                               0.4 / frequency, SUPPLY_STEP)

    # The ring, ckgen and the divider follow VDD within a few of their own
    # cycles, far faster than 1 MHz, so their DC slopes hold at the ripple
    # frequency. Only the regulator and the filter on VCTRL respond
    # differently at 1 MHz, and the .ac run gives them.
    loop = pll.Loop(icp=regulator.pump, r=loop_filter.r, c1=loop_filter.c1, c2=loop_filter.c2,
                    kvco=lock.kvco, n=ratio, f_reg=regulator.pole, delay=T_REF / 2)
    filter_admittance = 1 / pll.filter_impedance(loop, 2j * np.pi * RIPPLE_FREQUENCY)
    vctrl_ripple, vreg_ripple = regulator_ripple(regulator.supply, regulator.control, regulator.supply_current,
                                                 regulator.control_current, filter_admittance)
    deviation = (through_vreg * vreg_ripple + direct) * RIPPLE_AMPLITUDE
    error_transfer = complex(1 / (1 + pll.open_loop(loop, RIPPLE_FREQUENCY)))
    jitter = Jitter(oscillator=time_deviation(deviation, target),
                    ckgen=abs(ckgen_slope) * RIPPLE_AMPLITUDE,
                    divider=abs(divider_slope) * RIPPLE_AMPLITUDE,
                    error_transfer=error_transfer)
    return {
        "code": lock.code,
        "vctrl_lock_v": lock.vctrl + (target - frequency) / lock.kvco,
        "ck_mhz": frequency / 1e6,
        "kvco_ghz_v": lock.kvco / 1e9,
        "kvreg_ghz_v": through_vreg / 1e9,
        "kvdd_direct_mhz_v": direct / 1e6,
        "icp_ua": regulator.pump * 1e6,
        "vctrl_ripple_uv": 2 * abs(vctrl_ripple) * RIPPLE_AMPLITUDE * 1e6,
        "vreg_ripple_uv": 2 * abs(vreg_ripple) * RIPPLE_AMPLITUDE * 1e6,
        "psrr_db": -20 * math.log10(abs(vreg_ripple)),
        "deviation_pp_khz": 2 * abs(deviation) / 1e3,
        "bandwidth_mhz": pll.bandwidth(loop) / 1e6,
        "error_transfer": abs(error_transfer),
        "closed_loop": abs(jitter.closed_loop),
        "oscillator_free_pp_ps": 2 * jitter.oscillator * 1e12,
        "oscillator_pp_ps": 2 * jitter.locked_oscillator * 1e12,
        "ckgen_delay_ps": ckgen_delay * 1e12,
        "ckgen_pp_ps": 2 * jitter.ckgen * 1e12,
        "divider_delay_ps": divider_delay * 1e12,
        "divider_pp_ps": 2 * jitter.divider_at_output * 1e12,
        "dj_pp_ps": jitter.worst_pp * 1e12,
    }


def ripple_figures(corner):
    bench = Bench(corner)
    targets = [ratio * F_REF for ratio in RATIOS]
    locks = bench.lock(targets)
    loop_filter, used = blocks.measure_filter(corner)
    bench.add("filter", used)
    regulators = [bench.regulator(locks[target]) for target in targets]
    runs = together(*(partial(bench.sensitivity, ratio, locks[target]) for ratio, target in zip(RATIOS, targets)))

    figures = {}
    for ratio, target, regulator, (points, used) in zip(RATIOS, targets, regulators, runs):
        bench.add("sensitivity", used)
        found = ratio_figures(ratio, locks[target], regulator, loop_filter, points)
        figures.update({f"n{ratio:g}_{name}": value for name, value in found.items()})
    worst = max(RATIOS, key=lambda ratio: figures[f"n{ratio:g}_dj_pp_ps"])
    figures["ratio"] = worst
    figures["dj_pp_ps"] = figures[f"n{worst:g}_dj_pp_ps"]
    figures.update({f"cpu_{name}_min": seconds / 60 for name, seconds in bench.cpu.items()})
    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_min"] = sum(bench.cpu.values()) / 60 + (usage.ru_utime + usage.ru_stime) / 60
    return figures


def main():
    corner = signoff_corner("ripple_bench")
    try:
        figures = ripple_figures(corner)
        lines = [measure.format_figure(name, float(value)) for name, value in figures.items()]
    except (RuntimeError, MeasurementError, ValueError) as error:
        sys.exit(f"ripple_bench: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

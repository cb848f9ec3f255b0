# ================================================================
# noise.py  phase-noise and jitter sources of the loop
# ================================================================
"""Noise sources of the loop as single-sided spectra on an offset grid.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every spectrum here is an estimate: the ring's from kicked
transients and .noise at frozen points of its cycle, the regulator's and
the pump's from .noise at their operating points.
"""

import math
import re
from dataclasses import dataclass
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import measure
from model.measure import MeasurementError
from model.spice import BATCH, QUIT, ROOT, run_ngspice, together

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
STIMULUS = ROOT / "benches" / "stimulus.spice"

F_REF = 50e6
VPRESET = 0.585                 # over VDD

COARSE_UNITS = 15
QUARTER_UNITS = 3
LAST_CODE = 4 * COARSE_UNITS + QUARTER_UNITS

# ring runs
SEARCH_STEP = 20e-12            # 50 steps a cycle where frequency is measured
JITTER_STEP = 5e-12             # 200 steps a cycle where phase is measured
# The band units' plates settle through their pull-ups with a time
# constant of about 4.4 ns, so the period still moves 0.1 ps a cycle at
# 14 ns; from 22 ns on it moves under 0.01 ps a cycle.
FREE_RUN = 36e-9
SETTLED = 22e-9                 # start-up from the kick has died away
KICK_CHARGE = 2e-15             # about 1.5 percent of a node's charge swing
KICK_EDGE = 1e-12
KICK_FLAT = 3e-12
KICK_PHASES = 20
SLOT_CYCLES = 4                 # kicked edge, then three for the settled phase
KICK_GROUPS = (("ckp", "ckn"), ("xring.p1",), ("xring.p2",))   # one kicked run each
BIAS_PHASES = 32
HOLD_OHM = 1.0
TINY = 1e-60                    # A^2/Hz, an exact zero on log axes

RING_NODES = ("ckp", "xring.p1", "xring.p2")
MIRROR_NODES = ("ckn", "xring.n1", "xring.n2")
NODE_NAMES = {"ckp": "ckp", "xring.p1": "p1", "xring.p2": "p2",
              "ckn": "ckn", "xring.n1": "n1", "xring.n2": "n2"}


# ================================================================
# spectra
# ================================================================

def power_law_integral(frequency, density, low, high):
    """Integral of a density from low to high, power law between grid points.

    The grid must cover the band, and every value must be positive, because
    each segment is integrated as a straight line on log-log axes.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("frequency and density must be one-dimensional, equal and of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("a frequency or density is nan or inf")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequency grid does not increase")
    if np.any(density <= 0):
        raise MeasurementError("a density is zero or negative")
    if not (0 < low < high):
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz lies outside the grid "
                               f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    values = log_interpolate(frequency, density, edges)

    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def log_interpolate(frequency, density, points):
    """Density at points, straight on log-log axes between grid points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    points = np.asarray(points, dtype=float)
    if np.any(points < frequency[0] * (1 - 1e-9)) or np.any(points > frequency[-1] * (1 + 1e-9)):
        raise MeasurementError(f"points from {points.min():.4g} to {points.max():.4g} Hz lie outside "
                               f"the grid {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if np.any(density <= 0):
        raise MeasurementError("a density is zero or negative")
    clipped = np.clip(np.log(points), math.log(frequency[0]), math.log(frequency[-1]))
    return np.exp(np.interp(clipped, np.log(frequency), np.log(density)))


def integrated_jitter(frequency, s_phi, carrier_hz, f_low=10e3, f_high=25e6):
    """RMS jitter in seconds of a single-sided phase spectrum in rad^2/Hz.

    sigma_phi^2 is the integral of S_phi from f_low to f_high, which is
    twice the integral of L, and sigma_t = sigma_phi / (2 pi f0).
    """
    if not carrier_hz > 0:
        raise MeasurementError(f"carrier {carrier_hz!r} Hz is not positive")
    variance = power_law_integral(frequency, s_phi, f_low, f_high)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def resistor_noise(r_ohm, temp_c, frequency):
    """4kTR of a resistor, V^2/Hz, flat over the grid."""
    if not r_ohm > 0:
        raise MeasurementError(f"resistance {r_ohm!r} Ohm is not positive")
    kelvin = temp_c + KELVIN
    if not kelvin > 0:
        raise MeasurementError(f"temperature {temp_c!r} C is below absolute zero")
    return np.full(len(np.asarray(frequency)), 4 * BOLTZMANN * kelvin * r_ohm)


def dbc(s_phi):
    """L in dBc/Hz of a single-sided phase spectrum, L = S_phi / 2."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


# ================================================================
# impulse sensitivity
# ================================================================

def settled_level(first, second, third):
    """Limit of a phase that relaxes geometrically, from three edges.

    A ring's amplitude disturbance dies by about a factor of four a cycle,
    so the tail is extrapolated (Aitken) when the ratio shows such a decay,
    and the last edge is taken as it stands when it does not.
    """
    step1, step2 = second - first, third - second
    if step1 == 0:
        return third
    ratio = step2 / step1
    if abs(ratio) > 0.5:
        return third
    return third + step2 * ratio / (1 - ratio)


def isf_from_edges(edges, kick_times, charges, fit_start):
    """Phase shift per unit charge of each kick, from the edges of one run.

    edges are the rising edges of the observed phase, kick_times the centres
    of the kicks and charges their charges into the node.  The period and
    the unkicked phase come from the edges between fit_start and the first
    kick.  Each kick's phase is taken from the edge before it, and its shift
    from the settled phase after it against the settled phase before it;
    an edge that comes earlier is a positive phase shift.

    Returns (period, phase in cycles, sensitivity in rad/C).
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if kick_times.shape != charges.shape or kick_times.ndim != 1 or len(kick_times) == 0:
        raise MeasurementError("kick times and charges must be one-dimensional, equal and not empty")
    if np.any(np.diff(kick_times) <= 0):
        raise MeasurementError("kick times do not increase")
    if np.any(charges == 0):
        raise MeasurementError("a kick has no charge")

    index = np.arange(len(edges))
    fitted = (edges >= fit_start) & (edges < kick_times[0])
    if np.count_nonzero(fitted) < 4:
        raise MeasurementError(f"{np.count_nonzero(fitted)} edges before the first kick, 4 needed")
    period, start = np.polyfit(index[fitted], edges[fitted], 1)
    offset = edges - (start + period * index)

    phases, sensitivity = [], []
    before = float(np.mean(offset[fitted][-3:]))
    for number, (time, charge) in enumerate(zip(kick_times, charges)):
        last = int(np.searchsorted(edges, time)) - 1
        if last < 0 or last + SLOT_CYCLES >= len(edges):
            raise MeasurementError(f"kick at {time:.6g} s has no edge before it or too few after it")
        settled = edges[last + SLOT_CYCLES]
        if number + 1 < len(kick_times) and kick_times[number + 1] <= settled:
            raise MeasurementError(f"kick at {kick_times[number + 1]:.6g} s comes before the phase "
                                   f"after the kick at {time:.6g} s has settled")
        after = settled_level(*offset[last + 2:last + SLOT_CYCLES + 1])
        shift = -2 * math.pi * (after - before) / period
        phases.append(((time - edges[last]) / period) % 1.0)
        sensitivity.append(shift / charge)
        before = after
    return period, np.array(phases), np.array(sensitivity)


def periodic_resample(phase, values, grid):
    """Values at grid phases (cycles), linear between points, period one."""
    phase = np.asarray(phase, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if len(phase) < 2 or phase.shape != values.shape:
        raise MeasurementError("two or more phases with one value each are needed")
    order = np.argsort(phase)
    return np.interp(np.asarray(grid, dtype=float) % 1.0, phase[order], values[order], period=1.0)


@dataclass(frozen=True)
class NodeSources:
    """The noise that enters one node over a cycle, on a uniform phase grid."""
    sensitivity: np.ndarray     # rad/C, phase shift per charge into the node
    white: np.ndarray           # A^2/Hz, every white source at the node together
    flicker: np.ndarray         # A^2/Hz, (devices, phases, offset frequencies)


def cyclostationary_phase_noise(frequency, nodes):
    """Single-sided S_phi in rad^2/Hz of a free-running oscillator.

    White noise at a node adds the cycle mean of h^2 S_w, so every harmonic
    of the sensitivity h counts.  Flicker is slow against the cycle, so each
    device's source is one process whose size follows its bias; it reaches
    the phase through the cycle mean of h sqrt(S_f), the effective DC value
    of the sensitivity.  Devices are independent and add in power.
    """
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise MeasurementError("offset frequencies must be positive")
    white = 0.0
    flicker = np.zeros_like(frequency)
    for node in nodes:
        h = np.asarray(node.sensitivity, dtype=float)
        source = np.asarray(node.white, dtype=float)
        modulated = np.asarray(node.flicker, dtype=float)
        if source.shape != h.shape or modulated.ndim != 3 or modulated.shape[1:] != (len(h), len(frequency)):
            raise MeasurementError("a node's sensitivity, white and flicker grids do not agree")
        if np.any(source < 0) or np.any(modulated < 0):
            raise MeasurementError("a noise density is negative")
        white += float(np.mean(h ** 2 * source))
        effective = np.mean(h[None, :, None] * np.sqrt(modulated), axis=1)
        flicker += np.sum(effective ** 2, axis=0)
    return (white + flicker) / (2 * math.pi * frequency) ** 2


# ================================================================
# ngspice output
# ================================================================

def read_noise_table(path, names=()):
    """Frequency and voltage densities (V/rtHz) from a wrdata noise file."""
    table = measure.read_wrdata(path, ["frequency", "onoise_spectrum", *names])
    if np.any(table["frequency"] <= 0):
        raise MeasurementError(f"{path}: a frequency is not positive")
    for name, values in table.items():
        if np.any(values < 0):
            raise MeasurementError(f"{path}: {name} is negative")
    return table


def echoed(log_text, tag, count):
    """Values of 'tag INDEX value' lines, every index from 0 to count - 1 once."""
    found = {}
    for index, value in re.findall(rf"^{re.escape(tag)} (\d+) (\S+)\s*$", log_text, re.MULTILINE):
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{tag} {index}: not a number: {value!r}") from None
        if not math.isfinite(number) or int(index) in found:
            raise MeasurementError(f"{tag} {index}: {value!r} is not finite or repeated")
        found[int(index)] = number
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise MeasurementError(f"{tag}: no value for {len(missing)} of {count}, first {missing[0]}")
    return np.array([found[index] for index in range(count)])


def flicker_names(log_text, prefix):
    """Flicker generators of the devices under one instance, from a 'display' listing."""
    pattern = rf"^\s+(onoise\.m\.{re.escape(prefix)}\.[^\s:]+\.1overf)\s*:"
    names = sorted({name.lower() for name in re.findall(pattern, log_text, re.MULTILINE)})
    if not names:
        raise MeasurementError(f"no flicker generator under {prefix} in the noise listing")
    return names


def sweep(frequency, top=None, points=10):
    """A decade sweep that covers the grid (and top) with a point to spare each end."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(frequency <= 0):
        raise MeasurementError("the offset grid needs two or more positive frequencies")
    stop = max(frequency.max(), top or 0.0)
    spare = 10 ** (1 / points)
    return f"dec {points} {frequency.min() / spare:.6g} {stop * spare * 1.001:.6g}"


# ================================================================
# ring
# ================================================================

def code_of(index):
    """Band code (coarse, quarter) of a step count, four quarter steps a unit."""
    if not 0 <= index <= LAST_CODE:
        raise MeasurementError(f"band step {index} lies outside 0 to {LAST_CODE}")
    return index // 4, index % 4


def band_pins(code):
    coarse, quarter = code
    if not (0 <= coarse <= COARSE_UNITS and 0 <= quarter <= QUARTER_UNITS):
        raise MeasurementError(f"band code {code} lies outside the bank")
    pins = ["on" if unit < coarse else "off" for unit in range(COARSE_UNITS)]
    pins += ["on" if unit < quarter else "off" for unit in range(QUARTER_UNITS)]
    return " ".join(pins)


# divider, retimer, obuf and routes on each of ckgen's outputs
CKGEN_LOADS = ("Cload_ck  ck  0 60f",
               "Cload_ckb ckb 0 60f")


def ring_circuit(corner, vreg, code, loaded=True):
    lines = [f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {STIMULUS}",
             "",
             "* supplies and band code",
             "VDD   vdd    0 {vdd}",
             f"VREG  vreg   0 {vreg:.6g}",
             "VON   on_in  0 {vdd}",
             "VOFF  off_in 0 0",
             "XDON  on_in  on  vdd 0 drive",
             "XDOFF off_in off vdd 0 drive",
             "",
             "* ring",
             f"XRING vreg {band_pins(code)}",
             "+ ckp ckn vdd 0 ring"]
    if loaded:
        lines += ["",
                  "* ckgen and its loads",
                  "XCKG      ckp ckn ck ckb vdd 0 ckgen",
                  "Cw_ckp    ckp 0 3f",
                  "Cw_ckn    ckn 0 3f",
                  *CKGEN_LOADS,
                  "",
                  "* start in the antiphase mode",
                  f".ic v(ckp)=0 v(ckn)={0.66 * vreg:.4f}"]
    return lines


def transient_deck(corner, vreg, code, stop, step, name, extra=()):
    saved = " ".join(["v(ckp)", "v(ckn)", *(f"v({node})" for node in RING_NODES[1:] + MIRROR_NODES[1:]),
                      "i(vreg)"])
    return "\n".join([f"ring {name}",
                      *ring_circuit(corner, vreg, code),
                      *extra,
                      "",
                      ".options method=trap klu",
                      BATCH,
                      f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                      f"wrdata {name}.txt {saved}",
                      QUIT,
                      ""])


def ring_run(corner, vreg, code, folder, name, stop, step, extra=()):
    run_ngspice(transient_deck(corner, vreg, code, stop, step, name, extra), folder, name)
    return measure.read_wrdata(folder / f"{name}.txt", ["time", "v(ckp)", "v(ckn)", "i(vreg)"])


class KickPlan(NamedTuple):
    nodes: list
    times: np.ndarray
    charges: np.ndarray


def kick_plan(first_edge, period, charge=KICK_CHARGE, phases=KICK_PHASES, nodes=None):
    """Kicks of one run, one every SLOT_CYCLES + 1 cycles, on the given
    nodes or on all.

    Each node of the positive ring is kicked at every phase, with the sign
    alternating so that the shifts do not pile up into a phase drift. Two
    kicks on CKP are repeated at twice the charge, and four on CKN check the
    symmetry of the two rings.
    """
    entries = []
    for node in RING_NODES:
        for step in range(phases):
            sign = 1 if step % 2 == 0 else -1
            entries.append((node, (step + 0.5) / phases, sign * charge))
            if node == "ckp" and step in (0, phases // 2):
                entries.append((node, (step + 0.5) / phases, 2 * sign * charge))
    for count, step in enumerate(range(0, phases, phases // 4)):
        entries.append(("ckn", (step + 0.5) / phases, (1 if count % 2 == 0 else -1) * charge))
    if nodes is not None:
        entries = [entry for entry in entries if entry[0] in nodes]

    # one spare cycle a slot, so that the drift of the kicks' own shifts
    # never brings a kick before the edge that settles the last one
    times = [first_edge + (1 + (SLOT_CYCLES + 1) * slot + phase) * period for slot, (_, phase, _) in enumerate(entries)]
    return KickPlan([node for node, _, _ in entries], np.array(times), np.array([q for _, _, q in entries]))


def kick_pwl(label, node, kicks, flat=KICK_FLAT):
    """A current source of ideal pulses into a node, one (time, charge) a kick."""
    points = ["0 0"]
    for time, charge in kicks:
        peak = charge / (flat + KICK_EDGE)
        start = time - flat / 2 - KICK_EDGE
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {peak:.6e}",
                   f"{start + KICK_EDGE + flat:.6e} {peak:.6e}",
                   f"{start + 2 * KICK_EDGE + flat:.6e} 0"]
    return ([f"IK{label} 0 {node} pwl("]
            + [f"+ {'  '.join(points[first:first + 4])}" for first in range(0, len(points), 4)]
            + ["+ )"])


def kick_sources(plan):
    """One current source a kicked node, charge into the node."""
    lines = ["", "* kicks, ideal current pulses for the sensitivity only"]
    for node in dict.fromkeys(plan.nodes):
        kicks = [(time, charge) for kicked, time, charge in zip(plan.nodes, plan.times, plan.charges)
                 if kicked == node]
        lines += kick_pwl(NODE_NAMES[node], node, kicks)
    return lines


def hold_lines(node, label, voltage):
    """A node held at a voltage through a noiseless resistor."""
    return [f"RH{label} {node} h{label} {HOLD_OHM} noisy=0",
            f"VH{label} h{label} 0 dc {voltage:.6f} ac 0"]


def frozen_points(lines, points, held, analysed, span, names, frequency, discover=False, width=1):
    """The rest of a frozen deck: at each bias point the holds (node, label)
    move to the point's voltages and each analysed node is swept; with
    discover, the deck ends at the first sweep's noise listing."""
    for point, voltages in enumerate(points):
        lines.append(f"* bias point {point}")
        lines += [f"alter VH{label} dc={voltages[node]:.6f}" for node, label in held]
        for number, (node, label) in enumerate(analysed):
            lines += held_node_noise(node, label, span, names, f"noise_{point:02d}_{number:0{width}d}.txt",
                                     f"cap{number:0{width}d}", point, frequency, discover)
            if discover:
                return "\n".join(lines + [QUIT, ""])
    return "\n".join(lines + [QUIT, ""])


def held_node_noise(node, label, span, names, table, tag, point, frequency, discover=False):
    """.noise of one held node's short-circuit current and its capacitance
    at the bias point in force; with discover, the noise listing instead."""
    lines = [f"alter @vh{label}[acmag]=1",
             f"noise v({node},h{label}) VH{label} {span} 1",
             "setplot noise1"]
    if discover:
        return lines + ["display"]
    return lines + [f"wrdata {table} onoise_spectrum {' '.join(names)}",
                    "destroy all",
                    f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                    f"let cnode = abs(imag(i(vh{label})))/(2*pi*{frequency:.6g})",
                    f'echo "{tag} {point} $&cnode"',
                    "destroy all",
                    f"alter @vh{label}[acmag]=0"]


def frozen_deck(corner, vreg, code, voltages, names, frequency, carrier, discover=False):
    """.noise and node capacitance of the ring frozen at bias points.

    Every node of both rings is held at its voltage through a noiseless
    1 Ohm, so the voltage across it is the short-circuit noise current of
    the node. Only the positive ring's nodes are analysed. ckgen is left
    out, because its devices reach the ring only through gate-drain
    capacitance.
    """
    nodes = RING_NODES + MIRROR_NODES
    lines = [f"ring frozen at {len(voltages)} points of its cycle",
             *ring_circuit(corner, vreg, code, loaded=False),
             "",
             "* node holds"]
    for node in nodes:
        lines += hold_lines(node, NODE_NAMES[node], voltages[0][node])
    lines += ["", BATCH]

    span = sweep(frequency, 1.2 * carrier, points=5)
    return frozen_points(lines, voltages, [(node, NODE_NAMES[node]) for node in nodes],
                         [(node, NODE_NAMES[node]) for node in RING_NODES], span, names, carrier, discover)


class RingNoise(NamedTuple):
    carrier_hz: float
    s_phi: np.ndarray           # rad^2/Hz on the offset grid
    s_phi_white: np.ndarray     # its part from white sources alone
    phase: np.ndarray           # cycles from the CKP rising crossing
    isf: dict                   # node -> Gamma on the phase grid, normalised to C VREG
    kicked: dict                # node -> (phase, Gamma) of the kicks themselves
    charge_swing: dict          # node -> qmax = C VREG, C
    doubling_ratio: float       # shift at twice the charge over the shift at the charge
    symmetry: float             # CKN against CKP half a cycle on, over the CKP peak
    supply_current: float       # A from VREG


def ring_phase_noise(corner, vreg, code, frequency, folder=None):
    """(carrier_hz, S_phi) of the free-running ring, as ring_noise finds them."""
    result = ring_noise(corner, vreg, code, frequency, folder)
    return result.carrier_hz, result.s_phi


def kicked_shifts(corner, vreg, code, folder, name, plan, period):
    """Period, phases and sensitivities of one kicked run."""
    stop = plan.times[-1] + (SLOT_CYCLES + 1) * period
    kicked = ring_run(corner, vreg, code, folder, name, stop, JITTER_STEP, kick_sources(plan))
    edges = measure.edges(kicked["time"], kicked["v(ckp)"], vreg / 2, "rise")
    return isf_from_edges(edges, plan.times, plan.charges, SETTLED)


def ring_noise(corner, vreg, code, frequency, folder=None):
    """Free-running phase noise of the loaded ring at a band code.

    The ring runs on an ideal VREG (the regulator's noise is its own line),
    its band code comes through kit drivers and ckgen loads it. The two
    rings are taken as mirror images, so a node of the negative ring acts
    as its positive twin half a cycle later; four kicks on CKN check this.
    """
    folder = Path(folder or corner.folder)
    frequency = np.asarray(frequency, dtype=float)

    # free run: period, supply current and node voltages over one cycle
    free = ring_run(corner, vreg, code, folder, "free", FREE_RUN, JITTER_STEP)
    rising = measure.edges(free["time"], free["v(ckp)"], vreg / 2, "rise")
    rising = rising[rising > SETTLED]
    if len(rising) < 5:
        raise MeasurementError(f"{len(rising)} settled CKP edges in the free run, 5 needed")
    period = float(np.polyfit(np.arange(len(rising)), rising, 1)[0])
    cycle = (free["time"] >= rising[-2]) & (free["time"] <= rising[-1])
    supply_current = -float(np.trapezoid(free["i(vreg)"][cycle], free["time"][cycle]) / (rising[-1] - rising[-2]))

    grid = np.arange(BIAS_PHASES) / BIAS_PHASES
    voltages = [{node: float(np.interp(time, free["time"], free[f"v({node})"])) for node in RING_NODES + MIRROR_NODES}
                for time in rising[-2] + grid * period]

    # kicked runs, one a group of nodes, side by side where cores are idle
    plans = [kick_plan(rising[-1], period, nodes=group) for group in KICK_GROUPS]
    found = together(*(partial(kicked_shifts, corner, vreg, code, folder, f"kicked_{number}", plan, period)
                       for number, plan in enumerate(plans)))
    period = float(np.mean([run_period for run_period, _, _ in found]))
    phases = np.concatenate([run_phases for _, run_phases, _ in found])
    sensitivity = np.concatenate([run_sensitivity for _, _, run_sensitivity in found])
    nodes = np.array([node for plan in plans for node in plan.nodes])
    charges = np.concatenate([plan.charges for plan in plans])

    # linearity and symmetry checks
    doubled = np.abs(charges) > 1.5 * KICK_CHARGE
    partners = np.nonzero(doubled)[0] - 1
    ratio = float(np.mean(sensitivity[doubled] * charges[doubled]
                          / (sensitivity[partners] * charges[partners])))
    if not 1.8 <= ratio <= 2.2:
        raise MeasurementError(f"twice the charge shifts the phase {ratio:.3f} times as far, so the kicks "
                               "are not small")
    own = {node: (phases[(nodes == node) & ~doubled], sensitivity[(nodes == node) & ~doubled])
           for node in RING_NODES}
    mirror = nodes == "ckn"
    expected = periodic_resample(*own["ckp"], phases[mirror] - 0.5)
    symmetry = float(np.max(np.abs(sensitivity[mirror] - expected)) / np.max(np.abs(own["ckp"][1])))
    if symmetry > 0.1:
        raise MeasurementError(f"CKN's sensitivity differs from CKP's by {100 * symmetry:.1f} percent of its "
                               "peak, so the rings are not mirror images")

    # frozen copies: device noise and node capacitance at each bias point
    _, log_text = run_ngspice(frozen_deck(corner, vreg, code, voltages, [], frequency, 1 / period, discover=True),
                              folder, "listing")
    names = flicker_names(log_text, "xring")
    _, log_text = run_ngspice(frozen_deck(corner, vreg, code, voltages, names, frequency, 1 / period),
                              folder, "frozen")

    sources, isf, kicked_isf, swing = [], {}, {}, {}
    for number, node in enumerate(RING_NODES):
        h = periodic_resample(*own[node], grid)
        white = np.empty(BIAS_PHASES)
        flicker = np.empty((len(names), BIAS_PHASES, len(frequency)))
        for point in range(BIAS_PHASES):
            table = read_noise_table(folder / f"noise_{point:02d}_{number}.txt", names)
            parts = np.array([table[name] for name in names]) / HOLD_OHM
            total = (table["onoise_spectrum"] / HOLD_OHM) ** 2

            # white sources are flat, so they are read at the top of the sweep, above the carrier
            white[point] = max(total[-1] - float(np.sum(parts[:, -1] ** 2)), 0.0)
            for device, part in enumerate(parts):
                flicker[device, point] = log_interpolate(table["frequency"], np.maximum(part ** 2, TINY), frequency)
        half = BIAS_PHASES // 2
        sources += [NodeSources(h, white, flicker),
                    NodeSources(np.roll(h, half), np.roll(white, half), np.roll(flicker, half, axis=1))]

        label = NODE_NAMES[node]
        swing[label] = float(np.mean(echoed(log_text, f"cap{number}", BIAS_PHASES))) * vreg
        isf[label] = h * swing[label]
        kicked_isf[label] = (own[node][0], own[node][1] * swing[label])

    s_phi = cyclostationary_phase_noise(frequency, sources)
    quiet = [NodeSources(node.sensitivity, node.white, np.zeros_like(node.flicker)) for node in sources]
    s_phi_white = cyclostationary_phase_noise(frequency, quiet)
    return RingNoise(1 / period, s_phi, s_phi_white, grid, isf, kicked_isf, swing, ratio, symmetry, supply_current)


# ================================================================
# regulator
# ================================================================

# diodes that take the sink of a block the deck leaves out
PUMP_DIODE = "XIBCP  ibcp  ibcp  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"
LDO_DIODE  = "XIBLDO ibldo ibldo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"


def bias_lines(corner, load):
    """The bias block, enabled through a kit driver, and one diode load."""
    return [f".include {corner.header}",
            f".include {corner.netlist}",
            f".include {STIMULUS}",
            "",
            "* supply, enable and bias",
            "VDD   vdd   0 {vdd}",
            "VEN   en_in 0 {vdd}",
            "XDEN  en_in en vdd 0 drive",
            "XBIAS en ibcp ibldo vpreset vwh vwl vdd 0 bias",
            load]


def noise_run(lines, analysis, frequency, folder, name):
    """One .noise sweep of a deck's lines; its output noise table."""
    deck = "\n".join([lines, BATCH, f"noise {analysis} {sweep(frequency)}", "setplot noise1",
                      f"wrdata {name}.txt onoise_spectrum", QUIT, ""])
    run_ngspice(deck, folder, name)
    return read_noise_table(folder / f"{name}.txt")


def regulator_noise(corner, vctrl, load_ohm, frequency, folder=None):
    """Output noise of the regulator on VREG, V^2/Hz.

    VCTRL is held by its source, so the filter and the loop are left to the
    loop model. The load stands in for the ring's current and is noiseless,
    because the ring's own noise is its own line.
    """
    folder = Path(folder or corner.folder)
    if not load_ohm > 0:
        raise MeasurementError(f"load {load_ohm!r} Ohm is not positive")
    deck = "\n".join([
        "regulator output noise",
        *bias_lines(corner, PUMP_DIODE),
        "",
        "* regulator and the ring's current",
        f"VCTL  vctrl 0 dc {vctrl:.6g} ac 1",
        "XLDO  vctrl en ibldo vreg vdd 0 ldo",
        f"RLOAD vreg  0 {load_ohm:.6g} noisy=0",
        "CLOAD vreg  0 2p  $ the ring's supply capacitance, as the ldo bench takes it",
        ""])
    table = noise_run(deck, "v(vreg) VCTL", frequency, folder, "regulator")
    return log_interpolate(table["frequency"], table["onoise_spectrum"] ** 2, frequency)


# ================================================================
# charge pump
# ================================================================

SENSE_OHM = 100.0


def pump_fraction(corner, vctrl, folder):
    """Width of the PFD's reset pulse in lock over the reference period.

    REF and FB rise together through kit drivers, the PFD drives the pump,
    and the mean of the UP and DN widths is taken on the second edge pair.
    """
    deck = "\n".join([
        "pfd reset pulse in lock",
        *bias_lines(corner, LDO_DIODE),
        "",
        "* REF and FB together, and the code at its reset value",
        f"VREF  ref_in 0 pulse(0 {{vdd}} 5n 50p 50p {0.5 / F_REF - 50e-12:.6g} {1 / F_REF:.6g})",
        f"VFB   fb_in  0 pulse(0 {{vdd}} 5n 50p 50p {0.5 / F_REF - 50e-12:.6g} {1 / F_REF:.6g})",
        "VON   on_in  0 {vdd}",
        "VOFF  off_in 0 0",
        "XDREF ref_in ref vdd 0 drive",
        "XDFB  fb_in  fb  vdd 0 drive",
        "XDON  on_in  on  vdd 0 drive",
        "XDOFF off_in off vdd 0 drive",
        "",
        "* detector and pump",
        "XPFD  ref fb on up upb dn dnb vdd 0 pfd",
        "XCP   up upb dn dnb ibcp on off off vctrl vdd 0 cp",
        f"VCTL  vctrl 0 {vctrl:.6g}",
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 5p {5e-9 + 1.5 / F_REF:.6g} 0 10p",
        "let half = 0.5*v(vdd)[0]",
        f"meas tran wup trig v(up) val=$&half rise=1 td={5e-9 + 0.5 / F_REF:.6g} targ v(up) val=$&half fall=1 "
        f"td={5e-9 + 0.5 / F_REF:.6g}",
        f"meas tran wdn trig v(dn) val=$&half rise=1 td={5e-9 + 0.5 / F_REF:.6g} targ v(dn) val=$&half fall=1 "
        f"td={5e-9 + 0.5 / F_REF:.6g}",
        'echo "width 0 $&wup"',
        'echo "width 1 $&wdn"',
        QUIT,
        ""])
    _, log_text = run_ngspice(deck, folder, "pfd_pulse")
    widths = echoed(log_text, "width", 2)
    if np.any(widths <= 0) or np.any(widths > 0.5 / F_REF):
        raise MeasurementError(f"PFD pulse widths {widths} s are not a reset pulse")
    return float(np.mean(widths)) * F_REF


def pump_noise(corner, vctrl, frequency, folder=None, fraction=None):
    """Noise current of the pump into VCTRL with UP and DN both on, A^2/Hz.

    The bias block feeds IBN and ICODE is 1, so the bias noise carried by
    the mirrors is included. VCTRL is held through a noiseless 100 Ohm, far
    below the pump's output resistance. Returns (S_i, fraction), where the
    fraction of the reference period in which the pump conducts in lock
    comes from a short PFD transient unless it is given. Averaged over the
    reference period, noise that is fast against it reaches the filter at
    fraction times S_i, and noise that is slow against it at fraction
    squared times S_i.
    """
    folder = Path(folder or corner.folder)
    deck = "\n".join([
        "charge pump noise with both sources on",
        *bias_lines(corner, LDO_DIODE),
        "",
        "* both switches on, ICODE 1",
        "VON   on_in  0 {vdd}",
        "VOFF  off_in 0 0",
        "XDON  on_in  on  vdd 0 drive",
        "XDOFF off_in off vdd 0 drive",
        "XCP   on off on off ibcp on off off vctrl vdd 0 cp",
        "",
        "* VCTRL held",
        f"RSENSE vctrl hold {SENSE_OHM:.6g} noisy=0",
        f"VHOLD  hold  0 dc {vctrl:.6g} ac 1",
        ""])
    table = noise_run(deck, "v(vctrl,hold) VHOLD", frequency, folder, "pump")
    s_i = log_interpolate(table["frequency"], (table["onoise_spectrum"] / SENSE_OHM) ** 2, frequency)
    if fraction is None:
        fraction = pump_fraction(corner, vctrl, folder)
    if not 0 < fraction < 1:
        raise MeasurementError(f"conducting fraction {fraction!r} is not between 0 and 1")
    return s_i, fraction

# ================================================================
# edge_noise.py  timing noise of the driven blocks
# ================================================================
"""Timing noise of ckgen, the retimer, the PFD and obuf, as estimates.

A driven block's device noise moves its output edges but, unlike the
ring's, does not pile up from cycle to cycle: the timing error of one
event is the integral over the event of a sensitivity h(t), seconds per
coulomb into a node, times the node's noise current. h comes from kicked
transients of the block in its deck, the noise currents from .noise of
the block frozen at the same instants, every node held through a
noiseless 1 Ohm as for the ring (model/noise.py). ngspice has no periodic
noise analysis, so every figure here is an estimate.

White noise leaves the events independent, each with the variance

    sigma^2 = sum over nodes of the integral of h^2 S_w / 2   (S_w single-sided)

and independent events at the rate f_e have the single-sided density
2 sigma^2 / f_e from 0 to f_e / 2: the whole band of the noise folds
below half the event rate. Flicker is slow against an event, so each
device is one process whose size follows its bias, as for the ring:

    S_t(f) = sum over devices and nodes of (integral of h sqrt(S_f))^2

A kick's effect on the next event is added to its own, which is exact for
noise slow against the event rate and is checked to be small. A bias node
whose kicks outlast the event is not kicked: a steady current into it
gives its sensitivity, which carries its cycle-mean noise current at
offsets below its own bandwidth. The phase at a carrier f0 is
S_phi = (2 pi f0)^2 S_t.
"""

import math
from dataclasses import dataclass
from functools import partial
from pathlib import Path
from typing import Callable, NamedTuple

import numpy as np

from model import measure
from model.measure import MeasurementError
from model.noise import (CKGEN_LOADS, HOLD_OHM, LDO_DIODE, STIMULUS, TINY, bias_lines, echoed, flicker_names,
                         frozen_points, hold_lines, kick_pwl, log_interpolate, read_noise_table, ring_circuit, sweep)
from model.spice import BATCH, QUIT, run_ngspice, together

KICK_SHARE = 0.005              # a kick's charge over the node's C VDD; at 1.5 percent a kick on CK
                                # at its own crossing moved it half as far again one way as the other
KICK_FLAT = 2e-12
CAP_FREQUENCY = 1e9             # Hz, where the nodes' capacitance is read
CHUNKS = 6                      # kicked runs of a block, side by side where cores are idle
LEAK_LIMIT = 0.25               # largest next-event share of a kick's effect, on any kicked node


@dataclass(frozen=True)
class EdgeBlock:
    """A driven block in its deck, and how its events are timed."""
    name: str
    circuit: tuple              # the transient deck's circuit lines
    frozen: tuple               # the block alone with its inputs, for .noise
    inputs: tuple               # held in the frozen deck, not analysed
    nodes: tuple                # kicked and analysed, the observed output first
    saved: tuple                # vectors the transient writes
    events: Callable            # table -> (event edge times, timing quantity)
    period: float               # event period in the deck, s
    settle: float               # events before this are not used, s
    window: tuple               # (before, after, step) of the fine grid about each event edge, s
    coarse: int                 # points over the rest of the event period
    rate: float                 # events a second in the chip
    prefix: str                 # instance path of the block's devices
    vdd: float
    twice: tuple = ()           # nodes whose noise counts twice, for a mirror half not kicked
    slow: tuple = ()            # (node, current): bias nodes slower than an event, taken by a DC sensitivity
    step: float = 5e-12


class EdgeNoise(NamedTuple):
    name: str
    rate: float                 # events a second in the chip
    offsets: np.ndarray         # s from the event edge
    sensitivity: dict           # node -> h in s/C on the offsets
    s_t: np.ndarray             # s^2/Hz on the offset grid, single-sided
    s_t_white: np.ndarray       # its part from white sources
    sigma_white: float          # s, rms of one event from white sources
    doubling_ratio: float       # shift at twice the charge over the shift at the charge
    leak: float                 # next event's share of a kick's effect, largest over the kicked nodes
    floor: float                # s, rms event-to-event scatter of the unkicked run


def label(node):
    return node.replace(".", "_")


def grid_offsets(block):
    """Fine points about the event edge, coarse ones over the rest of the period."""
    before, after, step = block.window
    fine = np.arange(-before, after + step / 2, step)
    gap = (block.period - (fine[-1] - fine[0])) / (block.coarse + 1)
    if gap <= step:
        raise MeasurementError(f"{block.name}: the fine window fills the event period")
    coarse = fine[0] - gap * np.arange(block.coarse, 0, -1)
    return np.concatenate([coarse, fine])


def periodic_weights(offsets, period):
    """Trapezoid weights of points that repeat with the period."""
    padded = np.concatenate([[offsets[-1] - period], offsets, [offsets[0] + period]])
    return (padded[2:] - padded[:-2]) / 2


def transient_deck(block, stop, name, extra=()):
    return "\n".join([f"{block.name} {name}", *block.circuit, *extra, "",
                      ".options method=trap klu", BATCH,
                      f"tran {block.step:.6g} {stop:.6g} 0 {block.step:.6g}",
                      f"wrdata {name}.txt {' '.join(block.saved)}",
                      QUIT, ""])


def free_run(block, folder, name="free", extra=()):
    """Waveforms, settled event edges and timing quantities, and the event
    period of an unkicked run; extra lines go into its deck."""
    stop = block.settle + 8 * block.period
    run_ngspice(transient_deck(block, stop, name, extra), folder, name)
    table = measure.read_wrdata(folder / f"{name}.txt")
    edges, quantity = block.events(table)
    keep = edges > block.settle
    if np.count_nonzero(keep) < 5:
        raise MeasurementError(f"{block.name}: {np.count_nonzero(keep)} settled events in the free run, 5 needed")
    edges, quantity = edges[keep], quantity[keep]
    spacing = np.diff(edges)
    period = float(np.polyfit(np.arange(len(edges)), edges, 1)[0])
    if np.max(np.abs(spacing - period)) > 0.02 * period or abs(period - block.period) > 0.1 * block.period:
        raise MeasurementError(f"{block.name}: events {spacing.min():.4g} to {spacing.max():.4g} s apart, "
                               f"not every {block.period:.4g} s")
    return table, edges, quantity, period


def frozen_deck(block, points, names, discover=False):
    """.noise and node capacitance of the block frozen at each point."""
    held = block.inputs + block.nodes
    lines = [f"{block.name} frozen at {len(points)} points of its event", *block.frozen, "", "* node holds"]
    for node in held:
        lines += hold_lines(node, label(node), points[0][node])
    lines += ["", BATCH]
    span = sweep(np.array([10e3, 25e6]), 1.2 * CAP_FREQUENCY, points=5)
    return frozen_points(lines, points, [(node, label(node)) for node in held],
                         [(node, label(node)) for node in block.nodes], span, names, CAP_FREQUENCY, discover, width=2)


class Kick(NamedTuple):
    node: str
    offset: float               # s from the event edge
    charge: float               # C into the node
    event: int                  # index of the event, counted from the first kicked run's start


def kick_groups(block, offsets, charges):
    """Kicks in groups that run one after another: each node and offset is
    kicked with +q and then -q, so that what a kick moves whatever its sign
    (a step-size effect, a second-order response) cancels in the
    difference. At two offsets just before the observed node's edge the
    pair is repeated at twice the charge, one and two steps before it."""
    groups = []
    first = block.nodes[0]
    # before the edge, not at it, where a kick on the observed node can move
    # its crossing back and forth
    doubled = [offset for offset in offsets if offset < -block.window[2] / 2][-2:]
    slow = {node for node, _ in block.slow}
    for node in block.nodes:
        if node in slow:
            continue
        for offset in offsets:
            charge = charges[node]
            group = [(node, offset, charge), (node, offset, -charge)]
            if node == first and offset in doubled:
                group += [(node, offset, 2 * charge), (node, offset, -2 * charge)]
            groups.append(group)
    return groups


def kick_sources(kicks, first_edge, period):
    lines = ["", "* kicks, ideal current pulses for the sensitivity only"]
    for node in dict.fromkeys(kick.node for kick in kicks):
        lines += kick_pwl(label(node), node, [(first_edge + kick.event * period + kick.offset, kick.charge)
                                              for kick in kicks if kick.node == node], flat=KICK_FLAT)
    return lines


BASELINE_SPAN = 10              # events after kicks on each side of a kick, for its baseline


def kicked_run(block, folder, name, kicks, first_edge, period):
    """Shift of the timing quantity of each kick's event and of the event
    after it, and the offset at which the kick landed, s.

    One kick comes every other event, so the event after each kick shows
    what the kick left behind. The timing quantity drifts a little over a
    run where a block's input still settles (ckgen on the ring), so each
    kick's baseline is the median of the events after the kicks about it,
    which the kicks leave almost untouched.
    """
    last = max(kick.event for kick in kicks)
    stop = first_edge + (last + 2.5) * period
    run_ngspice(transient_deck(block, stop, name, kick_sources(kicks, first_edge, period)), folder, name)
    edges, quantity = block.events(measure.read_wrdata(folder / f"{name}.txt"))
    index = np.round((edges - first_edge) / period).astype(int)
    found = {}
    for number, edge, value in zip(index, edges, quantity):
        if number >= -1:
            if number in found:
                raise MeasurementError(f"{block.name} {name}: two events at event {number}")
            found[number] = (edge, value)
    rows = []
    for kick in kicks:
        for number in (kick.event - 1, kick.event, kick.event + 1):
            if number not in found:
                raise MeasurementError(f"{block.name} {name}: no event {number} about the kick on {kick.node}")
        # the ring's phase wanders a little over a run, so each kick's
        # offset is taken from the edge before it
        landed = found[kick.event - 1][0] + period
        planned = first_edge + kick.event * period
        if abs(landed - planned) > period / 10:
            raise MeasurementError(f"{block.name} {name}: event {kick.event} came {1e12 * (landed - planned):.1f} "
                                   "ps from its plan")
        rows.append([found[kick.event][1], found[kick.event + 1][1], kick.offset + planned - landed])
    rows = np.array(rows)
    after = rows[:, 1].copy()
    for number in range(len(rows)):
        local = after[max(number - BASELINE_SPAN, 0):number + BASELINE_SPAN + 1]
        rows[number, :2] -= np.median(local)
    return rows


def steady_shift(block, folder, node, current):
    """Mean settled timing quantity with a steady current into a node, s."""
    name = f"steady_{label(node)}_{'plus' if current > 0 else 'minus'}"
    extra = ["", "* a steady current for the sensitivity only", f"IDC{label(node)} 0 {node} dc {current:.6g}"]
    return float(np.mean(free_run(block, folder, name, extra)[2]))


def edge_noise(block, frequency, folder):
    """Timing noise of one driven block on the offset-frequency grid."""
    folder = Path(folder)
    frequency = np.asarray(frequency, dtype=float)
    table, edges, quantity, period = free_run(block, folder)
    floor = float(np.std(quantity))

    # bias points: the nodes at each offset from the last settled event
    offsets = grid_offsets(block)
    anchor = edges[-2] if edges[-1] + block.window[1] > table["time"][-1] else edges[-1]
    if anchor + offsets[0] < block.settle:
        raise MeasurementError(f"{block.name}: the free run is too short for one whole event")
    held = block.inputs + block.nodes
    points = [{node: float(np.interp(anchor + offset, table["time"], table[f"v({node})"])) for node in held}
              for offset in offsets]

    # frozen copies: device noise and capacitance of each node at each point
    _, log_text = run_ngspice(frozen_deck(block, points, [], discover=True), folder, "listing")
    names = flicker_names(log_text, block.prefix)
    _, log_text = run_ngspice(frozen_deck(block, points, names), folder, "frozen")
    capacitance = {node: float(np.mean(echoed(log_text, f"cap{number:02d}", len(points))))
                   for number, node in enumerate(block.nodes)}
    charges = {node: KICK_SHARE * cap * block.vdd for node, cap in capacitance.items()}

    # kicked runs side by side, each group of kicks whole in one run
    groups = kick_groups(block, offsets, charges)
    first_edge = edges[0] + period
    chunks = []
    for part in range(CHUNKS):
        entries = [entry for group in groups[part::CHUNKS] for entry in group]
        chunks.append([Kick(node, offset, charge, 2 * number + 1)
                       for number, (node, offset, charge) in enumerate(entries)])
    chunks = [chunk for chunk in chunks if chunk]
    found = together(*(partial(kicked_run, block, folder, f"kicked_{part}", chunk, first_edge, period)
                       for part, chunk in enumerate(chunks)))
    kicks = [kick for chunk in chunks for kick in chunk]
    rows = np.concatenate(found)
    with open(folder / "kicks.txt", "w") as handle:
        handle.write("# node planned_offset_s landed_offset_s charge_c own_shift_s next_shift_s\n")
        for kick, row in zip(kicks, rows):
            handle.write(f"{kick.node} {kick.offset:.6e} {row[2]:.6e} {kick.charge:.6e} {row[0]:.6e} {row[1]:.6e}\n")

    # each node and offset: the +q and -q shifts, own and next, and where they landed
    table_of = {}
    for kick, row in zip(kicks, rows):
        scale = round(abs(kick.charge) / charges[kick.node])
        entry = table_of.setdefault((kick.node, kick.offset, scale), {})
        entry[1 if kick.charge > 0 else -1] = row

    def difference(node, offset, scale=1):
        plus, minus = table_of[(node, offset, scale)][1], table_of[(node, offset, scale)][-1]
        charge = scale * charges[node]
        return (plus[0] - minus[0]) / (2 * charge), (plus[1] - minus[1]) / (2 * charge), (plus[2] + minus[2]) / 2

    # linearity and leak checks on the observed node
    first = block.nodes[0]
    ratios = []
    for (node, offset, scale) in table_of:
        if scale == 2:
            single = difference(node, offset)[0]
            if abs(single * charges[node]) < 10 * max(floor, 1e-15):
                raise MeasurementError(f"{block.name}: a kick on {node} {1e12 * offset:.1f} ps from the edge "
                                       "moves it too little to check linearity")
            ratios.append(2 * difference(node, offset, 2)[0] / single)
    ratio = float(np.mean(ratios))
    if not 1.8 <= ratio <= 2.2:
        raise MeasurementError(f"{block.name}: twice the charge moves the edge {ratio:.3f} times as far "
                               f"({', '.join(f'{value:.3f}' for value in ratios)}), so the kicks are not small")
    slow = dict(block.slow)
    leak = 0.0
    for node in block.nodes:
        if node in slow:
            continue
        own = np.array([difference(node, offset)[:2] for offset in offsets])
        share = float(np.max(np.abs(own[:, 1])) / np.max(np.abs(own[:, 0])))
        if share > LEAK_LIMIT:
            raise MeasurementError(f"{block.name}: a kick on {node} moves the next event by {100 * share:.0f} "
                                   "percent of its own, so its effect outlasts the event; take it as a slow node")
        leak = max(leak, share)

    # slow nodes: the timing quantity's shift for a steady current into each
    dc_runs = together(*(partial(steady_shift, block, folder, node, sign * current)
                         for node, current in block.slow for sign in (1, -1)))
    steady = {}
    for number, (node, current) in enumerate(block.slow):
        plus, minus = dc_runs[2 * number], dc_runs[2 * number + 1]
        middle = float(np.mean(quantity))
        if not 0.8 <= (plus - middle) / (middle - minus) <= 1.25:
            raise MeasurementError(f"{block.name}: +{current:.3g} A into {node} moves it "
                                   f"{1e12 * (plus - middle):.3f} ps and -{current:.3g} A "
                                   f"{1e12 * (middle - minus):.3f} ps, which is not linear")
        steady[node] = (plus - minus) / (2 * current)

    # sensitivity on the grid, and the noise it weighs
    weights = periodic_weights(offsets, period)
    sensitivity = {}
    white_variance = 0.0
    slow_white = 0.0
    flicker = np.zeros_like(frequency)
    for number, node in enumerate(block.nodes):
        if node in slow:
            h = np.full(len(offsets), steady[node])
        else:
            measured = np.array([difference(node, offset) for offset in offsets])
            order = np.argsort(measured[:, 2])
            h = np.interp(offsets, measured[order, 2], measured[order, 0] + measured[order, 1])
        sensitivity[node] = h
        white = np.empty(len(offsets))
        parts = np.empty((len(names), len(offsets), len(frequency)))
        for point in range(len(offsets)):
            noise_table = read_noise_table(folder / f"noise_{point:02d}_{number:02d}.txt", names)
            devices = np.array([noise_table[name] for name in names]) / HOLD_OHM
            total = (noise_table["onoise_spectrum"] / HOLD_OHM) ** 2
            # white sources are flat, so they are read at the top of the sweep
            white[point] = max(total[-1] - float(np.sum(devices[:, -1] ** 2)), 0.0)
            for device, part in enumerate(devices):
                parts[device, point] = log_interpolate(noise_table["frequency"], np.maximum(part ** 2, TINY),
                                                       frequency)
        count = 2 if node in block.twice else 1
        if node in slow:
            # a node slower than the event passes its cycle-mean noise
            # current through the steady sensitivity, at offsets below its
            # own bandwidth, which lies far above 25 MHz
            mean_white = float(np.sum(weights * white)) / period
            mean_flicker = np.sum(weights[None, :, None] * parts, axis=(0, 1)) / period
            slow_white += count * steady[node] ** 2 * mean_white
            flicker += count * steady[node] ** 2 * mean_flicker
            continue
        white_variance += count * float(np.sum(weights * h ** 2 * white)) / 2
        effective = np.sum(weights[None, :, None] * h[None, :, None] * np.sqrt(parts), axis=1)
        flicker += count * np.sum(effective ** 2, axis=0)

    s_t_white = np.full_like(frequency, 2 * white_variance / block.rate + slow_white)
    return EdgeNoise(block.name, block.rate, offsets, sensitivity, s_t_white + flicker, s_t_white,
                     math.sqrt(white_variance), ratio, leak, floor)


def at_rate(result, rate):
    """A block's timing noise with its events at another rate. The white
    noise of independent events folds as 2 sigma^2 over the rate; flicker
    and the slow nodes' steady part do not depend on it."""
    white_events = 2 * result.sigma_white ** 2
    steady = result.s_t_white - white_events / result.rate
    s_t_white = white_events / rate + steady
    return result._replace(rate=rate, s_t=result.s_t - result.s_t_white + s_t_white, s_t_white=s_t_white)


def phase_noise(result, carrier_hz):
    """S_phi in rad^2/Hz at the carrier of a block's timing noise."""
    return (2 * math.pi * carrier_hz) ** 2 * result.s_t


# ================================================================
# the blocks
# ================================================================

def first_after(references, times):
    """Each time less the latest reference before it."""
    index = np.searchsorted(references, times) - 1
    keep = index >= 0
    return times[keep], times[keep] - references[index[keep]]


def ckgen_events(table, vreg, vdd):
    """CK's rising edges, timed from the ring's CKP rise before each."""
    ck = measure.edges(table["time"], table["v(ck)"], vdd / 2, "rise")
    ckp = measure.edges(table["time"], table["v(ckp)"], vreg / 2, "rise")
    return first_after(ckp, ck)


def ckgen_block(corner, vreg, code, period):
    """ckgen clocked by the ring at a band code, with the ring deck's loads."""
    nodes = ("ck", "ckb", "xckg.p2", "xckg.n2", "xckg.p1", "xckg.n1", "xckg.pd", "xckg.nd",
             "xckg.pb", "xckg.nb", "xckg.dp", "xckg.dn", "xckg.sp", "xckg.sn", "xckg.bias")
    frozen = (f".include {corner.header}", f".include {corner.netlist}", "",
              "VDD vdd 0 {vdd}",
              "XCKG      ckp ckn ck ckb vdd 0 ckgen",
              *CKGEN_LOADS)
    saved = ("v(ckp)", "v(ckn)", *(f"v({node})" for node in nodes))
    return EdgeBlock(name="ckgen", circuit=tuple(ring_circuit(corner, vreg, code)), frozen=frozen,
                     inputs=("ckp", "ckn"), nodes=nodes, saved=saved,
                     events=partial(ckgen_events, vreg=vreg, vdd=corner.vdd),
                     period=period, settle=22e-9, window=(260e-12, 20e-12, 20e-12), coarse=3,
                     rate=1 / period, prefix="xckg", vdd=corner.vdd, slow=(("xckg.bias", 0.5e-6),))


RETIME_NODES = ("fb", "xret.m", "xret.ya", "xret.yb", "xret.xlatcha.x", "xret.xlatchb.x",
                "xret.xlatcha.z", "xret.xlatchb.z", "xret.q1")


def retime_events(table, vdd):
    """FB's rising edges, timed from the CK rise before each."""
    fb = measure.edges(table["time"], table["v(fb)"], vdd / 2, "rise")
    ck = measure.edges(table["time"], table["v(ck)"], vdd / 2, "rise")
    return first_after(ck, fb)


def kit_clocks(period, edge, start):
    """CK and CKB in antiphase through kit drivers, CK rising at start."""
    high = period / 2 - edge
    return (f"Vck  ckin  0 pulse(0 {{vdd}} {start:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})",
            f"Vckb ckbin 0 pulse(0 {{vdd}} {start + period / 2:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})",
            "Xdck  ckin  ck  vdd 0 drive",
            "Xdckb ckbin ckb vdd 0 drive")


def retime_block(corner, ring_period, f_ref):
    """The retimer with CK and CKB through kit drivers at the ring's period.

    TC comes every second PCK period, so FB rises every three ring periods
    on a CK edge; latch B, which takes the CKB edges, is latch A's mirror.
    PCK and TC arrive as in the retime bench, a prescaler and a program
    delay after the ring edge.
    """
    tck = ring_period
    edge, start, tpck, ttc = 20e-12, 1e-9, 160e-12, 150e-12
    circuit = (f".include {corner.header}", f".include {corner.netlist}", f".include {STIMULUS}", "",
               "Vdd vdd 0 {vdd}",
               *kit_clocks(tck, edge, start),
               f"Vpck pckin 0 pulse(0 {{vdd}} {start + tpck:.6g} {edge:.6g} {edge:.6g} {tck / 2 - edge:.6g} "
               f"{1.5 * tck:.6g})",
               "Xdpck pckin pck vdd 0 drive",
               f"Vtc tcin 0 pulse(0 {{vdd}} {start + tpck + ttc:.6g} {edge:.6g} {edge:.6g} {1.5 * tck - edge:.6g} "
               f"{3 * tck:.6g})",
               "Xdtc tcin tc vdd 0 drive",
               "Xret ck ckb pck tc fb vdd 0 retime",
               "Cw_ck  ck  0 25f",
               "Cw_ckb ckb 0 25f",
               "Cw_pck pck 0 17f",
               "Cw_fb  fb  0 5f")
    frozen = (f".include {corner.header}", f".include {corner.netlist}", "",
              "Vdd vdd 0 {vdd}",
              "Xret ck ckb pck tc fb vdd 0 retime",
              "Cw_fb  fb  0 5f")
    saved = tuple(f"v({node})" for node in ("ck", "ckb", "pck", "tc", *RETIME_NODES))
    return EdgeBlock(name="retime", circuit=circuit, frozen=frozen, inputs=("ck", "ckb", "pck", "tc"),
                     nodes=RETIME_NODES, saved=saved, events=partial(retime_events, vdd=corner.vdd),
                     period=3 * tck, settle=4e-9, window=(180e-12, 30e-12, 15e-12), coarse=6,
                     rate=f_ref, prefix="xret", vdd=corner.vdd)


PFD_HALF = ("px", "x", "xb", "n", "ns", "q", "m1", "m2")
# The reset path (the nand, its delay and RST) ends both pulses alike, so
# its noise leaves UP's width less DN's as it was and is not kicked.
PFD_NODES = ("up", "upb", *(f"xpfd.xup.{node}" for node in PFD_HALF))
PFD_PERIOD = 2e-9


def pulses(table, name, level):
    """Rising edges of a node and the width of the pulse each starts."""
    rise = measure.edges(table["time"], table[f"v({name})"], level, "rise")
    fall = measure.edges(table["time"], table[f"v({name})"], level, "fall")
    index = np.searchsorted(fall, rise)
    keep = index < len(fall)
    return rise[keep], fall[index[keep]] - rise[keep]


def pfd_events(table, vdd):
    """UP's width less DN's, timed at UP's rising edge."""
    up_rise, up_width = pulses(table, "up", vdd / 2)
    dn_rise, dn_width = pulses(table, "dn", vdd / 2)
    if len(dn_rise) == 0:
        raise MeasurementError("no DN pulse")
    nearest = np.clip(np.searchsorted(dn_rise, up_rise), 1, len(dn_rise) - 1)
    nearest = np.where(np.abs(dn_rise[nearest - 1] - up_rise) < np.abs(dn_rise[nearest] - up_rise),
                       nearest - 1, nearest) if len(dn_rise) > 1 else np.zeros(len(up_rise), dtype=int)
    if np.any(np.abs(dn_rise[nearest] - up_rise) > PFD_PERIOD / 4):
        raise MeasurementError("an UP pulse has no DN pulse beside it")
    return up_rise, up_width - dn_width[nearest]


def pfd_block(corner, vctrl, f_ref):
    """The PFD driving the pump, REF and FB together through kit drivers.

    The events come every 2 ns, against 20 ns in the chip, because the
    flops and the reset are back at rest long before. The DN half is the
    UP half's mirror under the same drive, so only the UP half is kicked
    and its noise is counted twice.
    """
    edge, start = 50e-12, 2e-9
    high = PFD_PERIOD / 2 - edge
    enable = ("VON   on_in  0 {vdd}", "VOFF  off_in 0 0",
              "XDON  on_in  on  vdd 0 drive", "XDOFF off_in off vdd 0 drive",
              "XPFD  ref fb on up upb dn dnb vdd 0 pfd")
    circuit = (*bias_lines(corner, LDO_DIODE), "", *enable,
               "XCP   up upb dn dnb ibcp on off off vctrl vdd 0 cp",
               f"VCTL  vctrl 0 {vctrl:.6g}",
               f"VREF  ref_in 0 pulse(0 {{vdd}} {start:.6g} {edge:.6g} {edge:.6g} {high:.6g} {PFD_PERIOD:.6g})",
               f"VFB   fb_in  0 pulse(0 {{vdd}} {start:.6g} {edge:.6g} {edge:.6g} {high:.6g} {PFD_PERIOD:.6g})",
               "XDREF ref_in ref vdd 0 drive",
               "XDFB  fb_in  fb  vdd 0 drive")
    # held, the outputs leave the pump's gates out of the frozen copy
    frozen = (f".include {corner.header}", f".include {corner.netlist}", f".include {STIMULUS}", "",
              "VDD   vdd   0 {vdd}", *enable)
    saved = tuple(f"v({node})" for node in ("ref", "fb", "dn", "dnb", *PFD_NODES))
    # The time step is left to the integrator's error control on the
    # edges; between them nothing moves, and a 5 ps cap took five times as long.
    return EdgeBlock(name="pfd", circuit=circuit, frozen=frozen, inputs=("ref", "fb", "dn", "dnb"),
                     nodes=PFD_NODES, saved=saved, events=partial(pfd_events, vdd=corner.vdd),
                     period=PFD_PERIOD, settle=start + PFD_PERIOD / 2, window=(200e-12, 600e-12, 25e-12),
                     coarse=5, rate=f_ref, prefix="xpfd", vdd=corner.vdd, twice=PFD_NODES, step=20e-12)


OBUF_NODES = ("clkout", "xob.d2", "xob.d1", "xob.g", "xob.gk", "xob.sb", "xob.s", "xob.xsp.x", "xob.sdb",
              "xob.sd2", "xob.sd1", "xob.cki")


def obuf_events(table, vdd):
    """CLKOUT's rising edges, timed from the CK rise before each."""
    clkout = measure.edges(table["time"], table["v(clkout)"], vdd / 2, "rise")
    ck = measure.edges(table["time"], table["v(ck)"], vdd / 2, "rise")
    return first_after(ck, clkout)


def obuf_block(corner, ring_period):
    """obuf driving the PHY clock tree, CK and CKB through kit drivers.

    CLKOUT's rise is set by CK's rise through the set path, so the set
    path's nodes and the driver are kicked. The reset path times the fall,
    which the rising edges do not see.
    """
    tck = ring_period
    edge, start = 20e-12, 1e-9
    load = ("Cw_clkout clkout 0 50f",
            "Ctree     clkout 0 1p")
    circuit = (f".include {corner.header}", f".include {corner.netlist}", f".include {STIMULUS}", "",
               "Vdd vdd 0 {vdd}",
               *kit_clocks(tck, edge, start),
               "Von  onin  0 {vdd}",
               "Xden  onin  en  vdd 0 drive",
               "Xob ck ckb en clkout vdd 0 obuf",
               *load)
    frozen = (f".include {corner.header}", f".include {corner.netlist}", "",
              "Vdd vdd 0 {vdd}",
              "Xob ck ckb en clkout vdd 0 obuf",
              *load)
    saved = tuple(f"v({node})" for node in ("ck", "ckb", "en", *OBUF_NODES))
    return EdgeBlock(name="obuf", circuit=circuit, frozen=frozen, inputs=("ck", "ckb", "en"),
                     nodes=OBUF_NODES, saved=saved, events=partial(obuf_events, vdd=corner.vdd),
                     period=tck, settle=4e-9, window=(400e-12, 40e-12, 20e-12), coarse=4,
                     rate=1 / tck, prefix="xob", vdd=corner.vdd)

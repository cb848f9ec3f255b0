# ================================================================
# ramp_measure.py  window margin, hops and slips of ramp records
# ================================================================

from dataclasses import dataclass, field

import numpy as np

from model.measure import MeasurementError
from model.plant import CODE_MAX

HOP_STEPS = 4
STEP_CYCLES = 32


@dataclass
class Hop:
    steps: list = field(default_factory=list)       # cycles of its code changes
    changes: list = field(default_factory=list)     # +1 a quarter step slower, -1 faster

    @property
    def start(self):
        return self.steps[0]


# ---------------------------------------------------------------- record

def check_record(record):
    """A ramp record: per cycle VCTRL at REF's falling edge, the code in force and the slips."""
    for name in ("vctrl", "code", "slips"):
        if name not in record:
            raise MeasurementError(f"ramp record has no {name}")
    vctrl = np.asarray(record["vctrl"], dtype=float)
    codes = np.asarray(record["code"])
    slips = np.asarray(record["slips"])
    if vctrl.ndim != 1 or len(vctrl) < 2:
        raise MeasurementError("ramp record holds fewer than two cycles")
    if not len(vctrl) == len(codes) == len(slips):
        raise MeasurementError(f"ramp record is ragged: {len(vctrl)} VCTRL, {len(codes)} codes, "
                               f"{len(slips)} slip counts")
    if not np.all(np.isfinite(vctrl)):
        raise MeasurementError("ramp record holds a VCTRL that is not a number")
    for name, values, top in (("code", codes, CODE_MAX), ("slip count", slips, None)):
        if values.dtype.kind not in "iu" or np.any(values < 0) or (top is not None and np.any(values > top)):
            raise MeasurementError(f"ramp record holds a {name} that is not a whole number in range")
    return vctrl, codes.astype(int), slips.astype(int)


def window_margin(vctrl, vwl, vwh):
    """Least distance of VCTRL inside VWL to VWH, negative outside."""
    if not vwl < vwh:
        raise MeasurementError(f"window edges out of order: VWL {vwl} V, VWH {vwh} V")
    vctrl = np.asarray(vctrl, dtype=float)
    return float(min(np.min(vwh - vctrl), np.min(vctrl - vwl)))


def slip_count(slips):
    return int(np.sum(slips))


# ---------------------------------------------------------------- hops

def hops(codes):
    """Code changes grouped into hops of quarter steps.

    A change of one quarter step continues the hop before it when it goes the
    same way, comes within two step periods and the hop has steps left. Any
    other change, a jump by a restart among them, starts a hop of its own.
    """
    found = []
    for cycle in range(1, len(codes)):
        change = int(codes[cycle]) - int(codes[cycle - 1])
        if not change:
            continue
        last = found[-1] if found else None
        if (last is not None and abs(change) == 1 and last.changes[-1] == change and len(last.steps) < HOP_STEPS
                and cycle - last.steps[-1] <= 2 * STEP_CYCLES):
            last.steps.append(cycle)
            last.changes.append(change)
        else:
            found.append(Hop(steps=[cycle], changes=[change]))
    return found


def hop_differences(rtl, model, latency, tolerance):
    """Hops of the RTL that differ from the model's, as text.

    Each hop is paired with the model's in order. A pair differs when its code
    changes differ in size, sign or number, or when it has a step outside
    tolerance cycles of the model's step plus latency. A hop without a partner
    differs on its own.
    """
    differences = []
    for index in range(max(len(rtl), len(model))):
        if index >= len(rtl):
            differences.append(f"model hop {index + 1} at cycle {model[index].start} has no RTL hop")
            continue
        if index >= len(model):
            differences.append(f"RTL hop {index + 1} at cycle {rtl[index].start} has no model hop")
            continue
        ours, theirs = rtl[index], model[index]
        if ours.changes != theirs.changes:
            differences.append(f"hop {index + 1}: RTL changes {ours.changes}, model {theirs.changes}")
            continue
        lags = [step - other for step, other in zip(ours.steps, theirs.steps)]
        if any(abs(lag - latency) > tolerance for lag in lags):
            differences.append(f"hop {index + 1}: RTL steps {lags} cycles after the model's")
    return differences


# ---------------------------------------------------------------- hold-off

def whole_hops(found):
    """Each hop of all its quarter steps one way, with the hop after it."""
    for earlier, later in zip(found, found[1:]):
        if earlier.steps != sorted(set(earlier.steps)) or later.start <= earlier.steps[-1]:
            raise MeasurementError(f"hops out of order at cycles {earlier.steps} and {later.start}")
    return [(earlier, later) for earlier, later in zip(found, found[1:])
            if len(earlier.changes) == HOP_STEPS and earlier.changes[0] in (-1, 1)
            and len(set(earlier.changes)) == 1]


def hop_gaps(found):
    """Cycles from the last step of each whole hop to the first step of the next hop."""
    return [later.start - earlier.steps[-1] for earlier, later in whole_hops(found)]


def held_hops(found, vctrl, low, high, holdoff, drift, latency=0):
    """Hops that the hold-off after the hop before them delayed.

    A hop is held when VCTRL stood beyond the threshold that the hop corrects
    (high for a hop toward faster codes, low toward slower) in each of the
    last drift cycles of the hold-off, so that without the hold-off the drift
    count would have started it earlier. The hold-off runs for holdoff cycles
    from the last step, and latency is the number of cycles by which the
    logic's decisions trail the record's VCTRL. A hop that starts before the
    hold-off has run out is not held.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    if vctrl.ndim != 1 or not np.all(np.isfinite(vctrl)):
        raise MeasurementError("VCTRL record is not a row of numbers")
    if not low < high:
        raise MeasurementError(f"thresholds out of order: low {low} V, high {high} V")
    if not all(int(value) == value for value in (holdoff, drift, latency)) or \
            not (drift > 0 and latency >= 0 and holdoff >= drift + latency):
        raise MeasurementError(f"hold-off {holdoff}, drift count {drift} and latency {latency} do not fit")
    count = 0
    for earlier, later in whole_hops(found):
        if later.start >= len(vctrl):
            raise MeasurementError(f"hop at cycle {later.start} lies past the record of {len(vctrl)} cycles")
        end = earlier.steps[-1] + int(holdoff) - int(latency)
        if end > later.start:
            continue
        window = vctrl[end - int(drift):end]
        beyond = window > high if later.changes[0] < 0 else window < low
        count += bool(np.all(beyond))
    return count


def holdoff_figures(readings, holdoff, drift):
    """Least gap between hops and fewest held hops over ramps, each read as (hops, VCTRL, low, high, latency).

    A ramp without a whole hop followed by another shows no gap and fails.
    """
    gaps, held = [], []
    for found, vctrl, low, high, latency in readings:
        spacing = hop_gaps(found)
        if not spacing:
            raise MeasurementError(f"{len(found)} hops hold no whole hop followed by another")
        gaps.append(min(spacing))
        held.append(held_hops(found, vctrl, low, high, holdoff, drift, latency))
    if not gaps:
        raise MeasurementError("no hold-off ramp to read")
    return min(gaps), min(held)


# ---------------------------------------------------------------- summary

def summary(record, vwl, vwh):
    vctrl, codes, slips = check_record(record)
    return {"margin": window_margin(vctrl, vwl, vwh), "hops": hops(codes), "slips": slip_count(slips),
            "vctrl_min": float(vctrl.min()), "vctrl_max": float(vctrl.max())}

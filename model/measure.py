# ================================================================
# measure.py  edge, period and phase measurements on waveforms
# ================================================================
"""Edge times, periods, duty cycle and phase error on sampled waveforms.

Every function raises MeasurementError rather than return a default, so
a bench that cannot measure a figure fails instead of printing one.
"""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform or file that cannot give the requested figure."""


# ---------------------------------------------------------------- input

def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header's names, the first
    of which is the scale (time).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two samples")

    # ngspice keeps a vector's case as written, but its names are case-blind
    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()!r}") from None

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds nan or inf")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the scale does not increase")

    columns = {name: table[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise MeasurementError(f"{path}: no column {name!r} (has {', '.join(header)})")
    return columns


# ---------------------------------------------------------------- edges

def edges(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated.

    direction is "rise" or "fall".  A sample exactly on the level counts
    once, at the sample that reaches it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if len(time) < 2:
        raise MeasurementError("fewer than two samples")
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction must be 'rise' or 'fall', not {direction!r}")

    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edge_times):
    """Intervals between successive edges."""
    edge_times = np.asarray(edge_times, dtype=float)
    if len(edge_times) < 2:
        raise MeasurementError("fewer than two edges, so no period")
    return np.diff(edge_times)


def frequency(time, value, level):
    """Mean frequency from the rising edges."""
    rising = edges(time, value, level, "rise")
    if len(rising) < 2:
        raise MeasurementError("fewer than two rising edges, so no frequency")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def duty_cycle(time, value, level):
    """Mean fraction of each whole period spent above level."""
    rising = edges(time, value, level, "rise")
    falling = edges(time, value, level, "fall")
    if len(rising) < 2:
        raise MeasurementError("fewer than two rising edges, so no whole period")

    high = []
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges between rising edges at {start:.4g} s")
        high.append((inside[0] - start) / (end - start))
    return float(np.mean(high))


# ---------------------------------------------------------------- phase

def phase_errors(reference, feedback):
    """Signed error of the nearest feedback edge to each reference edge.

    The error is t_feedback - t_reference, so a positive value means the
    feedback edge lags.  Reference edges with no feedback edge within half
    a reference period are an error, because the pairing is then ambiguous.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) < 2:
        raise MeasurementError("fewer than two reference edges")
    if len(feedback) < 1:
        raise MeasurementError("no feedback edge")

    half_period = 0.5 * float(np.median(np.diff(reference)))
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) > half_period:
            raise MeasurementError(f"no feedback edge within half a period of the reference edge at {edge:.6g} s")
        errors.append(nearest - edge)
    return np.array(errors)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values to pick the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is nan or inf")
    return float(values[np.argmax(np.abs(values))])


def last_edges(edge_times, count):
    """The last count edges, or an error if there are fewer."""
    edge_times = np.asarray(edge_times, dtype=float)
    if len(edge_times) < count:
        raise MeasurementError(f"{len(edge_times)} edges where {count} are needed")
    return edge_times[-count:]


def mean_power(time, current, voltage, start, stop):
    """Mean power delivered by a supply between start and stop.

    current is the current out of the supply's positive terminal, so a
    consuming load gives a positive power.  The samples are integrated as
    they stand, so a short current spike is not lost to resampling.
    """
    time = np.asarray(time, dtype=float)
    power = np.asarray(current, dtype=float) * np.asarray(voltage, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return float(np.trapezoid(samples, grid) / (stop - start))


def format_figure(name, value):
    """A figure line as the sign-off tool reads it."""
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return f"{name} = {value:.6g}"

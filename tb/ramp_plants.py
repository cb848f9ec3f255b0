# ================================================================
# ramp_plants.py  plants of the ramp bench and their margins
# ================================================================

import copy
import numpy as np

from model import scenarios
from model.measure import MeasurementError
from model.plant import T_REF, Oscillator
from tb.ramp_measure import window_margin

RAMP_POINTS = 30
SHIFT_LIMIT = 4.0
DIRECTIONS = {"up": (-40.0, 105.0), "down": (105.0, -40.0)}
RAMP_CYCLES = int(round(scenarios.RAMP_TIME / T_REF))

# the specification's ramps, one drift ramp to each window edge, and one
# ramp to each edge fast enough for the hold-off to hold hops back
RAMPS = {f"spec_n{ratio:g}_{direction}": (ratio, direction) for ratio in (16.0, 20.0) for direction in DIRECTIONS}
RAMPS.update(drift_n16_up=(16.0, "up"), drift_n20_down=(20.0, "down"),
             holdoff_n16_up=(16.0, "up"), holdoff_n20_down=(20.0, "down"))

# The hold-off ramps cross the range in 120 us and reach the edge at 80 % of
# it, so that VCTRL passes the edge again within 512 cycles of a hop. The end
# temperature then holds while the held-back hops bring VCTRL inside.
HOLDOFF_RAMP_CYCLES = 6000
HOLDOFF_RUN_CYCLES = 8000
HOLDOFF_EDGE_SHARE = 0.8


def lock_point(params, oscillator, code, ratio, temp):
    """VCTRL where code runs at N times the reference, at a rail when it cannot."""
    target = ratio / T_REF
    if oscillator.evaluate(code, 0.0, temp)[0] >= target:
        return 0.0
    if oscillator.evaluate(code, params.vdd, temp)[0] <= target:
        return params.vdd
    return scenarios.lock_voltage(params, oscillator, code, ratio, temp)


def static_margin(params, code, ratio, start, end):
    """Least distance inside the window of code's lock point along the ramp.

    The loop's lag behind a 1 ms ramp is a few microvolts, so the lock point
    at each temperature stands for VCTRL when choosing the plant.
    """
    oscillator = Oscillator(params)
    points = [lock_point(params, oscillator, code, ratio, temp) for temp in np.linspace(start, end, RAMP_POINTS)]
    return window_margin(points, params.vwl, params.vwh)


def drift_parameters(params, end, shift):
    """The plant with every frequency at the end temperature times exp(shift).

    The tables are linear in temperature, so along a ramp the ring gains a
    drift that is the same at every VCTRL and code and grows steadily from
    nothing at the start. The table of the start temperature is untouched,
    so the search at the start finds what it finds on the plant itself.
    """
    drifted = copy.copy(params)
    drifted.log_frequency = dict(params.log_frequency)
    key = str(float(end))
    drifted.log_frequency[key] = (np.asarray(params.log_frequency[key]) + shift).tolist()
    return drifted


def drift_shift(params, code, ratio, start, end, edge, share=0.5):
    """Shift of drift_parameters that puts code's lock point on edge at share of the ramp, by bisection."""
    temp = start + share * (end - start)

    def point(shift):
        drifted = drift_parameters(params, end, shift)
        return lock_point(drifted, Oscillator(drifted), code, ratio, temp)

    # a faster ring needs less VCTRL, so the lock point falls as the shift grows
    low, high = -SHIFT_LIMIT, SHIFT_LIMIT
    if not point(high) < edge < point(low):
        raise MeasurementError(f"no drift within exp(+-{SHIFT_LIMIT:g}) takes code {code} to {edge:.3f} V "
                               f"at N = {ratio:g}")
    for _ in range(50):
        shift = 0.5 * (low + high)
        if point(shift) > edge:
            low = shift
        else:
            high = shift
    return 0.5 * (low + high)

# ================================================================
# pll.py  linear phase-domain equations of the towrel loop
# ================================================================
"""Third-order type-II charge-pump loop with the regulator pole and the
PFD's sampling delay.

    Z(s)  = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    G(s)  = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N * 1 / (1 + s / wreg) * exp(-s Td)
    H(s)  = G(s) / (1 + G(s))          phase transfer, divided by N
"""

from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class Loop:
    icp: float = 33e-6          # A
    r: float = 3.3e3            # ohm
    c1: float = 180e-12         # F
    c2: float = 9e-12           # F
    kvco: float = 1.2e9         # Hz/V
    n: float = 19.5
    f_reg: float = 20e6         # Hz, regulator pole
    delay: float = 10e-9        # s, half a reference period


def filter_impedance(loop, s):
    ctotal = loop.c1 + loop.c2
    series = loop.r * loop.c1 * loop.c2 / ctotal
    return (1 + s * loop.r * loop.c1) / (s * ctotal * (1 + s * series))


def open_loop(loop, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    regulator = 1 / (1 + s / (2 * np.pi * loop.f_reg))
    sampling = np.exp(-s * loop.delay)
    return (loop.icp / (2 * np.pi) * filter_impedance(loop, s)
            * 2 * np.pi * loop.kvco / s / loop.n * regulator * sampling)


def closed_loop(loop, frequency):
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


FREQUENCY = np.logspace(3, 9, 6001)


def bandwidth(loop, frequency=FREQUENCY):
    """Highest frequency at which |H| is still 3 dB or less below its low-frequency value."""
    magnitude = np.abs(closed_loop(loop, frequency))
    above = np.nonzero(magnitude >= magnitude[0] / np.sqrt(2))[0]
    last = above[-1]
    if last + 1 >= len(frequency):
        raise ValueError("bandwidth lies above the frequency grid")
    f0, f1 = np.log(frequency[last]), np.log(frequency[last + 1])
    m0, m1 = magnitude[last], magnitude[last + 1]
    target = magnitude[0] / np.sqrt(2)
    return float(np.exp(f0 + (target - m0) * (f1 - f0) / (m1 - m0)))


def crossover(loop, frequency=FREQUENCY):
    magnitude = np.abs(open_loop(loop, frequency))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError("the loop gain never falls below one on the grid")
    first = below[0]
    return float(frequency[first])


def phase_margin(loop, frequency=FREQUENCY):
    """180 degrees plus the open-loop phase at unity gain, in degrees."""
    fc = crossover(loop, frequency)
    phase = np.degrees(np.unwrap(np.angle(open_loop(loop, frequency))))
    return float(180 + np.interp(fc, frequency, phase))


# ---------------------------------------------------------------- noise transfers

def vco_noise_transfer(loop, frequency):
    """|1 - H|^2, the share of the free-running VCO's phase noise left at the output."""
    return np.abs(1 / (1 + open_loop(loop, frequency))) ** 2


def vctrl_noise_transfer(loop, frequency):
    """Output phase in rad per volt of noise in series with the filter resistor.

    The resistor's noise reaches VCTRL through C2 against R + 1/sC1, then
    the VCO integrates it, and the loop's error transfer shapes the result.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    divider = loop.c1 / (loop.c1 + loop.c2) / (1 + s * loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2))
    regulator = 1 / (1 + s / (2 * np.pi * loop.f_reg))
    vco = 2 * np.pi * loop.kvco / s
    return np.abs(divider * regulator * vco / (1 + open_loop(loop, frequency))) ** 2


def vreg_noise_transfer(loop, frequency):
    """Output phase in rad per volt of noise on VREG, which the ring sees at KVCO."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return np.abs(2 * np.pi * loop.kvco / s / (1 + open_loop(loop, frequency))) ** 2


def edge_noise_transfer(loop, frequency):
    """|H|^2, the share of timing noise at REF or FB that the output follows.

    An edge of FB late by dt makes the loop advance the output by dt in
    band, so the output's phase in rad is 2 pi f0 dt H.
    """
    return np.abs(closed_loop(loop, frequency)) ** 2


def pump_noise_transfer(loop, frequency):
    """Output phase in rad per ampere of noise current into VCTRL."""
    gain = open_loop(loop, frequency)
    # the pump's own current is Icp / 2 pi per radian at the PFD
    return np.abs(loop.n * 2 * np.pi / loop.icp * gain / (1 + gain)) ** 2


def icp_for_code(code, unit=33e-6 / 8):
    """Pump current of ICODE, four fixed units plus the binary code."""
    if not 0 <= code <= 7:
        raise ValueError(f"ICODE {code} is not in 0 to 7")
    return (4 + code) * unit


def spread(loop, gain_factors=(0.7, 1.0, 1.3), r_factors=(0.8, 1.0, 1.2), c_factors=(0.85, 1.0, 1.15)):
    """Least and greatest bandwidth and least phase margin over the loop-gain,
    resistor and capacitor spreads.

    The pump current is a fraction of VDD across a res_high_po resistor, so it
    moves against the filter resistor and Icp R holds.
    """
    results = []
    for gain in gain_factors:
        for rf in r_factors:
            for cf in c_factors:
                case = replace(loop, icp=loop.icp * gain / rf, r=loop.r * rf, c1=loop.c1 * cf, c2=loop.c2 * cf)
                results.append((bandwidth(case), phase_margin(case)))
    bandwidths, margins = zip(*results)
    return min(bandwidths), max(bandwidths), min(margins)


if __name__ == "__main__":
    nominal = Loop()
    print(f"bandwidth {bandwidth(nominal)/1e6:.2f} MHz, crossover {crossover(nominal)/1e6:.2f} MHz, "
          f"phase margin {phase_margin(nominal):.1f} deg")
    low, high, margin = spread(nominal)
    print(f"spread: bandwidth {low/1e6:.2f} to {high/1e6:.2f} MHz, phase margin {margin:.1f} deg or more")

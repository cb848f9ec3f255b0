# ================================================================
# plant.py  phase-domain plant of the towrel loop, event by event
# ================================================================
"""The analog macro as the control logic sees it, a reference cycle at a time.

Between events every input is constant and the plant is linear in

    x = [v1, v2, v3, c, theta, 1]

    C1 dv1/dt = (v2 - v1) / R                               filter, node VZ
    C2 dv2/dt = i_pump + (v1 - v2) / R + p (VPRESET - v2) / Rp   VCTRL
       dv3/dt = w_reg (v2 - v3)                             regulator lag
        dc/dt = (code - c) / tau_band                       band switches
    dtheta/dt = F(c0, v30) + Kv (v3 - v30) + Kc (c - c0)    VCO cycles

so each segment is one matrix exponential. F is linearised at the start of
each segment, which is at most a quarter of a reference period long. The
PFD is a tristate detector whose both-on state lasts the measured reset
time and carries the measured charge of REF and FB together. FB rises
each time theta passes a multiple of N, moved by the retimed period
modulation, which alternates from one FB edge to the next.
"""

import math
from dataclasses import asdict, dataclass, field

import numpy as np

T_REF = 20e-9
CODE_MAX = 63


# ---------------------------------------------------------------- parameters

@dataclass
class PlantParameters:
    vdd: float
    temps: list                 # temperatures of the tables, C
    voltages: list              # VCTRL grid of the tables, V
    log_frequency: dict         # str(temp) -> [code][voltage] log of CK frequency in Hz
    pump_up: float              # A
    pump_down: float            # A
    pump_offset_charge: float   # C per cycle with REF and FB together
    pump_reset: float           # s
    r: float                    # ohm
    c1: float                   # F
    c2: float                   # F
    preset_resistance: float    # ohm
    vpreset: float              # V
    vwh: float                  # V
    vwl: float                  # V
    regulator_pole: float       # Hz
    band_tau: float             # s
    modulation: float           # s, difference of alternate FB intervals
    comparator_offset: float = 0.0
    notes: dict = field(default_factory=dict)

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, values):
        return cls(**values)


def tables_from_tuning(tuning, voltages, temps):
    """log f tables on a code by VCTRL grid, one per temperature."""
    codes = np.arange(CODE_MAX + 1)
    grid_c, grid_v = np.meshgrid(codes, voltages, indexing="ij")
    return {str(float(temp)): np.log(tuning.frequency(grid_c, grid_v, temp)).tolist() for temp in temps}


# ---------------------------------------------------------------- tuning tables

class Oscillator:
    """Bilinear interpolation of log f in code and VCTRL, linear in temperature."""

    def __init__(self, params):
        self.voltages = np.asarray(params.voltages, dtype=float)
        self.v0 = float(self.voltages[0])
        self.dv = float(self.voltages[1] - self.voltages[0])
        self.nv = len(self.voltages)
        self.temps = sorted(float(temp) for temp in params.temps)
        self.tables = {temp: np.asarray(params.log_frequency[str(temp)], dtype=float) for temp in self.temps}

    def _at(self, table, code, vctrl):
        position = (vctrl - self.v0) / self.dv
        index = min(max(int(math.floor(position)), 0), self.nv - 2)
        fraction = position - index
        band = min(max(int(math.floor(code)), 0), CODE_MAX - 1)
        share = code - band
        a, b = table[band, index], table[band, index + 1]
        c, d = table[band + 1, index], table[band + 1, index + 1]
        low = a + fraction * (b - a)
        high = c + fraction * (d - c)
        log_f = low + share * (high - low)
        slope_v = ((1 - share) * (b - a) + share * (d - c)) / self.dv
        slope_c = high - low
        return log_f, slope_v, slope_c

    def evaluate(self, code, vctrl, temp):
        """Frequency and its slopes in VCTRL (Hz/V) and code (Hz per code step)."""
        temps = self.temps
        if len(temps) == 1:
            log_f, slope_v, slope_c = self._at(self.tables[temps[0]], code, vctrl)
        else:
            upper = 1
            while upper < len(temps) - 1 and temps[upper] < temp:
                upper += 1
            t0, t1 = temps[upper - 1], temps[upper]
            weight = (temp - t0) / (t1 - t0)
            if not -1e-9 <= weight <= 1 + 1e-9:
                raise ValueError(f"temperature {temp} C lies outside the tables' {temps[0]} to {temps[-1]} C")
            first = self._at(self.tables[t0], code, vctrl)
            second = self._at(self.tables[t1], code, vctrl)
            log_f, slope_v, slope_c = ((1 - weight) * a + weight * b for a, b in zip(first, second))
        frequency = math.exp(log_f)
        return frequency, frequency * slope_v, frequency * slope_c


# ---------------------------------------------------------------- controls and results

@dataclass
class Controls:
    code: int = 32              # 4 coarse units + quarter units
    pfd_enable: bool = False
    preset: bool = True


@dataclass
class Cycle:
    ref_edge: float             # time of this cycle's REF edge, nan when REF is absent
    fb_edges: list              # FB rising edges inside the cycle
    vctrl_mid: float            # VCTRL at REF's falling edge
    vctrl_end: float
    whi: bool                   # comparators sampled at REF's falling edge
    wlo: bool
    slips: int                  # cycle slips seen by the PFD in this cycle


# ---------------------------------------------------------------- plant

class Plant:
    segment = T_REF / 4         # longest linear segment

    def __init__(self, params, ratio, temp, vctrl, code, theta=0.0, time=0.0):
        self.params = params
        self.oscillator = Oscillator(params)
        self.ratio = ratio
        self.temp = temp
        self.time = time
        self.state = np.array([vctrl, vctrl, vctrl, float(code), theta, 1.0])
        self.code = code
        self.fb_count = math.floor(theta / ratio) + 1
        self.up = self.down = False
        self.enabled = False
        self.reset_end = None
        self.slips = 0
        self.total_slips = 0
        self.ref_offset = 0.0
        self._modes = {}
        self.fb_log = []
        self.ref_log = []

    # ------------------------------------------------------------ linear segment

    def _dynamics(self, preset):
        """Eigen-decomposition of the linear part for one preset state."""
        if preset not in self._modes:
            p = self.params
            w_reg = 2 * math.pi * p.regulator_pole
            a = np.zeros((4, 4))
            a[0, 0], a[0, 1] = -1 / (p.r * p.c1), 1 / (p.r * p.c1)
            a[1, 0], a[1, 1] = 1 / (p.r * p.c2), -1 / (p.r * p.c2)
            if preset:
                a[1, 1] -= 1 / (p.preset_resistance * p.c2)
            a[2, 1], a[2, 2] = w_reg, -w_reg
            a[3, 3] = -1 / p.band_tau
            values, vectors = np.linalg.eig(a)
            if np.iscomplexobj(values) and np.max(np.abs(values.imag)) > 0:
                raise ValueError("plant modes are complex")
            values, vectors = values.real, vectors.real
            self._modes[preset] = (values.tolist(), vectors.tolist(), np.linalg.inv(vectors).tolist())
        return self._modes[preset]

    def _input(self, current, preset):
        p = self.params
        drive = current / p.c2
        if preset:
            drive += p.vpreset / (p.preset_resistance * p.c2)
        return [0.0, drive, 0.0, self.code / p.band_tau]

    def _segment(self, preset, current):
        """A function of time giving the state after that time, and its rate of theta.

        Plain floats, because the arrays are four long and numpy's overhead
        would dominate a ramp of 50,000 cycles.
        """
        values, vectors, inverse = self._dynamics(preset)
        start = self.state
        x0 = [float(value) for value in start[:4]]
        theta0 = float(start[4])
        drive_in = self._input(current, preset)
        drive = [sum(inverse[row][col] * drive_in[col] for col in range(4)) for row in range(4)]
        modal = [sum(inverse[row][col] * x0[col] for col in range(4)) for row in range(4)]
        frequency, slope_v, slope_c = self.oscillator.evaluate(x0[3], x0[2], self.temp)
        rest = frequency - slope_v * x0[2] - slope_c * x0[3]
        projected = [slope_v * vectors[2][mode] + slope_c * vectors[3][mode] for mode in range(4)]
        exp = math.exp

        def at(span):
            mixed = []
            integral = 0.0
            for mode in range(4):
                value = values[mode]
                exponent = value * span
                if abs(exponent) < 1e-6:
                    grow = 1 + exponent
                    first = span * (1 + exponent / 2)
                    second = span * span / 2 * (1 + exponent / 3)
                else:
                    grow = exp(exponent)
                    first = (grow - 1) / value
                    second = (grow - 1 - exponent) / (value * value)
                mixed.append(grow * modal[mode] + first * drive[mode])
                integral += projected[mode] * (first * modal[mode] + second * drive[mode])
            state = [sum(vectors[row][mode] * mixed[mode] for mode in range(4)) for row in range(4)]
            theta = theta0 + rest * span + integral
            rate = rest + slope_v * state[2] + slope_c * state[3]
            return np.array(state + [theta, 1.0]), rate

        return at

    def _current(self):
        p = self.params
        if self.up and self.down:
            return p.pump_offset_charge / p.pump_reset
        if self.up:
            return p.pump_up
        if self.down:
            return -p.pump_down
        return 0.0

    def _fb_target(self):
        """theta at the next FB edge, moved by the alternating modulation."""
        nominal = self.ratio * self.fb_count
        shift = (0.25 if self.fb_count % 2 else -0.25) * self.params.modulation * self.ratio / T_REF
        return nominal + shift

    def _advance(self, until, preset):
        """Advance to time until, handling every FB edge on the way."""
        while self.time < until - 1e-18:
            settling = abs(self.state[3] - self.code) > 1e-3
            limit = self.segment if not settling else min(self.segment, 2e-9)
            stop = min(until, self.time + limit)
            if self.reset_end is not None:
                stop = min(stop, self.reset_end)
            span = stop - self.time
            at = self._segment(preset, self._current())
            after, _ = at(span)
            target = self._fb_target()
            if after[4] < target:
                self.state, self.time = after, stop
            else:
                self._to_fb_edge(at, target, span)
                self._fb_edge()
            if self.reset_end is not None and self.time >= self.reset_end - 1e-18:
                self.up = self.down = False
                self.reset_end = None

    def _to_fb_edge(self, at, target, span):
        theta0 = self.state[4]
        _, rate = at(0.0)
        step = min(max((target - theta0) / rate, 0.0), span)
        for _ in range(8):
            state, rate = at(step)
            correction = (state[4] - target) / rate
            step = min(max(step - correction, 0.0), span)
            if abs(correction) < 1e-17:
                break
        state, _ = at(step)
        state[4] = max(state[4], target)
        self.state = state
        self.time += step

    # ------------------------------------------------------------ PFD events

    def _ref_edge(self, enabled):
        self.ref_log.append(self.time)
        if not enabled:
            return
        if self.up and not self.down:
            self.slips += 1
        self.up = True
        self._both()

    def _fb_edge(self):
        self.fb_log.append(self.time)
        self.fb_count += 1
        if not self.enabled:
            return
        if self.down and not self.up:
            self.slips += 1
        self.down = True
        self._both()

    def _both(self):
        if self.up and self.down and self.reset_end is None:
            self.reset_end = self.time + self.params.pump_reset

    # ------------------------------------------------------------ one reference cycle

    def cycle(self, controls, ref=True):
        """One reference period from a REF edge (present or not) to the next."""
        p = self.params
        start = self.time
        if controls.code != self.code:
            self.code = min(max(int(controls.code), 0), CODE_MAX)
        self.enabled = controls.pfd_enable
        if not self.enabled:
            self.up = self.down = False
            self.reset_end = None
        self.slips = 0
        fb_before = len(self.fb_log)

        if ref:
            self._ref_edge(self.enabled)
        self._advance(start + T_REF / 2, controls.preset)
        vctrl_mid = float(self.state[1])
        self._advance(start + T_REF, controls.preset)

        self.total_slips += self.slips
        return Cycle(ref_edge=start if ref else math.nan,
                     fb_edges=self.fb_log[fb_before:],
                     vctrl_mid=vctrl_mid,
                     vctrl_end=float(self.state[1]),
                     whi=vctrl_mid > p.vwh + p.comparator_offset,
                     wlo=vctrl_mid < p.vwl - p.comparator_offset,
                     slips=self.slips)

    def frequency(self):
        return self.oscillator.evaluate(self.state[3], self.state[2], self.temp)[0]

    @property
    def vctrl(self):
        return float(self.state[1])

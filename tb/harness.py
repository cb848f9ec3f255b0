# ================================================================
# harness.py  the model's plant around towrel_ctrl in cocotb
# ================================================================

import heapq
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer

from model.plant import CODE_MAX, T_REF, Controls, Oscillator, Plant, PlantParameters

ROOT = Path(__file__).resolve().parents[1]
PERIOD_PS = int(round(T_REF * 1e12))
FB_WIDTH_PS = 2000          # FB is high for about one PCK period
PROBE = [("bt", 15), ("bf", 3), ("pfd_en", 1), ("preset", 1), ("en", 1), ("s", 4), ("icode", 3),
         ("locked", 1), ("lol", 1), ("cal_fail", 1)]
COAST_CYCLES = 50

# registers
CTRL, DIVIDER, PUMP, LOCK, DRIFT, HOLDOFF, RELOCK, STATUS, CODE, ERROR = range(10)
RESET = {CTRL: 0x01, DIVIDER: 0x09, PUMP: 0x01, LOCK: 0x24, DRIFT: 0x10, HOLDOFF: 0x10, RELOCK: 0x14}
LEGAL = {CTRL:    range(0, 4),
         DIVIDER: range(2, 11),
         PUMP:    range(0, 8),
         LOCK:    [value for value in range(256) if value & 0x0f and value & 0xf0],
         DRIFT:   range(1, 256),
         HOLDOFF: range(1, 256),
         RELOCK:  range(1, 256)}
READ_ONLY = [STATUS, CODE, ERROR] + list(range(ERROR + 1, 16))


def out_of_range(address):
    """Every value that a write to address must reject."""
    return [value for value in range(256) if value not in LEGAL.get(address, ())]


def load_plant(corner):
    path = ROOT / "tests" / "cases" / f"plant_{corner}.json"
    return PlantParameters.from_dict(json.loads(path.read_text()))


def ratio_of(swallow):
    return 15 + 0.5 * swallow


# ---------------------------------------------------------------- plant with bench-only effects

class ScaledOscillator:
    """The plant's tuning times a factor of time, and a divider that fails fast.

    Above fail_hz the prescaler drops every other ring cycle, so FB runs at
    half the rate that the ring's frequency would give.
    """

    def __init__(self, oscillator, plant, scale=None, fail_hz=None):
        self.oscillator = oscillator
        self.plant = plant
        self.scale = scale
        self.fail_hz = fail_hz

    def evaluate(self, code, vctrl, temp):
        frequency, slope_v, slope_c = self.oscillator.evaluate(code, vctrl, temp)
        if self.scale is not None:
            factor = self.scale(self.plant.time)
            frequency, slope_v, slope_c = frequency * factor, slope_v * factor, slope_c * factor
        if self.fail_hz is not None and frequency > self.fail_hz:
            frequency, slope_v, slope_c = frequency / 2, slope_v / 2, slope_c / 2
        return frequency, slope_v, slope_c


class BenchPlant(Plant):
    """The plant with a leakage current on VCTRL and the pump's rails."""

    def __init__(self, params, ratio, temp, leakage=0.0, scale=None, fail_hz=None, **keywords):
        super().__init__(params, ratio, temp, **keywords)
        self.leakage = leakage
        self.icode = 1
        self.ring = ScaledOscillator(self.oscillator, self, scale)
        self.oscillator = ScaledOscillator(self.oscillator, self, scale, fail_hz)

    def _current(self):
        pump = super()._current() * (4 + self.icode) / 5
        return pump + self.leakage

    def cycle(self, controls, ref=True):
        # With the pump off VCTRL moves by microvolts a cycle, so the tuning's
        # linearisation holds over a whole period.
        self.segment = T_REF / 4 if controls.pfd_enable else T_REF
        return super().cycle(controls, ref)

    def clamp(self):
        for node in range(3):
            self.state[node] = min(max(self.state[node], 0.0), self.params.vdd)

    def coast(self, span):
        """Advance with the pump and preset off and no REF, without resolving FB edges."""
        at = self._segment(False, self._current())
        self.state, _ = at(span)
        self.time += span
        self.fb_count = math.floor(self.state[4] / self.ratio) + 1
        self.clamp()

    def counted_frequency(self):
        return self.oscillator.evaluate(self.state[3], self.state[2], self.temp)[0]

    def set_ratio(self, ratio):
        """A new N restarts the divider's count from the next ring cycle."""
        if ratio != self.ratio:
            self.ratio = ratio
            self.fb_count = math.floor(self.state[4] / ratio) + 1


# ---------------------------------------------------------------- checks

@dataclass
class Checks:
    name: str
    results: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def check(self, label, passed, detail=""):
        self.results.append({"label": label, "passed": bool(passed), "detail": str(detail)})

    def note(self, text):
        self.notes.append(text)

    def save(self, folder):
        path = Path(folder) / f"{self.name}.json"
        path.write_text(json.dumps({"name": self.name, "results": self.results, "notes": self.notes}, indent=1))


# ---------------------------------------------------------------- harness

class Harness:
    """Runs REF, FB and the comparators from the plant, a reference cycle at a time."""

    def __init__(self, dut, plant, fb_jitter=None):
        self.dut = dut
        self.plant = plant
        self.fb_jitter = fb_jitter
        self.events = []
        self.order = 0
        self.cycle_index = 0
        self.start_ps = None
        self.ref_present = True
        self.code_log = []          # (cycle, code) at each change
        self.code = None
        self.preset_rises = 0
        self.preset = 1
        self.history = []
        self.read_only = False
        self.ports = {name: getattr(dut, name) for name in
                      ("probe", "reg_rdata")}

    # ------------------------------------------------------------ ports

    def _bits(self, name):
        value = self.ports[name].value
        if not value.is_resolvable:
            raise AssertionError(f"{name} is unknown: {value}")
        return int(value)

    def outputs(self):
        probe = self._bits("probe")
        fields = {}
        for name, width in reversed(PROBE):
            fields[name] = probe & ((1 << width) - 1)
            probe >>= width
        bt, bf = fields.pop("bt"), fields.pop("bf")
        coarse = bin(bt).count("1")
        quarter = bin(bf).count("1")
        if bt != (1 << coarse) - 1 or bf != (1 << quarter) - 1:
            raise AssertionError(f"band units are not thermometer coded: bt {bt:015b} bf {bf:03b}")
        fields["code"] = 4 * coarse + quarter
        return fields

    async def reset(self, cycles=8):
        dut = self.dut
        for name in ("clk", "fb", "fb_free", "whi", "wlo", "reg_sel", "reg_write"):
            getattr(dut, name).value = 0
        dut.fb_half_ps.value = PERIOD_PS // 2
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 0
        await Timer(PERIOD_PS, unit="ps")
        self.start_ps = None
        self._push(_now_ps() + (cycles - 1) * PERIOD_PS + PERIOD_PS // 4, "reset", 1)
        await self.run(cycles, hold_reset=True)

    # ------------------------------------------------------------ events

    def _push(self, time_ps, action, value=None):
        heapq.heappush(self.events, (time_ps, self.order, action, value))
        self.order += 1

    async def _events_until(self, end_ps):
        dut = self.dut
        while self.events and self.events[0][0] < end_ps:
            time_ps, _, action, value = heapq.heappop(self.events)
            now = _now_ps()
            if time_ps > now:
                await Timer(time_ps - now, unit="ps")
                self.read_only = False
            elif self.read_only:
                await Timer(1, unit="ps")
                self.read_only = False
            if action == "clk":
                dut.clk.value = value
            elif action == "fb":
                dut.fb.value = value
            elif action == "window":
                dut.whi.value, dut.wlo.value = value
            elif action == "write":
                address, data = value
                dut.reg_sel.value = 1
                dut.reg_write.value = 1
                dut.reg_addr.value = address
                dut.reg_wdata.value = data
            elif action == "reset":
                dut.rst_n.value = value
            elif action == "read":
                dut.reg_sel.value = 1
                dut.reg_write.value = 0
                dut.reg_addr.value = value
            elif action == "idle":
                dut.reg_sel.value = 0
                dut.reg_write.value = 0
        now = _now_ps()
        if end_ps > now:
            await Timer(end_ps - now, unit="ps")
            self.read_only = False

    def write(self, address, data):
        """Register write on the next REF edge."""
        edge = self.start_ps + (self.cycle_index + 1) * PERIOD_PS
        self._push(edge - PERIOD_PS // 4, "write", (address, data))
        self._push(edge + PERIOD_PS // 4, "idle")

    # ------------------------------------------------------------ cycles

    async def run(self, cycles, ref=None, until=None, hold_reset=False, on_cycle=None):
        """Run reference cycles; ref(time) says whether REF has an edge, until(state) stops."""
        if self.start_ps is None:
            self.start_ps = _now_ps() - self.cycle_index * PERIOD_PS
        plant = self.plant
        for _ in range(cycles):
            edge_ps = self.start_ps + self.cycle_index * PERIOD_PS
            present = True if ref is None else bool(ref(plant.time))
            self.ref_present = present
            if present:
                self._push(edge_ps, "clk", 1)
                self._push(edge_ps + PERIOD_PS // 2, "clk", 0)
            await self._events_until(edge_ps + 1)
            await ReadOnly()
            self.read_only = True

            if hold_reset:
                controls = Controls(code=32, pfd_enable=False, preset=True)
                state = None
            else:
                state = self.outputs()
                self._log(state)
                plant.set_ratio(ratio_of(state["s"]))
                plant.icode = state["icode"]
                controls = Controls(code=state["code"], pfd_enable=bool(state["pfd_en"]),
                                    preset=bool(state["preset"]))
            cycle = plant.cycle(controls, ref=present)
            plant.clamp()

            # FB falls with the next REF edge where its period allows, which saves a
            # simulator event a cycle
            fb_period = plant.ratio / plant.counted_frequency()
            for fb_time in cycle.fb_edges:
                offset = self.fb_jitter() if self.fb_jitter else 0.0
                rise = self.start_ps + int(round((fb_time + offset) * 1e12))
                anchor = -(-(rise - self.start_ps + 1000) // (PERIOD_PS // 2)) * (PERIOD_PS // 2) + self.start_ps
                fall = anchor if fb_period > 14e-9 else rise + FB_WIDTH_PS
                self._push(rise, "fb", 1)
                self._push(fall, "fb", 0)

            # vwin decides about 1 ns after REF falls and the logic samples it on
            # the next falling edge, so its outputs can move with REF's rising edge
            self._push(edge_ps + PERIOD_PS, "window", (int(cycle.whi), int(cycle.wlo)))

            self.cycle_index += 1
            if state is not None:
                self.history.append((self.cycle_index, plant.time, cycle.vctrl_mid, state["code"],
                                     state["locked"], cycle.slips))
                if on_cycle is not None:
                    on_cycle(self, state, cycle)
                if until is not None and until(state):
                    await self._events_until(self.start_ps + self.cycle_index * PERIOD_PS)
                    return state
        await self._events_until(self.start_ps + self.cycle_index * PERIOD_PS)
        return None

    async def coast(self, cycles):
        """Cycles without REF after the pump has stopped, FB from the top's own clock.

        In a long loss of REF the reference domain has no clock and VCTRL moves
        only by leakage, so the plant advances a microsecond at a time and FB
        runs at its rate through that microsecond.
        """
        state = self.outputs()
        if state["pfd_en"] or state["preset"]:
            raise AssertionError("coasting needs the pump and the preset off")
        plant = self.plant
        dut = self.dut
        await self._events_until(self.start_ps + self.cycle_index * PERIOD_PS)
        dut.fb.value = 0
        dut.fb_free.value = 1
        for _ in range(cycles // COAST_CYCLES):
            fb_period = plant.ratio / plant.counted_frequency()
            dut.fb_half_ps.value = max(int(round(fb_period * 1e12 / 2)), 100)
            plant.coast(COAST_CYCLES * T_REF)
            self.cycle_index += COAST_CYCLES
            self.history.append((self.cycle_index, plant.time, plant.vctrl, state["code"], 0, 0))
            await Timer(COAST_CYCLES * PERIOD_PS, unit="ps")
            self.read_only = False
        dut.fb_free.value = 0

    def _log(self, state):
        if state["code"] != self.code:
            self.code_log.append((self.cycle_index, self.code, state["code"], state["pfd_en"]))
            self.code = state["code"]
        if state["preset"] and not self.preset:
            self.preset_rises += 1
        self.preset = state["preset"]

    # ------------------------------------------------------------ reading

    async def access(self, requests, on_cycle=None):
        """Register accesses on consecutive REF edges from the next one.

        Each request is ("write", address, data) or ("read", address), and the
        answer list holds what each read returned (None for a write).
        """
        first = self.start_ps + (self.cycle_index + 1) * PERIOD_PS
        for index, (action, *value) in enumerate(requests):
            self._push(first + index * PERIOD_PS - PERIOD_PS // 4, action,
                       tuple(value) if action == "write" else value[0])
        self._push(first + (len(requests) - 1) * PERIOD_PS + PERIOD_PS // 4, "idle")
        await self.run(1, on_cycle=on_cycle)
        answers = []
        for action, *_ in requests:
            await self.run(1, on_cycle=on_cycle)
            answers.append(self._bits("reg_rdata") if action == "read" else None)
        return answers

    async def read(self, address):
        """Register read through the port, answered on the edge after the request."""
        edge = self.start_ps + (self.cycle_index + 1) * PERIOD_PS
        self._push(edge - PERIOD_PS // 4, "read", address)
        self._push(edge + PERIOD_PS // 4, "idle")
        await self.run(3)
        return self._bits("reg_rdata")


def _now_ps():
    from cocotb.utils import get_sim_time
    return int(get_sim_time(unit="ps"))


# ---------------------------------------------------------------- expectations

def counts_at_preset(params, ratio, temp):
    """FB counts over 256 cycles of every code with VCTRL at VPRESET."""
    oscillator = Oscillator(params)
    counts = []
    for code in range(CODE_MAX + 1):
        frequency = oscillator.evaluate(code, params.vpreset, temp)[0]
        counts.append(256 * T_REF * frequency / ratio)
    return counts


def nearest_code(params, ratio, temp):
    counts = counts_at_preset(params, ratio, temp)
    return min(range(CODE_MAX + 1), key=lambda code: abs(counts[code] - 256))


def bit_toggles(log):
    """(time, bit) of every toggle, one entry each, from a log of (time, value)."""
    toggles = []
    for (_, before), (time, after) in zip(log, log[1:]):
        changed = before ^ after
        toggles += [(time, bit) for bit in range(changed.bit_length()) if changed >> bit & 1]
    return toggles

# ================================================================
# control.py  start-up, band search, lock and drift tracking
# ================================================================
"""The control sequence of the macro at the reference rate, as the model
runs it around the plant. Every constant is a register reset value that
serves every corner."""

from dataclasses import dataclass, field

from model.plant import CODE_MAX, Controls


@dataclass(frozen=True)
class Registers:
    preset_cycles: int = 1500       # 30 us for the filter to reach VPRESET
    hold_cycles: int = 160          # a trial code settles before counting
    count_cycles: int = 256
    lock_window: int = 32
    lock_windows: int = 4
    drift_cycles: int = 16          # WHI or WLO held before a hop
    hop_step_cycles: int = 32       # one quarter step every 32 cycles
    hop_steps: int = 4
    holdoff_cycles: int = 512       # 10 us after a hop, 16 units of 32 cycles
    relock_cycles: int = 5120       # 100 us without lock starts again, 20 units of 256
    ref_loss_fb: int = 4            # FB periods with no REF edge
    end_miss: int = 51              # counts of 256 the window can take at an end code
    start_code: int = 32            # band at mid-range


@dataclass
class Status:
    locked: bool = False
    lol: bool = False
    cal_fail: bool = False
    end_of_bank: bool = False
    restarts: int = 0
    hops: int = 0
    lock_time: float = None
    searches: int = 0
    write_error: bool = False
    trials: list = field(default_factory=list)


class Sequencer:
    """Call step() once a reference cycle with the plant's last cycle."""

    def __init__(self, ratio, registers=Registers()):
        self.registers = registers
        self.ratio = ratio
        self.status = Status()
        self.controls = Controls(code=registers.start_code, pfd_enable=False, preset=True)
        self._start_preset()
        self.fb_since_ref = 0

    # ------------------------------------------------------------ states

    def _start_preset(self):
        self.state = "preset"
        self.counter = 0
        self.controls = Controls(code=self.registers.start_code, pfd_enable=False, preset=True)
        self.status.locked = False

    def _start_search(self):
        self.state = "search"
        self.status.searches += 1
        self.bit = 8
        self.base = 0
        self.quarter_phase = False
        self.best = None
        self._trial(4 * (self.base + self.bit))

    def _trial(self, code):
        self.trial_code = min(max(code, 0), CODE_MAX)
        self.controls.code = self.trial_code
        self.counter = 0
        self.count = 0

    def _close(self, code):
        self.state = "closed"
        self.controls.code = code
        self.controls.preset = False
        self.controls.pfd_enable = True
        self.window_cycle = 0
        self.window_count = 0
        self.window_clean = True
        self.good_windows = 0
        self.since_close = 0
        self.drift_counter = 0
        self.drift_high = False
        self.holdoff = 0
        self.hop_left = 0

    def write_ratio(self, ratio):
        """A write of N starts the preset wait and a new search.

        As in the register block, an N that the swallow count cannot give
        (S outside 2 to 10) changes nothing and sets write_error.
        """
        swallow = 2 * (ratio - 15)
        if swallow != round(swallow) or not 2 <= swallow <= 10:
            self.status.write_error = True
            return
        self.ratio = ratio
        self.status.restarts = 0
        self.status.cal_fail = False
        self.status.lol = False
        self._start_preset()

    def force_hop(self, direction):
        """Start a drift-tracking hop of one band, +1 slower or -1 faster."""
        self.hop_left = self.registers.hop_steps
        self.hop_direction = direction
        self.hop_counter = 0
        self.status.hops += 1

    # ------------------------------------------------------------ one cycle

    def step(self, cycle, time):
        registers = self.registers
        fb_edges = len(cycle.fb_edges)

        # lost reference, counted in the FB domain
        if cycle.ref_edge != cycle.ref_edge:
            self.fb_since_ref += fb_edges
            if self.fb_since_ref >= registers.ref_loss_fb and self.controls.pfd_enable:
                self.controls.pfd_enable = False
                self.status.lol = True
                self.status.locked = False
                self.state = "ref_lost"
            return self.controls
        self.fb_since_ref = 0
        if self.state == "ref_lost":
            self.controls.pfd_enable = True
            self._close(self.controls.code)
            return self.controls

        if self.state == "preset":
            self.counter += 1
            if self.counter >= registers.preset_cycles:
                self._start_search()
        elif self.state == "search":
            self._search_step(fb_edges, time)
        elif self.state == "closed":
            self._closed_step(cycle, fb_edges, time)
        return self.controls

    def _search_step(self, fb_edges, time):
        registers = self.registers
        self.counter += 1
        if self.counter > registers.hold_cycles:
            self.count += fb_edges
        if self.counter < registers.hold_cycles + registers.count_cycles:
            return
        # FB runs at the reference rate when the VCO is at N times it
        count = self.count
        error = count - registers.count_cycles
        self.status.trials.append((self.trial_code, count, time))
        # a tie goes to the code on the target's side of the trial
        nearest = (abs(error), -self.trial_code if error > 0 else self.trial_code)
        self.best = nearest if self.best is None or nearest < self.best else self.best

        if not self.quarter_phase:
            if error >= 0:
                self.base += self.bit
            self.bit //= 2
            if self.bit >= 1:
                self._trial(4 * (self.base + self.bit))
                return
            self.quarter_phase = True
            self.best = None
            self._trial(4 * self.base)
            return

        # quarter steps from the coarse result toward slower codes
        if error > 0 and self.trial_code < CODE_MAX and self.trial_code < 4 * self.base + 4:
            self._trial(self.trial_code + 1)
            return
        error_best, code = self.best[0], abs(self.best[1])
        end_code = code in (0, CODE_MAX)
        self.status.end_of_bank = end_code and ((code == 0 and self._last_error(0) < 0) or
                                                (code == CODE_MAX and self._last_error(CODE_MAX) > 0))
        self.status.cal_fail = self.status.end_of_bank and error_best > registers.end_miss
        self._close(code)

    def _last_error(self, code):
        for trial_code, count, _ in reversed(self.status.trials):
            if trial_code == code:
                return count - self.registers.count_cycles
        return 0

    def _closed_step(self, cycle, fb_edges, time):
        registers = self.registers
        self.since_close += 1

        # lock windows
        self.window_cycle += 1
        self.window_count += fb_edges
        if cycle.whi or cycle.wlo:
            self.window_clean = False
        if self.window_cycle == registers.lock_window:
            difference = abs(self.window_count - registers.lock_window)
            if difference == 0 and self.window_clean:
                self.good_windows += 1
            else:
                self.good_windows = 0
            if difference >= 2 and self.status.locked:
                self.status.locked = False
                self.status.lol = True
                self.since_close = 0
            if self.good_windows >= registers.lock_windows and not self.status.locked:
                self.status.locked = True
                self.status.lol = False
                self.status.restarts = 0
                if self.status.lock_time is None:
                    self.status.lock_time = time
            self.window_cycle = 0
            self.window_count = 0
            self.window_clean = True

        # drift tracking
        if self.hop_left:
            self.hop_counter += 1
            if self.hop_counter >= registers.hop_step_cycles:
                self.hop_counter = 0
                self.controls.code = min(max(self.controls.code + self.hop_direction, 0), CODE_MAX)
                self.hop_left -= 1
                if not self.hop_left:
                    self.holdoff = registers.holdoff_cycles
        elif self.holdoff:
            self.holdoff -= 1
        elif self.status.locked:
            if cycle.whi or cycle.wlo:
                same = cycle.whi == self.drift_high
                self.drift_high = cycle.whi
                self.drift_counter = self.drift_counter + 1 if same else 1
            else:
                self.drift_counter = 0
            if self.drift_counter >= registers.drift_cycles:
                self.drift_counter = 0
                self.force_hop(-1 if cycle.whi else +1)

        # one automatic restart when lock does not come
        if not self.status.locked and self.since_close >= registers.relock_cycles:
            if self.status.restarts == 0 and not self.status.cal_fail:
                self.status.restarts += 1
                self._start_preset()
            else:
                self.status.cal_fail = True
                self.since_close = 0

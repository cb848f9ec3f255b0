# ================================================================
# transistor_loop.py  whole-loop ngspice deck and its measurements
# ================================================================

from dataclasses import dataclass

import numpy as np

from model import blocks, measure
from model.measure import MeasurementError
from model.spice import BATCH, QUIT, ROOT, run_ngspice

F_REF = 50e6
T_REF = 1 / F_REF
ICODE_RESET = blocks.ICODE_RESET
PHY_LOAD = "1p"                 # the PHY clock tree's input on CLKOUT
FREE_START = 30e-9              # the ring and divider have started
VWIN_FILTERS = ("fhc", "shc", "fhr", "shr", "flc", "slc", "flr", "slr")
VWIN_ON_VCTRL = ("fhc", "shc", "flc", "slc")
VWIN_COMPARATOR = ("tail", "dp", "dn", "xp", "xn", "set", "reset", "q", "qb", "xs1.mid", "xs2.mid")
VWIN_NODES = ("ckb", "cki") + VWIN_FILTERS + tuple(f"{side}.{node}" for side in ("xhi", "xlo")
                                                   for node in VWIN_COMPARATOR)
VWIN_OUTPUTS = ("whi", "wlo")
VWIN_STATE = VWIN_NODES + VWIN_OUTPUTS
VWIN_WARM_CYCLES = 250          # filters settled to about 1.5 nA into VCTRL at slow
VWIN_PHASE = T_REF / 4          # window clock's fall in the warm run


# ---------------------------------------------------------------- operating point

@dataclass(frozen=True)
class Setting:
    code: int            # 4 coarse units + quarter units
    vctrl: float         # initial VCTRL and filter voltage, V
    swallow: int = 9     # N = 19.5
    icode: int = ICODE_RESET

    @property
    def coarse(self):
        return self.code // 4

    @property
    def quarter(self):
        return self.code % 4

    @property
    def ratio(self):
        """N = 1.5 P + 0.5 S with P = 10."""
        return 15 + 0.5 * self.swallow


@dataclass(frozen=True)
class Timing:
    enable: float = 100e-9        # PFD enabled
    stop: float = 0.9e-6
    step: float = 20e-12          # 50 steps of a 975 MHz cycle
    window: int = 20              # reference cycles measured at the end


# ---------------------------------------------------------------- deck

def code_lines(setting):
    """Static code levels, each bit tied to one of two driven levels."""
    lines = []
    for unit in range(15):
        lines.append(f"Rbt{unit} bt{unit} {'chi' if unit < setting.coarse else 'clo'} 1")
    for unit in range(3):
        lines.append(f"Rbf{unit} bf{unit} {'chi' if unit < setting.quarter else 'clo'} 1")
    for bit in range(4):
        lines.append(f"Rs{bit} s{bit} {'chi' if setting.swallow >> bit & 1 else 'clo'} 1")
    for bit in range(3):
        lines.append(f"Ric{bit} icode{bit} {'chi' if setting.icode >> bit & 1 else 'clo'} 1")
    return lines


KICK = blocks.RING_KICK.format(prefix="xtop.")


def ref_delay(fb, enable, lead):
    """REF's delay within its period, such that its first compared edge, the
    first after the enable's driver has opened the PFD, leads FB's by lead.
    FB's edges come from a probe of the same deck up to the enable: the PFD
    is held reset until then, so REF's phase does not move them. The first
    FB edge after the enable is extrapolated from the probe's last edge and
    interval."""
    period = float(measure.periods(fb)[-1])
    last = float(fb[-1])
    first = last + period * np.ceil((enable + 5e-9 - last) / period)
    return float((first - lead) % T_REF)


def window_clock(first_ref):
    """The inverted REF of a run whose REF first rises at first_ref, as a
    pulse that is periodic from the first time point. A pulse source holds
    its first level until its delay, so the level it starts at depends on
    which half of the period the first time point falls in."""
    delay = first_ref % T_REF
    if delay <= T_REF / 2:
        return f"pulse({{vdd}} 0 {delay:.6g} 30p 30p {T_REF / 2:.6g} {T_REF:.6g})"
    return f"pulse(0 {{vdd}} {delay - T_REF / 2:.6g} 30p 30p {T_REF / 2:.6g} {T_REF:.6g})"


def vwin_vector(node, instance):
    """The vector of a vwin node: its outputs are nets of the deck, the
    others lie inside the instance."""
    return f"v({node})" if node in VWIN_OUTPUTS else f"v({instance}.{node})"


def vwin_deck(header, netlist, vctrl, waveforms):
    """The window comparators alone, clocked as in the loop, with VCTRL held
    at its initial value, and every node of theirs over the last cycle."""
    settled = VWIN_WARM_CYCLES * T_REF
    nodes = " ".join(vwin_vector(node, "xvwin") for node in VWIN_STATE)
    return f"""vwin in its periodic state at VCTRL = {vctrl:.6f} V
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'stimulus.spice'}

VDD  vdd  0 {{vdd}}
VDRV vdrv 0 {{vdd}}
VWCIN wcin 0 {window_clock(VWIN_PHASE)}
XDWC  wcin vwclk vdrv 0 drive
VENIN enin 0 {{vdd}}
XDEN  enin en vdrv 0 drive
XBIAS en ibcp ibldo vpreset vwh vwl vdd 0 bias
VSCP  vdd ibcp  0
VSLDO vdd ibldo 0
VCT   vctrl 0 {vctrl:.6f}
XVWIN vctrl vwh vwl vwclk whi wlo vdd 0 vwin
Cl_whi whi 0 5f
Cl_wlo wlo 0 5f

.options method=trap
{BATCH}
tran 0.1n {settled + T_REF:.6g} {settled:.6g}
wrdata {waveforms} {nodes}
{QUIT}
"""


@dataclass(frozen=True)
class VwinCycle:
    """One clock cycle of every node of the window comparators in their
    periodic state, from a run of vwin alone. The comparators' inner nodes
    are started with their filters because, left to the operating point in
    the middle of an evaluation, they gave the first reset a different kick,
    and up to 28 fC reached VCTRL (doc/failures/vwin-loop-start.md)."""
    vctrl: float
    time: np.ndarray
    nodes: dict

    def start(self, first_ref, vctrl):
        """The nodes at the first time point of a loop run whose window clock
        is window_clock(first_ref), with VCTRL at vctrl. The filters on VCTRL
        follow it, and those on VWH and VWL do not."""
        at = VWIN_WARM_CYCLES * T_REF + (VWIN_PHASE - first_ref) % T_REF
        values = {}
        for node, trace in self.nodes.items():
            shift = vctrl - self.vctrl if node in VWIN_ON_VCTRL else 0.0
            values[node] = float(np.interp(at, self.time, trace)) + shift
        return values


def vwin_cycle(corner, vctrl, name):
    """vwin's periodic state at VCTRL, and the CPU seconds. In the chip the
    logic clocks vwin from REF through the 30 us preset, so its filters have
    settled when the loop closes."""
    path = corner.folder / f"{name}.wrdata"
    cpu, _ = run_ngspice(vwin_deck(corner.header, corner.netlist, vctrl, path.name), corner.folder, name)
    columns = [vwin_vector(node, "xvwin") for node in VWIN_STATE]
    data = measure.read_wrdata(path, ["time"] + columns)
    time = data["time"]
    if time[-1] - time[0] < T_REF * 0.99:
        raise MeasurementError(f"{name}: {1e9 * (time[-1] - time[0]):.3g} ns of vwin's last cycle, not a whole cycle")
    nodes = {node: data[column] for node, column in zip(VWIN_STATE, columns)}
    return VwinCycle(vctrl=vctrl, time=time, nodes=nodes), cpu


def deck(header, netlist, setting, timing, first_ref, waveforms, options, vwin=None):
    """The whole loop, with REF's first rising edge at first_ref and the
    window clock falling with it, and vwin the start values of the window
    comparators' nodes (VwinCycle.start)."""
    codes = "\n".join(code_lines(setting))
    bt = " ".join(f"bt{unit}" for unit in range(15))
    delay = first_ref % T_REF
    starts = " ".join(f"{vwin_vector(node, 'xtop.xvwin')}={value:.6f}" for node, value in (vwin or {}).items())
    starts = f".ic {starts}" if starts else ""
    vwin_saves = " ".join(vwin_vector(node, "xtop.xvwin") for node in VWIN_FILTERS)
    return f"""towrel loop, N = {setting.ratio:g}, from preset
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'stimulus.spice'}
.include {ROOT / 'circuits' / 'towrel.spice'}

* supplies, the macro's apart from the stimulus drivers
VDD  vdd  0 {{vdd}}
VDRV vdrv 0 {{vdd}}

* reference and enables through kit inverters
VREFIN refin 0 pulse(0 {{vdd}} {delay} 30p 30p {T_REF / 2} {T_REF})
XDREF  refin ref vdrv 0 drive
* the logic's window clock, the inverted reference
VWCIN  wcin 0 {window_clock(first_ref)}
XDWC   wcin vwclk vdrv 0 drive
VENIN  enin 0 {{vdd}}
XDEN   enin en vdrv 0 drive
VOEIN  oein 0 {{vdd}}
XDOE   oein outen vdrv 0 drive
VPFIN  pfin 0 pwl(0 0 {timing.enable} 0 {timing.enable + 50e-12} {{vdd}})
XDPF   pfin pfden vdrv 0 drive
* VCTRL and the filter start from an initial condition at the preset value,
* so the preset gate stays open and cannot pull them toward VPRESET.
VPRIN  prin 0 0
XDPR   prin preset vdrv 0 drive

* static codes
* The two levels come from one driver each, because no code moves in the run.
VCHI   chiin 0 {{vdd}}
XDCHI  chiin chi vdrv 0 drive
VCLO   cloin 0 0
XDCLO  cloin clo vdrv 0 drive
{codes}

XTOP ref en pfden preset vwclk {bt} bf0 bf1 bf2
+ s0 s1 s2 s3 icode0 icode1 icode2 fb whi wlo ck ckb outen clkout vdd 0 towrel
* flop inputs of the logic
Cl_whi whi 0 5f
Cl_wlo wlo 0 5f
* the PHY clock tree's input
Cl_clkout clkout 0 {PHY_LOAD}
.ic v(xtop.vctrl)={setting.vctrl:.6f} v(xtop.xlf.vz)={setting.vctrl:.6f}
* VREG follows VCTRL, so the operating point is seeded there. Gmin and source
* stepping alone failed at fast with the wider regulator.
.nodeset v(xtop.vreg)={setting.vctrl:.6f}
{starts}
{KICK}

.options {options}
{BATCH}
* Near REF's edges the time step falls to a few 1e-17 s at fast, which ten
* digits print as repeated times, so the waveforms are written with fifteen.
set numdgt=15
save v(ref) v(fb) v(ck) v(clkout) i(VDD) v(vdd) v(xtop.vctrl) {vwin_saves}
tran {timing.step} {timing.stop} 0 {timing.step}
let vctrl = v(xtop.vctrl)
wrdata {waveforms} v(ref) v(fb) v(ck) v(clkout) i(VDD) v(vdd) vctrl {vwin_saves}
{QUIT}
"""


# ---------------------------------------------------------------- runs

@dataclass
class Run:
    waveforms: object
    cpu: float
    vwin: dict


def run(corner, setting, timing, first_ref, name, options, cycle):
    """The whole loop, with the window comparators started from their
    periodic state at REF's phase (cycle, from vwin_cycle). From their
    operating point, their input filters put 46 fC onto VCTRL over the
    first two microseconds, which the pump had to take back during the step
    (doc/failures/vwin-loop-start.md)."""
    path = corner.folder / f"{name}.wrdata"
    starts = cycle.start(first_ref, setting.vctrl)
    cpu, _ = run_ngspice(deck(corner.header, corner.netlist, setting, timing, first_ref, path.name, options,
                              starts), corner.folder, name)
    return Run(waveforms=path, cpu=cpu, vwin=starts)


def edge_trains(waveforms, vdd):
    """REF and FB rising edges, VCTRL and the supply power samples of a loop run."""
    data = measure.read_wrdata(waveforms, ["time", "v(ref)", "v(fb)", "i(vdd)", "v(vdd)", "vctrl"])
    ref = measure.edges(data["time"], data["v(ref)"], vdd / 2, "rise")
    fb = measure.edges(data["time"], data["v(fb)"], vdd / 2, "rise")
    return data, ref, fb


def check_start(data, run, vctrl, tolerance=1e-3):
    """VCTRL and vwin's filter nodes at the first time point must be their
    initial conditions."""
    starts = {"vctrl": vctrl, **{vwin_vector(node, "xtop.xvwin"): value for node, value in run.vwin.items()
                                 if node in VWIN_FILTERS}}
    for column, value in starts.items():
        if column not in data:
            raise MeasurementError(f"the loop run saved no {column}")
        if abs(float(data[column][0]) - value) > tolerance:
            raise MeasurementError(f"{column} starts at {float(data[column][0]):.4f} V, not at its initial "
                                   f"condition {value:.4f} V: the operating point dropped it")


def free_running(fb, start, stop, ratio):
    """VCO frequency from the last FB interval between start and stop, before
    the PFD acts. The regulator is still settling after its start-up, so the
    last interval is nearest the frequency with which the loop starts; the
    mean of all intervals left the model 0.016 percent slower than the
    transistor loop at slow (doc/failures/model-static-offset.md)."""
    inside = fb[(fb > start) & (fb < stop)]
    intervals = measure.periods(inside)
    if len(intervals) < 2:
        raise MeasurementError(f"{len(intervals)} FB intervals between {start:.3g} and {stop:.3g} s")
    return ratio / float(intervals[-1])


# ---------------------------------------------------------------- figures

def loop_figures(waveforms, vdd, window, enable):
    """Lock error and power over the last window cycles, and the error of
    every REF edge after the enable."""
    data, ref, fb = edge_trains(waveforms, vdd)
    # the enable's driver needs a few hundred picoseconds to open the PFD
    compared = ref[(ref > enable + 1e-9) & (ref < data["time"][-1] - T_REF / 2)]
    errors = measure.phase_errors(compared, fb)
    last = measure.last_edges(compared, window)
    power = measure.mean_power(data["time"], -data["i(vdd)"], data["v(vdd)"], last[0], last[-1])
    tail = errors[-window:]
    return {
        "lock_error_ps": abs(measure.worst(tail)) * 1e12,
        "phase_offset_ps": float(np.mean(tail)) * 1e12,
        "power_mw": power * 1e3,
        **period_figures(data, vdd, last[0], last[-1]),
    }, compared, errors


def period_figures(data, vdd, start, stop):
    """CK's and CLKOUT's periods between two REF edges in lock: the largest
    change from one period to the next and the rms about their mean. The
    run is noiseless, so these are the periods' deterministic pattern (the
    prescaler's state-dependent load, the pump's correction each reference
    cycle), not random jitter."""
    figures = {}
    for name, column in (("ck", "v(ck)"), ("clkout", "v(clkout)")):
        if column not in data:
            raise MeasurementError(f"the loop run saved no {column}")
        rising = measure.edges(data["time"], data[column], vdd / 2, "rise")
        inside = rising[(rising >= start) & (rising <= stop)]
        periods = measure.periods(inside)
        if len(periods) < 3:
            raise MeasurementError(f"{len(periods)} {name} periods between {start:.3g} and {stop:.3g} s")
        figures[f"{name}_periods"] = len(periods)
        figures[f"{name}_period_ps"] = float(np.mean(periods)) * 1e12
        figures[f"{name}_c2c_ps"] = float(np.max(np.abs(np.diff(periods)))) * 1e12
        figures[f"{name}_period_rms_ps"] = float(np.std(periods)) * 1e12
    return figures

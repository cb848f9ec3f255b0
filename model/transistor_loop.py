# ================================================================
# transistor_loop.py  whole-loop ngspice deck and its measurements
# ================================================================

import re
from dataclasses import dataclass

import numpy as np

from model import blocks, measure
from model.measure import MeasurementError
from model.spice import BATCH, QUIT, ROOT, run_ngspice

F_REF = 50e6
T_REF = 1 / F_REF
ICODE_RESET = 1
FREE_START = 30e-9              # the ring and divider have started
VWIN_NODES = ("fhc", "shc", "fhr", "shr", "flc", "slc", "flr", "slr")
VWIN_WARM_CYCLES = 100          # about four time constants of its input filters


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


def placed_ref(timing, vdd, lead):
    """Control lines that pause before the enable, time FB from its edges so
    far, and move REF, and the window clock with it, so that REF's first
    compared edge leads FB's by lead. The PFD is held reset until the
    enable, so the moved REF edges before it change nothing."""
    pause = timing.enable - 5e-9
    return [f"stop when time > {pause:.6g}",
            f"tran {timing.step} {timing.stop} 0 {timing.step}",
            f"meas tran fbfirst when v(fb)={vdd / 2:.4f} rise=1 td={FREE_START:.6g}",
            f"meas tran fblast when v(fb)={vdd / 2:.4f} rise=3 td={FREE_START:.6g}",
            "let fbperiod = (fblast - fbfirst)/2",
            f"let tfb = fblast + fbperiod*ceil(({timing.enable + 5e-9:.6g} - fblast)/fbperiod)",
            f"let tref = tfb - {lead:.6g}",
            f"let td = tref - {T_REF:.6g}*floor(tref/{T_REF:.6g})",
            f"alter @vrefin[pulse] = [ 0 {vdd:.4f} $&td 30p 30p {T_REF / 2:.6g} {T_REF:.6g} ]",
            f"alter @vwcin[pulse] = [ {vdd:.4f} 0 $&td 30p 30p {T_REF / 2:.6g} {T_REF:.6g} ]",
            'echo "ref_delay $&td"',
            "delete all",
            "resume"]


def vwin_deck(header, netlist, vctrl, first_ref):
    """The window comparators alone, clocked as in the loop from its start
    with VCTRL held at its initial value, and their filter nodes at the
    clock phase of the loop's first time point."""
    settled = VWIN_WARM_CYCLES * T_REF
    reads = []
    for node in VWIN_NODES:
        reads += [f"meas tran {node} find v(xvwin.{node}) at={settled:.6g}",
                  f'echo "vwin_start {node} $&{node}"']
    return f"""vwin in its periodic state at VCTRL = {vctrl:.6f} V
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'stimulus.spice'}

VDD  vdd  0 {{vdd}}
VDRV vdrv 0 {{vdd}}
VWCIN wcin 0 pulse({{vdd}} 0 {first_ref % T_REF} 30p 30p {T_REF / 2} {T_REF})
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
tran 0.1n {settled + 1e-9:.6g}
{chr(10).join(reads)}
{QUIT}
"""


def vwin_start(corner, vctrl, first_ref, name):
    """Initial conditions of the window comparators' filter nodes, and the CPU seconds."""
    cpu, log = run_ngspice(vwin_deck(corner.header, corner.netlist, vctrl, first_ref), corner.folder, name)
    found = dict(re.findall(r"^vwin_start (\w+) (\S+)$", log, re.M))
    missing = [node for node in VWIN_NODES if node not in found]
    if missing:
        raise MeasurementError(f"{name}: no start value for vwin's {', '.join(missing)}")
    return {node: float(found[node]) for node in VWIN_NODES}, cpu


def deck(header, netlist, setting, timing, first_ref, waveforms, options, vdd=None, lead=None, vwin=None):
    """The whole loop; with lead, REF is placed in the run itself (placed_ref),
    and vwin holds the window comparators' start values (vwin_start)."""
    codes = "\n".join(code_lines(setting))
    bt = " ".join(f"bt{unit}" for unit in range(15))
    ref_delay = first_ref % T_REF
    starts = " ".join(f"v(xtop.xvwin.{node})={value:.6f}" for node, value in (vwin or {}).items())
    starts = f".ic {starts}" if starts else ""
    analysis = "\n".join(placed_ref(timing, vdd, lead)) if lead is not None else \
        f"tran {timing.step} {timing.stop} 0 {timing.step}"
    return f"""towrel loop, N = {setting.ratio:g}, from preset
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'stimulus.spice'}
.include {ROOT / 'circuits' / 'towrel.spice'}

* supplies, the macro's apart from the stimulus drivers
VDD  vdd  0 {{vdd}}
VDRV vdrv 0 {{vdd}}

* reference and enables through kit inverters
VREFIN refin 0 pulse(0 {{vdd}} {ref_delay} 30p 30p {T_REF / 2} {T_REF})
XDREF  refin ref vdrv 0 drive
* the logic's window clock, the inverted reference
VWCIN  wcin 0 pulse({{vdd}} 0 {ref_delay} 30p 30p {T_REF / 2} {T_REF})
XDWC   wcin vwclk vdrv 0 drive
VENIN  enin 0 {{vdd}}
XDEN   enin en vdrv 0 drive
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
+ s0 s1 s2 s3 icode0 icode1 icode2 fb whi wlo ck ckb vdd 0 towrel
* flop inputs of the logic
Cl_whi whi 0 5f
Cl_wlo wlo 0 5f
.ic v(xtop.vctrl)={setting.vctrl:.6f} v(xtop.xlf.vz)={setting.vctrl:.6f}
{starts}
{KICK}

.options {options}
{BATCH}
save v(ref) v(fb) i(VDD) v(vdd) v(xtop.vctrl) v(whi) v(wlo)
{analysis}
let vctrl = v(xtop.vctrl)
wrdata {waveforms} v(ref) v(fb) i(VDD) v(vdd) vctrl v(whi) v(wlo)
{QUIT}
"""


# ---------------------------------------------------------------- runs

@dataclass
class Run:
    waveforms: object
    cpu: float


def run(corner, setting, timing, first_ref, name, options, lead=None):
    """The whole loop, with the window comparators started in their periodic
    state. From their operating point, their input filters put 46 fC onto
    VCTRL over the first two microseconds, which the pump had to take back
    during the step."""
    path = corner.folder / f"{name}.wrdata"
    starts, warm = vwin_start(corner, setting.vctrl, first_ref, f"{name}_vwin")
    cpu, _ = run_ngspice(deck(corner.header, corner.netlist, setting, timing, first_ref, path.name, options,
                              corner.vdd, lead, starts), corner.folder, name)
    return Run(waveforms=path, cpu=cpu + warm)


def edge_trains(waveforms, vdd):
    """REF and FB rising edges, VCTRL and the supply power samples of a loop run."""
    data = measure.read_wrdata(waveforms, ["time", "v(ref)", "v(fb)", "i(vdd)", "v(vdd)", "vctrl"])
    ref = measure.edges(data["time"], data["v(ref)"], vdd / 2, "rise")
    fb = measure.edges(data["time"], data["v(fb)"], vdd / 2, "rise")
    return data, ref, fb


def check_start(data, vctrl, tolerance=1e-3):
    """VCTRL at the first time point must be its initial condition."""
    if abs(float(data["vctrl"][0]) - vctrl) > tolerance:
        raise MeasurementError(f"VCTRL starts at {float(data['vctrl'][0]):.4f} V, not at its initial "
                               f"condition {vctrl:.4f} V: the operating point dropped it")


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
    }, compared, errors

# ================================================================
# blocks.py  block characterisation runs for the phase-domain model
# ================================================================
"""Each function builds its own ngspice deck on the corner's header and
netlist, runs it in the corner's folder and returns the figures that the
model uses. Nothing is cached between runs."""

import os
import re
import threading
from dataclasses import dataclass, field
from functools import partial

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import measure
from model.measure import MeasurementError
from model.spice import BATCH, QUIT, ROOT, run_ngspice, together

F_REF = 50e6
T_REF = 1 / F_REF
COARSE_UNITS = 15
QUARTER_UNITS = 3
BANDS = COARSE_UNITS + 1
TEMPERATURE_ENDS = (-40.0, 105.0)
ICODE_RESET = 1                 # the pump's current code out of reset (towrel_ctrl_regs.sv)

# window references as fractions of VDD, for decks that run before the
# bias block's own values are known
VWL_RATIO, VPRESET_RATIO, VWH_RATIO = 0.40, 0.585, 0.77

# tuning points: the curve's shape is taken at the two end bands
SHAPE_RATIOS = (0.47, 0.54, 0.585, 0.63, 0.70, 0.77)
SHAPE_BANDS = (0, COARSE_UNITS)
QUARTER_BANDS = (0, COARSE_UNITS - 1)

# kick into the ring's antiphase mode, away from the metastable point
RING_KICK = ".ic v({prefix}ckp)=0 v({prefix}ckn)=0.7"


# ---------------------------------------------------------------- deck helpers

def header_at(corner, temp):
    """The corner's header with its temperature replaced."""
    text = open(corner.header).read()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"{corner.header}: expected one .temp line, found {count}")
    path = corner.folder / f"header_{temp:g}.spice"
    corner.folder.mkdir(parents=True, exist_ok=True)
    # Runs side by side include the same header, so it is written once and
    # put in place whole, never rewritten under a reading ngspice.
    if not path.exists() or path.read_text() != text:
        partial_path = path.with_name(f"{path.name}.{threading.get_ident()}")
        partial_path.write_text(text)
        os.replace(partial_path, path)
    return path


def includes(corner, temp, *extra):
    files = [header_at(corner, temp), corner.netlist, ROOT / "benches" / "stimulus.spice", *extra]
    return "\n".join(f".include {name}" for name in files)


def code_sources(coarse, quarter, prefix=""):
    """Kit drivers for the band code, with sources that alter can move."""
    lines = []
    for unit in range(COARSE_UNITS):
        level = "{vdd}" if unit < coarse else "0"
        lines.append(f"V{prefix}BT{unit} {prefix}bt{unit}_in 0 {level}")
        lines.append(f"X{prefix}DBT{unit} {prefix}bt{unit}_in {prefix}bt{unit} vdd 0 drive")
    for unit in range(QUARTER_UNITS):
        level = "{vdd}" if unit < quarter else "0"
        lines.append(f"V{prefix}BF{unit} {prefix}bf{unit}_in 0 {level}")
        lines.append(f"X{prefix}DBF{unit} {prefix}bf{unit}_in {prefix}bf{unit} vdd 0 drive")
    return "\n".join(lines)


def code_alters(vdd, coarse, quarter, prefix=""):
    lines = [f"alter V{prefix}BT{unit} dc={vdd if unit < coarse else 0}" for unit in range(COARSE_UNITS)]
    lines += [f"alter V{prefix}BF{unit} dc={vdd if unit < quarter else 0}" for unit in range(QUARTER_UNITS)]
    return lines


def band_ports(prefix=""):
    coarse = " ".join(f"{prefix}bt{unit}" for unit in range(COARSE_UNITS))
    quarter = " ".join(f"{prefix}bf{unit}" for unit in range(QUARTER_UNITS))
    return coarse, quarter


def oscillator(prefix=""):
    """Regulator, ring and ckgen with the loads that the top level gives them."""
    coarse, quarter = band_ports(prefix)
    return f"""XLDO  vctrl en ibldo vreg vdd 0 ldo
VIRING vreg vreg_ring 0
XRING vreg_ring {coarse}
+ {quarter} ckp ckn vdd 0 ring
XCKG  ckp ckn ck ckb vdd 0 ckgen
Cw_vreg  vreg 0 20f
Cw_ckp   ckp  0 3f
Cw_ckn   ckn  0 3f
* divider, retimer and obuf inputs with their routes, about 60 fF on
* ckgen's bench
Cload_ck  ck  0 60f
Cload_ckb ckb 0 60f"""


def divider():
    """The whole divider from CK and CKB to FB, with its routes."""
    return """XBDDR ck ckb mc pck vdd 0 bddr
XSWAL pck tc s0 s1 s2 s3 mc vdd 0 swallow
XPROG pck tc vdd 0 program
XRET  ck ckb pck tc fb vdd 0 retime
Cw_pck pck 0 5f
Cw_fb  fb  0 15f"""


def bias_block():
    return """VEN   en_in 0 {vdd}
XDEN  en_in en vdd 0 drive
XBIAS en ibcp ibldo vpreset vwh vwl vdd 0 bias
* the pump's mirror input, so IBCP sees its real load
XIBCP ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"""


def clock_frequency(path, vdd, settle, least=4):
    """Mean frequency of CK from its rising edges after settle."""
    data = measure.read_wrdata(path, ["time", "v(ck)"])
    rising = measure.edges(data["time"], data["v(ck)"], vdd / 2, "rise")
    rising = rising[rising > settle]
    if len(rising) < least + 1:
        raise MeasurementError(f"{path.name}: {len(rising)} CK edges after {settle:.3g} s, {least + 1} needed")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def run_window(frequency):
    """Simulated time, step and settling time for a clock of about frequency.

    The estimate may be off by a few tens of percent, so the step keeps 50
    a cycle at 1.5 times it and the run holds six periods at 0.6 times it
    after the start-up.
    """
    step = min(40e-12, 1 / (50 * 1.5 * frequency))
    settle = 4e-9 + 2 / (0.6 * frequency)
    return settle + 6 / (0.6 * frequency), step, settle


def estimated_frequency(ends, band, ratio, vdd):
    """A rough frequency of a band and VCTRL from the two end bands at
    VPRESET, geometric between them and linear in VCTRL at 2.5 per volt."""
    fast, slow = ends
    at_preset = fast * (slow / fast) ** (band / COARSE_UNITS)
    return at_preset * max(0.05, 1 + 2.5 * vdd * (ratio - VPRESET_RATIO))


# ---------------------------------------------------------------- tuning

@dataclass
class Tuning:
    """CK frequency against VCTRL and band code at each measured temperature.

    log f(code, V, T) = log f_b(VPRESET) + q rho_b (log f_(b+1) - log f_b)
                        + shape_b(V), linear in temperature between temps.
    """
    vdd: float
    temps: tuple
    coarse: dict               # temp -> 16 frequencies at VPRESET, Hz
    quarter_share: dict        # temp -> {band: log step of one quarter unit / log coarse step}
    shape_v: np.ndarray        # VCTRL points, V
    shape: dict                # temp -> {band: log(f / f at VPRESET) at shape_v}
    ring_current: dict = field(default_factory=dict)  # temp -> A at VPRESET, band 8
    measured_bands: tuple = tuple(range(COARSE_UNITS + 1))

    @property
    def vpreset(self):
        return VPRESET_RATIO * self.vdd

    def _log_f(self, temp, code, vctrl):
        coarse_f = np.log(np.asarray(self.coarse[temp]))
        band = np.clip(np.floor(code / 4), 0, COARSE_UNITS)
        quarter = code - 4 * band
        lower = np.minimum(band, COARSE_UNITS - 1).astype(int)
        step = coarse_f[lower + 1] - coarse_f[lower]
        bands = sorted(self.quarter_share[temp])
        share = np.interp(band, bands, [self.quarter_share[temp][b] for b in bands])
        at_preset = coarse_f[band.astype(int)] + quarter * share * step

        low, high = SHAPE_BANDS
        weight = band / (high - low)
        curve_low = self._shape_curve(temp, low, vctrl)
        curve_high = self._shape_curve(temp, high, vctrl)
        return at_preset + (1 - weight) * curve_low + weight * curve_high

    def _shape_curve(self, temp, band, vctrl):
        """Shape of one band, linear beyond the measured points."""
        points = self.shape[temp][band]
        spline = PchipInterpolator(self.shape_v, points)
        vctrl = np.asarray(vctrl, dtype=float)
        low, high = self.shape_v[0], self.shape_v[-1]
        inside = np.clip(vctrl, low, high)
        value = spline(inside)
        slope_low = spline.derivative()(low)
        slope_high = spline.derivative()(high)
        value = np.where(vctrl < low, points[0] + slope_low * (vctrl - low), value)
        return np.where(vctrl > high, points[-1] + slope_high * (vctrl - high), value)

    def frequency(self, code, vctrl, temp):
        """CK frequency in Hz; code = 4 coarse + quarter, may be fractional."""
        code = np.asarray(code, dtype=float)
        temps = sorted(self.temps)
        if len(temps) == 1 or temp <= temps[0]:
            return np.exp(self._log_f(temps[0], code, vctrl)) if temp == temps[0] or len(temps) == 1 \
                else self._extrapolated(code, vctrl, temp)
        if temp >= temps[-1]:
            return np.exp(self._log_f(temps[-1], code, vctrl)) if temp == temps[-1] \
                else self._extrapolated(code, vctrl, temp)
        upper = next(index for index, value in enumerate(temps) if value >= temp)
        t0, t1 = temps[upper - 1], temps[upper]
        weight = (temp - t0) / (t1 - t0)
        return np.exp((1 - weight) * self._log_f(t0, code, vctrl) + weight * self._log_f(t1, code, vctrl))

    def _extrapolated(self, code, vctrl, temp):
        raise MeasurementError(f"temperature {temp} C lies outside the measured {sorted(self.temps)}")

    def gain(self, code, vctrl, temp, delta=2e-3):
        """KVCO from VCTRL, Hz/V."""
        return (self.frequency(code, vctrl + delta, temp) - self.frequency(code, vctrl - delta, temp)) / (2 * delta)

    def codes(self):
        return np.arange(4 * COARSE_UNITS + QUARTER_UNITS + 1)


def tuning_deck(corner, temp, points, windows, tag):
    vdd = corner.vdd
    runs = []
    for index, ((coarse, quarter, ratio), (stop, step, _)) in enumerate(zip(points, windows)):
        runs += code_alters(vdd, coarse, quarter)
        runs += [f"alter VCTL dc={ratio * vdd:.5f}",
                 f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                 f"meas tran iring avg i(VIRING) from={stop / 2:.4g} to={stop:.4g}",
                 f'echo "ring_current {index} $&iring"',
                 f"wrdata {tag}_{index}.data v(ck)",
                 "destroy all"]
    return f"""tuning of the regulated ring through ckgen at {temp:g} C
{includes(corner, temp)}

VDD  vdd   0 {{vdd}}
VCTL vctrl 0 {VPRESET_RATIO * vdd:.5f}
{bias_block()}
{code_sources(0, 0)}
{oscillator()}
{RING_KICK.format(prefix='')}

.options method=trap
{BATCH}
{chr(10).join(runs)}
{QUIT}
"""


def tuning_run(corner, temp, points, windows, name):
    """Frequencies and ring currents of the points, in one ngspice run."""
    used, log = run_ngspice(tuning_deck(corner, temp, points, windows, name), corner.folder, name)
    frequencies = [clock_frequency(corner.folder / f"{name}_{index}.data", corner.vdd, settle)
                   for index, (_, _, settle) in enumerate(windows)]
    current = dict(re.findall(r"^ring_current (\d+) (\S+)$", log, re.MULTILINE))
    if len(current) != len(points):
        raise MeasurementError(f"{name}: ring current of {len(current)} of {len(points)} points")
    # the regulator's current enters the ammeter's positive node
    currents = [float(current[str(index)]) for index in range(len(points))]
    if min(currents) <= 0:
        raise MeasurementError(f"{name}: the ring draws no current at some point")
    return frequencies, currents, used


# The end bands come first with a safe step and a long run, because every
# other point's step and run length is set from them.
END_POINTS = ((0, 0, VPRESET_RATIO), (COARSE_UNITS, 0, VPRESET_RATIO))
END_WINDOW = (28e-9, 10e-12, 8e-9)


TUNING_CHUNKS = 2               # decks a temperature after the ends, run side by side


def lock_point(points, target):
    """VCTRL where the frequency reaches target, and the slope there, from two points."""
    (v_low, f_low), (v_high, f_high) = sorted(points)
    if v_high == v_low:
        raise MeasurementError("the two VCTRL points are equal")
    kvco = (f_high - f_low) / (v_high - v_low)
    if kvco <= 0:
        raise MeasurementError("the frequency does not rise with VCTRL")
    return v_low + (target - f_low) / kvco, kvco


NEAR_BANDS = 2                  # bands measured either side of the estimate


def measure_tuning_near(corner, temp, targets, shape_ratios, chunks=1):
    """The bank at one temperature from the bands around target frequencies.

    The end bands give an estimate of the band nearest each target; those
    bands and NEAR_BANDS either side are measured at VPRESET. The band
    nearest the targets' geometric mean gives the quarter step and the
    curve's shape, which stand for every band. The other bands are
    interpolated in log f between measured ones, which is close enough for
    the search's decisions far from the targets. The points after the ends
    run in the given number of decks side by side.
    """
    targets = np.atleast_1d(np.asarray(targets, dtype=float))
    ends, end_currents, cpu = tuning_run(corner, temp, END_POINTS, [END_WINDOW] * 2, f"tune_{temp:g}_ends")
    estimates = np.log([estimated_frequency(ends, band, VPRESET_RATIO, corner.vdd) for band in range(BANDS)])

    def nearest_to(frequency):
        return int(np.argmin(np.abs(estimates - np.log(frequency))))

    centres = [nearest_to(target) for target in targets]
    bands = sorted({band for centre in centres for band in range(centre - NEAR_BANDS, centre + NEAR_BANDS + 1)
                    if 0 < band < COARSE_UNITS})
    nearest = nearest_to(float(np.exp(np.mean(np.log(targets)))))
    quarter_band = min(nearest, COARSE_UNITS - 1)
    points = [(band, 0, VPRESET_RATIO) for band in bands]
    points += [(quarter_band, QUARTER_UNITS, VPRESET_RATIO)]
    if nearest not in bands and (nearest, 0, VPRESET_RATIO) not in END_POINTS:
        points += [(nearest, 0, VPRESET_RATIO)]
    points += [(nearest, 0, ratio) for ratio in shape_ratios if ratio != VPRESET_RATIO]
    parts = [points[first::chunks] for first in range(chunks) if points[first::chunks]]
    names = [f"tune_{temp:g}" if len(parts) == 1 else f"tune_{temp:g}_{chr(ord('a') + number)}"
             for number in range(len(parts))]
    results = together(*(partial(tuning_run, corner, temp, part,
                                 [run_window(estimated_frequency(ends, band, ratio, corner.vdd))
                                  for band, _, ratio in part], name)
                         for part, name in zip(parts, names)))
    found = dict(zip(END_POINTS, ends))
    currents = dict(zip(END_POINTS, end_currents))
    for part, (frequencies, part_currents, used) in zip(parts, results):
        found |= dict(zip(part, frequencies))
        currents |= dict(zip(part, part_currents))
        cpu += used

    measured = sorted(band for band, quarter, ratio in found if quarter == 0 and ratio == VPRESET_RATIO)
    log_f = np.interp(np.arange(BANDS), measured, [np.log(found[(band, 0, VPRESET_RATIO)]) for band in measured])
    coarse = np.exp(log_f).tolist()
    if np.any(np.diff(coarse) >= 0):
        raise MeasurementError(f"bands at {temp:g} C do not fall in frequency with the code")
    step = np.log(coarse[quarter_band + 1] / coarse[quarter_band])
    share = np.log(found[(quarter_band, QUARTER_UNITS, VPRESET_RATIO)] / coarse[quarter_band]) / QUARTER_UNITS / step
    values = np.log([found[(nearest, 0, ratio)] / found[(nearest, 0, VPRESET_RATIO)] for ratio in shape_ratios])
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"band {nearest} at {temp:g} C does not rise with VCTRL")
    tuning = Tuning(vdd=corner.vdd, temps=(temp,), coarse={temp: coarse},
                    quarter_share={temp: {band: share for band in QUARTER_BANDS}},
                    shape_v=np.array(shape_ratios) * corner.vdd,
                    shape={temp: {band: values for band in SHAPE_BANDS}},
                    ring_current={temp: currents[(nearest, 0, VPRESET_RATIO)]},
                    measured_bands=tuple(measured))
    return tuning, cpu


def measure_tuning_bank(corner, temps, targets, shape_ratios=SHAPE_RATIOS):
    """measure_tuning_near at each temperature side by side, as one Tuning;
    its measured bands are those measured at every temperature."""
    found = together(*(partial(measure_tuning_near, corner, temp, targets, shape_ratios, TUNING_CHUNKS)
                       for temp in temps))
    parts = [tuning for tuning, _ in found]
    common = set.intersection(*(set(tuning.measured_bands) for tuning in parts))
    tuning = Tuning(vdd=corner.vdd, temps=tuple(sorted(temps)),
                    coarse={temp: part.coarse[temp] for temp, part in zip(temps, parts)},
                    quarter_share={temp: part.quarter_share[temp] for temp, part in zip(temps, parts)},
                    shape_v=parts[0].shape_v,
                    shape={temp: part.shape[temp] for temp, part in zip(temps, parts)},
                    ring_current={temp: part.ring_current[temp] for temp, part in zip(temps, parts)},
                    measured_bands=tuple(sorted(common)))
    return tuning, sum(cpu for _, cpu in found)


# ---------------------------------------------------------------- pump

@dataclass
class Pump:
    up: float            # A, slope of charge against a late FB
    down: float          # A, slope against an early FB
    offset_charge: float # C into VCTRL per cycle with REF and FB together
    reset: float         # s, UP and DN overlap with REF and FB together
    icode: int

    @property
    def mismatch_pct(self):
        return 200 * (self.up - self.down) / (self.up + self.down)


PUMP_ERRORS = (-1e-9, 0.0, 1e-9)     # FB after REF at the PFD's input nodes
PUMP_DIVIDE = 19.5                    # CK periods in a reference period
PUMP_PCK_EDGE = 9.4e-9                # PCK and a ring edge together, 0.6 ns before REF
PUMP_ENABLE = 20e-9                   # PFD enabled between the first and the measured edges


def divider_clocks(vdd):
    """CK, CKB, PCK and TC through kit inverters for the retimer, so that FB
    leaves the retimer's own output stage as in the loop. PCK rises with a
    ring edge every reference cycle and TC changes between PCK edges, so FB
    rises at the next ring edge, the same in every cycle. The clocks are
    sines, which the drivers square, since the corners of pulse sources at
    a nanosecond each cost the run four times its time steps."""
    tck = T_REF / PUMP_DIVIDE
    pck = T_REF / 10
    lines = []
    for name, delay, period in (("ck", 0.0, tck), ("ckb", tck / 2, tck), ("pck", 0.0, pck)):
        # rising through vdd/2 at PUMP_PCK_EDGE + delay
        phase = -360.0 * ((PUMP_PCK_EDGE + delay) / period % 1.0)
        lines += [f"V{name.upper()}IN {name}in 0 sin({vdd / 2:.4f} {vdd / 2:.4f} {1 / period:.6g} 0 0 {phase:.4f})",
                  f"XD{name.upper()} {name}in {name} vdd 0 drive"]
    tc_delay = PUMP_PCK_EDGE - pck / 2
    lines += [f"VTCIN tcin 0 pulse(0 {vdd:.4f} {tc_delay:.6g} 30p 30p {T_REF / 2 - 30e-12:.6g} {T_REF:.6g})",
              "XDTC tcin tc vdd 0 drive"]
    return "\n".join(lines)


def pump_deck(corner, icode, vctrl):
    """Charge into VCTRL over a reference cycle at three FB delays, taken
    between the vdd/2 crossings of REF and FB at the PFD's inputs. A first
    run times FB against REF; REF is then moved so that FB follows it by
    each delay. FB comes from the retimer, as in the loop: the PFD's inputs
    act before vdd/2, so FB's slower edge moves the zero of the charge by
    tens of picoseconds (doc/failures/model-static-offset.md)."""
    vdd = corner.vdd
    bits = [(icode >> bit) & 1 for bit in range(3)]
    code = "\n".join(f"VIC{bit} icode{bit}_in 0 {'{vdd}' if level else 0}\n"
                     f"XDIC{bit} icode{bit}_in icode{bit} vdd 0 drive" for bit, level in enumerate(bits))
    level = f"{vdd / 2:.4f}"
    # FB after REF at the nodes, in the measured cycle
    timed = [f"meas tran tref when v(ref)={level} rise=1 td=25n",
             f"meas tran tfb when v(fb)={level} rise=1 td=25n"]
    runs = ["tran 10p 32n 0 20p", *timed,
            "let lag = tfb - tref",
            'set lag = "$&lag"',
            "destroy all"]
    for index, error in enumerate(PUMP_ERRORS):
        runs += [f"let td = 10e-9 + $lag - ({error:.6g})",
                 f"alter @VREFIN[pulse] = [ 0 {vdd:.4f} $&td 30p 30p {T_REF / 2:.6g} {T_REF:.6g} ]",
                 "tran 10p 47n 0 20p",
                 f"meas tran charge integ i(VCT) from={25e-9} to={25e-9 + T_REF}",
                 *timed,
                 "let error = tfb - tref",
                 f'echo "pump_charge {index} $&charge $&error"',
                 f"wrdata pump_{index}.data v(up) v(dn)",
                 "destroy all"]
    return f"""charge per reference cycle of the pfd and pump against the FB delay
{includes(corner, corner.temp)}

VDD   vdd 0 {{vdd}}
{bias_block().replace('XIBCP', '*XIBCP')}
VREFIN refin 0 pulse(0 {{vdd}} 10n 30p 30p {T_REF / 2} {T_REF})
XDREF  refin ref vdd 0 drive
* FB from the retimer with the top level's route on it
{divider_clocks(vdd)}
XRET   ck ckb pck tc fb vdd 0 retime
Cw_fb  fb 0 10f
* The PFD is enabled halfway between edges, as in the loop, so that it
* pairs each REF edge with the nearest FB edge.
VPFIN  pfin  0 pwl(0 0 {PUMP_ENABLE:.6g} 0 {PUMP_ENABLE + 50e-12:.6g} {{vdd}})
XDPF   pfin  pfden vdd 0 drive
{code}
XPFD ref fb pfden up upb dn dnb vdd 0 pfd
XCP  up upb dn dnb ibcp icode0 icode1 icode2 vctrl vdd 0 cp
* VCTRL held at the preset, the source's current is the pump's
VCT  vctrl 0 {vctrl:.5f}

.options method=trap
{BATCH}
{chr(10).join(runs)}
{QUIT}
"""


def measure_pump(corner, icode, vctrl):
    used, log = run_ngspice(pump_deck(corner, icode, vctrl), corner.folder, "pump")
    found = {int(index): (float(charge), float(error))
             for index, charge, error in re.findall(r"^pump_charge (\d+) (\S+) (\S+)$", log, re.MULTILINE)}
    if sorted(found) != list(range(len(PUMP_ERRORS))):
        raise MeasurementError(f"pump: charge of {len(found)} of {len(PUMP_ERRORS)} runs")
    # current that the pump drives into VCTRL enters the source's positive node
    (early, t_early), (together, t_together), (late, t_late) = (found[index] for index in range(3))
    for index, wanted in enumerate(PUMP_ERRORS):
        error = found[index][1]
        if abs(error - wanted) > 5e-12:
            raise MeasurementError(f"pump: FB followed REF by {error * 1e12:.1f} ps, not {wanted * 1e12:.0f} ps")
    up = (late - together) / (t_late - t_together)
    down = (together - early) / (t_together - t_early)
    if up <= 0 or down <= 0:
        raise MeasurementError(f"pump: charge does not rise with the FB delay ({early}, {together}, {late})")
    # the charge with REF and FB together at the nodes, on the side of zero
    # that the middle run lies on
    offset = together - (up if t_together > 0 else down) * t_together

    data = measure.read_wrdata(corner.folder / "pump_1.data", ["time", "v(up)", "v(dn)"])
    level = corner.vdd / 2
    up_rise = measure.edges(data["time"], data["v(up)"], level, "rise")
    up_fall = measure.edges(data["time"], data["v(up)"], level, "fall")
    after = up_rise[(up_rise > 25e-9) & (up_rise < 25e-9 + T_REF)]
    if len(after) != 1:
        raise MeasurementError(f"pump: {len(after)} UP pulses in the measured cycle")
    falls = up_fall[up_fall > after[0]]
    if len(falls) == 0:
        raise MeasurementError("pump: UP does not fall")
    return Pump(up=up, down=down, offset_charge=offset, reset=float(falls[0] - after[0]), icode=icode), used


# ---------------------------------------------------------------- filter and references

@dataclass
class Filter:
    r: float
    c1: float
    c2: float
    preset_resistance: float   # ohm seen by VCTRL from the preset tap
    vpreset: float
    vwh: float
    vwl: float


def filter_deck(corner):
    return f"""loop filter impedance, preset and window references
{includes(corner, corner.temp)}

VDD  vdd 0 {{vdd}}

* impedance, biased through 1 GOhm
VB2  vb2 0 {VPRESET_RATIO * corner.vdd:.5f}
RB2  vb2 vctrl2 1g
IAC  0 vctrl2 dc 0 ac 1
XLF2 vctrl2 vb2 0 vdd 0 lf

* preset from the bias ladder
{bias_block()}
VPR   prin 0 {{vdd}}
XDPR  prin preset vdd 0 drive
XLF1  vctrl vpreset preset vdd 0 lf
.ic v(vctrl)=0 v(xlf1.vz)=0

.options method=trap
{BATCH}
op
print v(vpreset) v(vwh) v(vwl)
ac dec 10 1k 1g
wrdata filter_ac.data real(v(vctrl2)) imag(v(vctrl2))
destroy all
tran 20n 40u
wrdata filter_preset.data v(vctrl) v(vpreset)
{QUIT}
"""


def filter_elements(frequency, impedance):
    """R, C1 and C2 of Z = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
    from its low- and high-frequency capacitances and its real part between."""
    omega = 2 * np.pi * np.asarray(frequency)
    admittance = 1 / np.asarray(impedance)
    total = admittance.imag[0] / omega[0]
    c2 = admittance.imag[-1] / omega[-1]
    if not total > c2 > 0:
        raise MeasurementError("filter: capacitances do not fall with frequency as a second-order filter's do")
    c1 = total - c2
    # the branch admittance left after C2 is that of R in series with C1
    branch = admittance - 1j * omega * c2
    middle = (omega > 2 * np.pi * 1e5) & (omega < 2 * np.pi * 3e7)
    if not np.any(middle):
        raise MeasurementError("filter: no points between 100 kHz and 30 MHz")
    r = np.median((1 / branch).real[middle])
    return float(r), float(c1), float(c2)


def measure_filter(corner):
    used, log = run_ngspice(filter_deck(corner), corner.folder, "filter")
    references = {}
    for name in ("vpreset", "vwh", "vwl"):
        match = re.search(rf"^v\({name}\)\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise MeasurementError(f"filter: no operating point of {name}")
        references[name] = float(match.group(1))

    data = measure.read_wrdata(corner.folder / "filter_ac.data", ["frequency", "real(v(vctrl2))", "imag(v(vctrl2))"])
    impedance = data["real(v(vctrl2))"] + 1j * data["imag(v(vctrl2))"]
    r, c1, c2 = filter_elements(data["frequency"], impedance)

    # VCTRL settles as one time constant toward the tap; take it from the
    # time at which 1 - 1/e of the step is reached
    preset = measure.read_wrdata(corner.folder / "filter_preset.data", ["time", "v(vctrl)", "v(vpreset)"])
    target = float(preset["v(vpreset)"][-1])
    crossing = measure.edges(preset["time"], preset["v(vctrl)"], target * (1 - np.exp(-1)), "rise")
    if len(crossing) == 0:
        raise MeasurementError("filter: VCTRL never reaches 63 % of the preset")
    resistance = float(crossing[0]) / (c1 + c2)
    return Filter(r=r, c1=c1, c2=c2, preset_resistance=resistance, **references), used


# ---------------------------------------------------------------- regulator

@dataclass
class Regulator:
    gain: float        # VREG / VCTRL at low frequency
    pole: float        # Hz, -3 dB of VREG / VCTRL


def regulator_deck(corner, vctrl, load):
    return f"""regulator transfer from VCTRL to VREG with the ring's current
{includes(corner, corner.temp)}

VDD  vdd 0 {{vdd}}
{bias_block()}
VCT  vctrl 0 {vctrl:.5f} ac 1
XLDO vctrl en ibldo vreg vdd 0 ldo
RL   vreg 0 {load:.1f}
Cw_vreg vreg 0 20f

{BATCH}
ac dec 20 10k 2g
wrdata regulator_ac.data mag(v(vreg))
{QUIT}
"""


def minus_3db(frequency, magnitude):
    magnitude = np.asarray(magnitude)
    target = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0:
        raise MeasurementError("no -3 dB point inside the frequency range")
    index = below[0]
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    m0, m1 = magnitude[index - 1], magnitude[index]
    return float(np.exp(f0 + (target - m0) * (f1 - f0) / (m1 - m0)))


def measure_regulator(corner, vctrl, current):
    load = vctrl / current
    used, _ = run_ngspice(regulator_deck(corner, vctrl, load), corner.folder, "regulator")
    data = measure.read_wrdata(corner.folder / "regulator_ac.data", ["frequency", "mag(v(vreg))"])
    return Regulator(gain=float(data["mag(v(vreg))"][0]),
                     pole=minus_3db(data["frequency"], data["mag(v(vreg))"])), used


# ---------------------------------------------------------------- band switch settling

SETTLE_SWITCH = 12e-9
SETTLE_STOP = 40e-9


def settling_deck(corner, coarse):
    vdd = corner.vdd
    deck = f"""frequency step of one coarse unit switched in
{includes(corner, corner.temp)}

VDD  vdd   0 {{vdd}}
VCTL vctrl 0 {VPRESET_RATIO * vdd:.5f}
{bias_block()}
{code_sources(coarse, 0)}
{oscillator()}
{RING_KICK.format(prefix='')}

.options method=trap
{BATCH}
tran 20p {SETTLE_STOP} 0 20p
wrdata settle.data v(ck) v(bt{coarse})
{QUIT}
"""
    # the next unit switches in through its driver at SETTLE_SWITCH
    return deck.replace(f"VBT{coarse} bt{coarse}_in 0 0",
                        f"VBT{coarse} bt{coarse}_in 0 pwl(0 0 {SETTLE_SWITCH} 0 {SETTLE_SWITCH + 50e-12} {{vdd}})")


def settle_time(time, clock, code, vdd):
    """Time from the code's edge until every CK period lies within 10 % of
    the period step of its final value."""
    rising = measure.edges(time, clock, vdd / 2, "rise")
    switched = measure.edges(time, code, vdd / 2, "rise")
    if len(switched) != 1:
        raise MeasurementError(f"band settling: {len(switched)} code edges")
    periods = np.diff(rising)
    middles = rising[1:]
    before = periods[(middles < switched[0]) & (middles > 4e-9)]
    after = periods[middles > switched[0]]
    if len(before) < 3 or len(after) < 8:
        raise MeasurementError("band settling: too few periods around the code change")
    old, new = np.mean(before), np.mean(after[-4:])
    if new <= old:
        raise MeasurementError("band settling: a unit switched in did not slow the ring")
    outside = np.nonzero(np.abs(after - new) > 0.1 * (new - old))[0]
    last = middles[middles > switched[0]][outside[-1]] if len(outside) else switched[0]
    return float(last - switched[0]), float((new - old) / old)


def measure_settling(corner, coarse=8):
    used, _ = run_ngspice(settling_deck(corner, coarse), corner.folder, "settle")
    data = measure.read_wrdata(corner.folder / "settle.data", ["time", "v(ck)", f"v(bt{coarse})"])
    settle, step = settle_time(data["time"], data["v(ck)"], data[f"v(bt{coarse})"], corner.vdd)
    return settle, step, used


# ---------------------------------------------------------------- retimed period modulation

def modulation_deck(corner, swallow):
    ratio = 15 + 0.5 * swallow
    period = 1 / (F_REF * ratio)
    vreg = VPRESET_RATIO * corner.vdd
    bits = "\n".join(f"VS{bit} s{bit}_in 0 {'{vdd}' if swallow >> bit & 1 else 0}\n"
                     f"XDS{bit} s{bit}_in s{bit} vdd 0 drive" for bit in range(4))
    return f"""FB period modulation of the divider after retiming
{includes(corner, corner.temp)}

VDD   vdd  0 {{vdd}}
VREG  vreg 0 {vreg:.5f}
* ring phases with the ring's swing and edges
VINP  inp 0 pulse(0 {vreg:.5f} 1n 40p 40p {period / 2 - 40e-12} {period})
VINN  inn 0 pulse({vreg:.5f} 0 1n 40p 40p {period / 2 - 40e-12} {period})
XDP   inp ckp vreg 0 drive
XDN   inn ckn vreg 0 drive
Cw_ckp ckp 0 3f
Cw_ckn ckn 0 3f
XCKG  ckp ckn ck ckb vdd 0 ckgen
{bits}
Cw_ck  ck  0 20f
Cw_ckb ckb 0 20f
{divider()}

.options method=trap
{BATCH}
tran 20p {5.2 * T_REF} 0 20p
wrdata modulation.data v(fb)
{QUIT}
"""


def measure_modulation(corner, swallow=3):
    """Difference of alternate FB intervals, s, and the mean interval."""
    used, _ = run_ngspice(modulation_deck(corner, swallow), corner.folder, "modulation")
    data = measure.read_wrdata(corner.folder / "modulation.data", ["time", "v(fb)"])
    rising = measure.edges(data["time"], data["v(fb)"], corner.vdd / 2, "rise")
    intervals = measure.periods(rising[rising > 1.5 * T_REF])
    if len(intervals) < 2:
        raise MeasurementError(f"modulation: {len(intervals)} FB intervals after start-up")
    if np.any(np.abs(intervals - T_REF) > 0.05 * T_REF):
        raise MeasurementError(f"modulation: FB intervals {intervals} are not one reference period")
    return float(np.mean(intervals[0::2]) - np.mean(intervals[1::2])), used


# ---------------------------------------------------------------- area

# Allowances over the drawn device: transistors W (L + 1 um) of diffusion
# four times over for contacts, wells and routing, MIM plates 15 % for
# their margins, resistors twice their body for heads and spacing.
AREA_FACTORS = {"mos": 4.0, "cap": 1.15, "res": 2.0}


def parse_subcircuits(text):
    """{name: (default parameters, instance lines)} of a SPICE netlist."""
    joined = re.sub(r"\n\+", " ", text)
    subcircuits, current = {}, None
    for line in joined.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            current = words[1].lower()
            subcircuits[current] = (defaults, [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].lower().startswith("x"):
            subcircuits[current][1].append(words)
    return subcircuits


def evaluate(expression, values):
    expression = expression.strip("{}' ")
    if not re.fullmatch(r"[\w.*/+\-() ]+", expression):
        raise MeasurementError(f"area: cannot evaluate {expression!r}")
    return float(eval(expression, {"__builtins__": {}}, values))


def estimated_area(netlist_text, top="towrel"):
    """Estimated area in um2 by device kind, with the allowances above."""
    subcircuits = parse_subcircuits(netlist_text)
    if top not in subcircuits:
        raise MeasurementError(f"area: the netlist has no {top} subcircuit")

    def area_of(name, given, depth=0):
        if depth > 20:
            raise MeasurementError(f"area: {name} nests too deep")
        defaults, instances = subcircuits[name]
        values = {key: evaluate(value, {}) for key, value in defaults.items()}
        values.update(given)
        sums = {"mos": 0.0, "cap": 0.0, "res": 0.0}
        for words in instances:
            names = [word.lower() for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = names[-1]
            if model in subcircuits:
                passed = {key: evaluate(value, values) for key, value in params.items()}
                for kind, value in area_of(model, passed, depth + 1).items():
                    sums[kind] += value
                continue
            if not model.startswith("sky130_fd_pr__"):
                raise MeasurementError(f"area: unknown device {model} in {name}")
            width = evaluate(params.get("w", "0"), values)
            length = evaluate(params.get("l", "0"), values)
            if "cap_mim" in model:
                sums["cap"] += width * length
            elif "res_" in model:
                sums["res"] += width * length
            elif "fet" in model:
                sums["mos"] += width * (length + 1.0)
        return sums

    raw = area_of(top, {})
    return {kind: value * AREA_FACTORS[kind] for kind, value in raw.items()}

#!/usr/bin/env python3
# ================================================================
# loop_bench.py  transistor loop bench and its measurements
# ================================================================
"""Closes the towrel loop in ngspice and prints the loop figures.

Run by the sign-off tool as a command bench: it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints "name = value" lines.
"""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402
from model.measure import MeasurementError  # noqa: E402
from model.spice import ROOT, run_ngspice, signoff_corner  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF


# ---------------------------------------------------------------- operating points

@dataclass(frozen=True)
class Setting:
    coarse: int          # coarse units switched in (BT0 upward)
    quarter: int         # quarter units switched in (BF0 upward)
    vctrl: float         # preset of VCTRL and the filter, V
    kvco: float          # Hz/V at that point, for the behavioural oscillator
    icode: int           # pump current, set against KVCO
    swallow: int = 9     # N = 19.5

    @property
    def ratio(self):
        """N = 1.5 P + 0.5 S with P = 10."""
        return 15 + 0.5 * self.swallow


# Band codes stand in for the band search. Each is the code that puts 975 MHz
# inside the window at that corner, with the VCTRL and KVCO measured there
# on the regulator, ring and ckgen (vco bench deck at VCTRL steps of 10 to
# 30 mV). The ring's KVCO is twice the plan's, so the lock point lies up
# to 120 mV from VPRESET.
SETTINGS = {
    "tt":   Setting(coarse=9, quarter=2, vctrl=1.046, kvco=2.05e9, icode=1),
    "slow": Setting(coarse=1, quarter=0, vctrl=1.006, kvco=2.01e9, icode=1),
    "fast": Setting(coarse=15, quarter=0, vctrl=0.987, kvco=2.46e9, icode=0),
}

# Behavioural stand-ins, by what they replace: the PFD and pump, the
# regulated oscillator with ckgen, and the divider (only with the oscillator).
STAND_INS = ("pfdcp", "osc", "divider")


@dataclass(frozen=True)
class Timing:
    enable: float = 100e-9        # PFD enabled
    early: float = 2e-9           # REF ahead of FB at the first compared edge
    stop: float = 3.2e-6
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


# The kick starts the ring in its antiphase mode rather than at the
# metastable point where every node sits at half of VREG.
KICK = "v({prefix}ckp)=0 v({prefix}ckn)=0.7"


def core_lines(setting, stand_ins):
    """The loop itself: the macro's top level, or its blocks with stand-ins."""
    bt = " ".join(f"bt{unit}" for unit in range(15))
    bf = "bf0 bf1 bf2"
    if not stand_ins:
        return [f"XTOP ref en pfden preset {bt} {bf}",
                "+ s0 s1 s2 s3 icode0 icode1 icode2 fb ck ckb vdd 0 towrel",
                f".ic v(xtop.vctrl)={setting.vctrl} v(xtop.xlf.vz)={setting.vctrl}",
                f".ic {KICK.format(prefix='xtop.')}"]

    lines = []
    if "pfdcp" in stand_ins:
        lines += ["XPC   ref fb pfden vctrl vdd 0 bpfdcp",
                  "VVP   vpreset 0 {0.585*vdd}"]
    else:
        lines += ["XBIAS en ibcp ibldo vpreset vwh vwl vdd 0 bias",
                  "XPFD  ref fb pfden up upb dn dnb vdd 0 pfd",
                  "XCP   up upb dn dnb ibcp icode0 icode1 icode2 vctrl vdd 0 cp"]
    lines.append("XLF   vctrl vpreset preset vdd 0 lf")
    if "osc" in stand_ins:
        divided = "fb" if "divider" in stand_ins else "fb_model"
        lines.append(f"XVCO  vctrl ck ckb {divided} vdd 0 bvco v0={setting.vctrl} kvco={setting.kvco}")
    else:
        lines += [f".ic {KICK.format(prefix='')}",
                  "XLDO  vctrl en ibldo vreg vdd 0 ldo",
                  f"XRING vreg {bt} {bf} ckp ckn vdd 0 ring",
                  "XCKG  ckp ckn ck ckb vdd 0 ckgen"]
    if "divider" not in stand_ins:
        lines += ["XBDDR ck ckb mc pck vdd 0 bddr",
                  "XSWAL pck tc s0 s1 s2 s3 mc vdd 0 swallow",
                  "XPROG pck tc vdd 0 program",
                  "XRET  ck ckb pck tc fb vdd 0 retime"]
    lines.append(f".ic v(vctrl)={setting.vctrl} v(xlf.vz)={setting.vctrl}")
    return lines


def deck(header, netlist, setting, timing, first_ref, stand_ins, waveforms):
    codes = "\n".join(code_lines(setting))
    core = "\n".join(core_lines(setting, stand_ins))
    ref_delay = first_ref % T_REF
    vctrl = "xtop.vctrl" if not stand_ins else "vctrl"

    includes = [f".include {header}", f".include {netlist}",
                f".include {ROOT / 'benches' / 'stimulus.spice'}"]
    if stand_ins:
        includes += [f".include {ROOT / 'circuits' / 'behavioural' / 'pfdcp.spice'}",
                     f".include {ROOT / 'circuits' / 'behavioural' / 'vco.spice'}"]
    else:
        includes.append(f".include {ROOT / 'circuits' / 'towrel.spice'}")

    return f"""towrel loop, N = 19.5, from preset
{chr(10).join(includes)}

* supplies, the macro's apart from the stimulus drivers
VDD  vdd  0 {{vdd}}
VDRV vdrv 0 {{vdd}}

* reference and enables through kit inverters
VREFIN refin 0 pulse(0 {{vdd}} {ref_delay} 30p 30p {T_REF/2} {T_REF})
XDREF  refin ref vdrv 0 drive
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

{core}

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) i(VDD) v(vdd) v({vctrl})
tran {timing.step} {timing.stop} 0 {timing.step}
let vctrl = v({vctrl})
wrdata {waveforms} v(ref) v(fb) i(VDD) v(vdd) vctrl
quit
.endc
.end
"""


# ---------------------------------------------------------------- measurement

def loop_figures(waveforms, vdd, window):
    data = measure.read_wrdata(waveforms, ["time", "v(ref)", "v(fb)", "i(vdd)", "v(vdd)"])
    time_axis = data["time"]
    ref = measure.edges(time_axis, data["v(ref)"], vdd / 2, "rise")
    fb = measure.edges(time_axis, data["v(fb)"], vdd / 2, "rise")
    last = measure.last_edges(ref[ref < time_axis[-1] - T_REF / 2], window)
    errors = measure.phase_errors(last, fb)
    power = measure.mean_power(time_axis, -data["i(vdd)"], data["v(vdd)"], last[0], last[-1])
    return {
        "lock_error_ps": abs(measure.worst(errors)) * 1e12,
        "phase_offset_ps": float(np.mean(errors)) * 1e12,
        "power_mw": power * 1e3,
    }


# ---------------------------------------------------------------- main

# The whole transistor loop takes about 45 minutes of CPU a corner, so only the typical
# corner settles on transistors alone. At the other corners the settling run
# uses the behavioural oscillator and divider fitted to that corner's benches,
# and a ten-cycle run on transistors alone, started in lock with REF slightly
# early, shows the divider's count and the sign of the correction.
WHOLE_LOOP_CORNERS = ("tt",)
CHECK_CYCLES = 10
CHECK_EARLY = 300e-12


def probe(corner, setting, timing, stand_ins, name):
    """Preset run up to one reference period after the enable; FB's rising edges."""
    short = Timing(enable=timing.enable, stop=timing.enable + T_REF + 10e-9, step=timing.step)
    cpu, _ = run_ngspice(
        deck(corner.header, corner.netlist, setting, short, T_REF / 4, stand_ins, f"{name}.wrdata"),
        corner.folder, name)
    data = measure.read_wrdata(corner.folder / f"{name}.wrdata", ["time", "v(fb)"])
    return measure.edges(data["time"], data["v(fb)"], corner.vdd / 2, "rise"), cpu


def first_after(edges, after):
    later = edges[edges > after]
    if len(later) == 0:
        raise MeasurementError("no FB edge after the enable in the preset run")
    return float(later[0])


def settle(corner, setting, timing, stand_ins, name):
    """Preset run to find FB, then the locking run with REF early."""
    fb, cpu_probe = probe(corner, setting, timing, stand_ins, f"{name}_preset")
    first_fb = first_after(fb, timing.enable + 5e-9)
    cpu_lock, _ = run_ngspice(
        deck(corner.header, corner.netlist, setting, timing, first_fb - timing.early, stand_ins,
             f"{name}.wrdata"),
        corner.folder, name)
    return corner.folder / f"{name}.wrdata", cpu_probe + cpu_lock


def trimmed(corner, setting, timing):
    """The setting with VCTRL moved to where FB runs at the reference rate.

    The preset value comes from the vco bench, whose loads differ slightly
    from the loop's, so a run started in lock first measures FB's period on
    transistors and corrects VCTRL by the measured KVCO.
    """
    fb, cpu = probe(corner, setting, timing, (), "trim_preset")
    intervals = measure.periods(fb[fb > 40e-9])
    f_vco = setting.ratio / float(np.mean(intervals))
    vctrl = setting.vctrl + (F_REF * setting.ratio - f_vco) / setting.kvco
    return replace(setting, vctrl=round(vctrl, 5)), cpu


def check_figures(waveforms, vdd, enable):
    """Divider count, correction sign and supply power over the ten cycles
    after the enable, on transistors alone."""
    data = measure.read_wrdata(waveforms, ["time", "v(ref)", "v(fb)", "i(vdd)", "v(vdd)", "vctrl"])
    ref = measure.edges(data["time"], data["v(ref)"], vdd / 2, "rise")
    fb = measure.edges(data["time"], data["v(fb)"], vdd / 2, "rise")
    compared = ref[ref > enable]
    power = measure.mean_power(data["time"], -data["i(vdd)"], data["v(vdd)"], compared[0], compared[-1])
    errors = measure.phase_errors(compared, fb)
    intervals = measure.periods(fb[fb > enable])
    vctrl_start = float(np.interp(enable, data["time"], data["vctrl"]))
    return {
        "check_interval_error_ps": float(np.max(np.abs(intervals - T_REF))) * 1e12,
        "check_error_first_ps": errors[0] * 1e12,
        "check_error_last_ps": errors[-1] * 1e12,
        "check_vctrl_step_mv": (float(data["vctrl"][-1]) - vctrl_start) * 1e3,
        "power_mw": power * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default="",
                        help="comma-separated blocks replaced by behavioural models: " + ", ".join(STAND_INS))
    parser.add_argument("--stop", type=float, help="simulated time, s")
    args = parser.parse_args()

    corner = signoff_corner("loop_bench")
    if corner.name not in SETTINGS:
        sys.exit(f"loop_bench: no operating point for corner {corner.name}")
    setting = SETTINGS[corner.name]
    timing = Timing(stop=args.stop) if args.stop else Timing()
    stand_ins = tuple(name for name in args.stand_in.split(",") if name)
    unknown = set(stand_ins) - set(STAND_INS)
    if unknown or ("divider" in stand_ins and "osc" not in stand_ins):
        sys.exit(f"loop_bench: stand-ins {args.stand_in!r} are not a known combination")
    whole = not stand_ins and corner.name in WHOLE_LOOP_CORNERS
    if not stand_ins and not whole:
        stand_ins = ("osc", "divider")

    try:
        waveforms, cpu = settle(corner, setting, timing, stand_ins, "lock")
        figures = loop_figures(waveforms, corner.vdd, timing.window)
        figures["whole_loop"] = 1.0 if whole else 0.0

        if not whole and not args.stand_in:
            check = Timing(enable=timing.enable, early=CHECK_EARLY,
                           stop=timing.enable + (CHECK_CYCLES + 0.5) * T_REF, step=timing.step)
            in_lock, cpu_trim = trimmed(corner, setting, check)
            waveforms, cpu_check = settle(corner, in_lock, check, (), "check")
            figures.update(check_figures(waveforms, corner.vdd, check.enable))
            figures["check_vctrl_v"] = in_lock.vctrl
            cpu += cpu_trim + cpu_check
    except (RuntimeError, MeasurementError) as error:
        sys.exit(f"loop_bench: {error}")

    figures["cpu_min"] = cpu / 60
    for name, value in figures.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ================================================================
# vco_bench.py  tuning curves of the regulated ring per band
# ================================================================
"""Frequency of CK at both ends of the control window for every coarse band,
through the regulator, the ring and ckgen, at the corner that signoff sets."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402
from model.spice import ROOT, run_ngspice, signoff_corner  # noqa: E402

BANDS = 16
WINDOW = (0.40, 0.77)      # VWL and VWH over VDD


def deck(corner):
    vdd = corner.vdd
    codes = []
    for unit in range(15):
        codes.append(f"VBT{unit} bt{unit}_in 0 0\nXDBT{unit} bt{unit}_in bt{unit} vdd 0 drive")
    for unit in range(3):
        codes.append(f"VBF{unit} bf{unit}_in 0 0\nXDBF{unit} bf{unit}_in bf{unit} vdd 0 drive")
    bt = " ".join(f"bt{unit}" for unit in range(15))

    runs = []
    for band in range(BANDS):
        for unit in range(15):
            runs.append(f"alter VBT{unit} dc={vdd if unit < band else 0}")
        for end, ratio in zip(("low", "high"), WINDOW):
            # The slowest bands at the bottom of the window run near 100 MHz
            # at the slow corner and -40 C, so that end is timed over fewer
            # periods of a longer run.
            stop, first, last = (80e-9, 3, 6) if end == "low" else (25e-9, 6, 12)
            runs += [f"alter VCTL dc={ratio * vdd:.4f}",
                     f"tran 20p {stop} 0 20p",
                     f"meas tran start when v(ck)={vdd / 2} rise={first}",
                     f"meas tran stop when v(ck)={vdd / 2} rise={last}",
                     f"let freq = {last - first}/(stop - start)",
                     f'echo "band {band} {end} $&freq"',
                     "destroy all"]

    return f"""regulated ring tuning curves
.include {corner.header}
.include {corner.netlist}
.include {ROOT / 'benches' / 'stimulus.spice'}

* supplies, bias and control voltage
VDD  vdd   0 {{vdd}}
VEN  en_in 0 {{vdd}}
XDEN en_in en vdd 0 drive
VCTL vctrl 0 {0.585 * vdd:.4f}
XBIAS en ibcp ibldo vpreset vwh vwl vdd 0 bias
XIBCP ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band codes through kit drivers
{chr(10).join(codes)}

* regulator, ring and clock generator with their loads
XLDO  vctrl en ibldo vreg vdd 0 ldo
XRING vreg {bt}
+ bf0 bf1 bf2 ckp ckn vdd 0 ring
XCKG  ckp ckn ck ckb vdd 0 ckgen
Cw_vreg   vreg 0 20f
Cw_ckp    ckp  0 3f
Cw_ckn    ckn  0 3f
Cload_ck  ck   0 35f
Cload_ckb ckb  0 35f

* kick into the antiphase mode
.ic v(ckp)=0 v(ckn)=0.7

.options method=trap
.control
set num_threads=1
{chr(10).join(runs)}
quit
.endc
.end
"""


def tuning(log_text):
    """Frequencies by band and window end from the bench's echo lines."""
    found = {}
    for band, end, value in re.findall(r"^band (\d+) (low|high) (\S+)$", log_text, re.MULTILINE):
        found[(int(band), end)] = float(value)
    missing = [(band, end) for band in range(BANDS) for end in ("low", "high") if (band, end) not in found]
    if missing:
        raise measure.MeasurementError(f"no frequency for {len(missing)} band ends, first {missing[0]}")
    return found


def overlap_pct(found):
    """Least overlap of adjacent bands, as a share of the narrower band."""
    least = None
    for band in range(BANDS - 1):
        fast_low, fast_high = found[(band, "low")], found[(band, "high")]
        slow_low, slow_high = found[(band + 1, "low")], found[(band + 1, "high")]
        shared = slow_high - fast_low
        narrower = min(fast_high - fast_low, slow_high - slow_low)
        if narrower <= 0:
            raise measure.MeasurementError(f"band {band} or {band + 1} does not rise with VCTRL")
        share = 100 * shared / narrower
        least = share if least is None else min(least, share)
    return least


def main():
    corner = signoff_corner("vco_bench")
    try:
        cpu, log_text = run_ngspice(deck(corner), corner.folder, "vco")
        found = tuning(log_text)
    except (RuntimeError, measure.MeasurementError) as error:
        sys.exit(f"vco_bench: {error}")

    for band in range(BANDS):
        print(measure.format_figure(f"f_b{band:02d}_low_mhz", found[(band, "low")] / 1e6))
        print(measure.format_figure(f"f_b{band:02d}_high_mhz", found[(band, "high")] / 1e6))
    print(measure.format_figure("f_min_mhz", min(found.values()) / 1e6))
    print(measure.format_figure("f_max_mhz", max(found.values()) / 1e6))
    print(measure.format_figure("overlap_pct", overlap_pct(found)))
    print(measure.format_figure("cpu_min", cpu / 60))


if __name__ == "__main__":
    main()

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
from model import blocks, measure  # noqa: E402
from model.spice import ROOT, run_ngspice, signoff_corner  # noqa: E402

BANDS = 16
WINDOW = (("high", 0.77), ("low", 0.40))    # VWH and VWL over VDD
STEPS = 50          # time steps a cycle of the fastest band
PROBE_STEPS = 10    # time steps a cycle in the probe, which times no figure
SETTLED = 2e-4      # change of band 0's period over two windows once settled
ROUNDS = 40         # windows allowed for the start-up
NEXT_BAND = 1.12    # a band is at most this much slower than the one before
TIMED = (3, 5)      # rising edges after a code change that bound the timed periods
PERIODS = 3         # periods of a window of band 0's settling
PACE = 0.02         # largest difference of CK's rate from the ring's
BAND0_HIGH = (0.2e-9, 1e-9)     # band 0 period at VWH, from nothing
BAND0_LOW = (3.0, 25.0)         # band 0 period at VWL, in periods at VWH

# CK's edges are a few tens of picoseconds long and fall between time
# steps at VWL, so the period is timed where CKP crosses CKN, and CK must
# keep pace with it over the same periods.
RING = "v(ckp)=v(ckn)"


def report(band, end, vdd, periods):
    """Lines that check CK over the timed periods and echo the frequency."""
    return ['set tf = "$&first"',
            f"meas tran ckfirst when v(ck)={vdd / 2:.4f} td=$tf rise=1",
            f"meas tran cklast when v(ck)={vdd / 2:.4f} td=$tf rise={periods + 1}",
            "let pace = (cklast - ckfirst)/(last - first)",
            f"if abs(pace - 1) < {PACE}",
            "  let freq = 1/period",
            f'  echo "band {band} {end} $&freq"',
            "end"]


def timed_end(end, ratio, vdd, bounds):
    """One window end: a coarse probe of band 0, then one transient for all bands.

    The transient pauses after each band, the next unit is switched in, and it
    resumes, so the regulator starts up once an end. Band 0 is timed in windows
    of a few periods until a window agrees with the one two before it, every
    later band between two rising edges a few periods after the code change.
    """
    lines = [f"alter VCTL dc={ratio * vdd:.4f}"]
    lines += [f"alter VBT{unit} dc=0" for unit in range(15)]

    # probe
    lines += [f"let tstep = {bounds[0]}/{PROBE_STEPS}",
              f"let tstop = 7*{bounds[1]}",
              'set ts = "$&tstep"',
              'set te = "$&tstop"',
              "tran $ts $te 0 $ts",
              f"meas tran first when {RING} rise=4",
              f"meas tran last when {RING} rise=6",
              "let guess[0] = (last - first)/2",
              "destroy all"]

    # band 0 until the start-up has died away
    lines += [f"let tstep = 0.95*guess[0]/{STEPS}",
              "let tnext = 12*guess[0]",
              'set ts = "$&tstep"',
              'set tn = "$&tnext"',
              "stop when time > $tn",
              "tran $ts 10u 0 $ts",
              "let previous = 1",
              "let earlier = 1",
              "let settled = 0",
              "let round = 0",
              f"while round < {ROUNDS}",
              "  let now = time[length(time) - 1]",
              f"  let from = now - {PERIODS + 1.6}*guess[0]",
              '  set tf = "$&from"',
              f"  meas tran first when {RING} td=$tf rise=1",
              f"  meas tran last when {RING} td=$tf rise={PERIODS + 1}",
              f"  let period = (last - first)/{PERIODS}",
              f"  if abs(period/earlier - 1) < {SETTLED}",
              "    let settled = 1",
              "    break",
              "  end",
              "  let earlier = previous",
              "  let previous = period",
              "  let round = round + 1",
              f"  let tnext = now + {PERIODS}*guess[0]",
              '  set tn = "$&tnext"',
              "  delete all",
              "  stop when time > $tn",
              "  resume",
              "end",
              "let tnext = now + 2*guess[0]",
              'set tn = "$&tnext"',
              "delete all",
              "stop when time > $tn",
              "resume",
              "if settled > 0"]
    lines += ["  " + line for line in report(0, end, vdd, PERIODS)]
    lines.append("end")
    if end == "high":
        lines.append("let fastest[0] = 1/period")

    # later bands, one unit more each
    for band in range(1, BANDS):
        lines += [f"alter VBT{band - 1} dc={vdd}",
                  "let code = time[length(time) - 1]",
                  f"let tnext = code + {TIMED[1] + 0.5}*{NEXT_BAND}*period",
                  'set tc = "$&code"',
                  'set tn = "$&tnext"',
                  "delete all",
                  "stop when time > $tn",
                  "resume",
                  f"meas tran first when {RING} td=$tc rise={TIMED[0]}",
                  f"meas tran last when {RING} td=$tc rise={TIMED[1]}",
                  f"let period = (last - first)/{TIMED[1] - TIMED[0]}"]
        lines += report(band, end, vdd, TIMED[1] - TIMED[0])
    lines += ["delete all", "destroy all"]
    return lines


def control(vdd):
    """The control block, both window ends in one ngspice process."""
    lines = ["let guess = 0*vector(2)", "let fastest = 0*vector(2)"]
    lines += timed_end("high", WINDOW[0][1], vdd, BAND0_HIGH)
    low = (f"{BAND0_LOW[0]}/fastest[0]", f"{BAND0_LOW[1]}/fastest[0]")
    lines += timed_end("low", WINDOW[1][1], vdd, low)
    return "\n".join(lines)


def deck(corner):
    vdd = corner.vdd
    return f"""regulated ring tuning curves
.include {corner.header}
.include {corner.netlist}
.include {ROOT / 'benches' / 'stimulus.spice'}

VDD  vdd   0 {{vdd}}
VCTL vctrl 0 {0.585 * vdd:.4f}
{blocks.bias_block()}
{blocks.code_sources(0, 0)}
{blocks.oscillator()}
{blocks.RING_KICK.format(prefix='')}

.options method=trap
.control
set num_threads=1
{control(vdd)}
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

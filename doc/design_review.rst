=====================================
towrel design review
=====================================

1. Faults found in the plan
===========================

The plan was reviewed before design work by reading it against the
specification and working concrete cases by hand. The table below gives each
fault with its failing case, its severity, the fix that the plan now carries,
and the test or run that covers it. A run that comes with a later part is named
with that part, and the part stands in signoff/pending until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Icp 40 uA, C1 140 pF, C2 11 pF, KVCO 1.2 GHz/V and N 18 give a -3 dB
       bandwidth of 2.17 MHz and 56 degrees; at +40 percent loop gain with the
       sampling delay the loop reaches 3.28 MHz and 47 degrees.
     - serious
     - Design to the -3 dB definition with the regulator pole and the
       sampling delay in model/pll.py. Icp 33 uA, R 3.3 kOhm, C1 180 pF,
       C2 9 pF, ICODE set from band and N.
     - Model rows bandwidth_low, bandwidth_high and phase_margin (model bench,
       pending). model/pll.py gives the spread today (section 2).
   * - 2
     - With VPRESET at 0.58 VDD the window had 274 mV below the preset at
       1.71 V, and the search residue, drift and offset used it all, so WLO
       asserted during the cold ramp.
     - serious
     - VWL, VPRESET and VWH at 0.40, 0.585 and 0.77 of VDD from a ladder in
       the bias block, quarter-band units, and a final count over 256 cycles.
     - bias bench (ratios printed). Rows ramp_window, ramp_hops and ramp_slips
       come with the model (pending).
   * - 3
     - The band search counted 64 cycles right after each code change, while
       the band and preset were still settling, and ended two or three bands
       off.
     - serious
     - Wait 30 us after the preset, hold each trial code 160 reference cycles
       before counting, and model the band's settling.
     - The logic bench with a slowly settling band, and the model's band
       search (both pending).
   * - 4
     - A slow gate ramp on a band switch still moves the frequency within
       about 0.15 us, so a one-band hop at N = 16 slips a cycle.
     - serious
     - Hops are made as four quarter steps, one every 32 reference cycles,
       with three quarter-band units in the ring.
     - Row hop_slips (model, pending) and the logic bench's hop cases
       (pending). The quarter units exist in the ring and are measured by
       its bench.
   * - 5
     - When REF stops, VCTRL falls to ground and the logic freezes with
       locked high; drift tracking then hops on a stale lock.
     - serious
     - An FB-clocked counter pulls pfd_en low after four FB periods with no
       REF edge and sets lol.
     - The logic bench case in which REF stops and returns (pending).
   * - 6
     - In lock FB rises within picoseconds of REF, so the Gray count and the
       comparators change on the sampling edge and lock takes about 30 windows.
     - moderate
     - Sample the count and clock vwin on the falling edge of REF, through
       two flops.
     - The logic bench case with FB aligned to REF (pending).
   * - 7
     - obuf used the falling edge of CK, so a 20 ps rise-to-fall difference
       used the whole duty window, and obuf loaded CK alone.
     - moderate
     - obuf is set by CK's rising edge and reset by CKB's, and loads both
       alike. ckgen makes CK and CKB on matched paths.
     - The buffer bench's duty_cycle row (pending, obuf not built). The
       ckgen bench prints the CK to CKB skew.
   * - 8
     - 40 dB of regulator PSRR leaves 0.1 mV of ripple on VREG, about 22 to
       27 ps after the loop against a plan figure of 12 ps.
     - moderate
     - Budget the row at 800 MHz and the highest KVCO; 46 dB at 1 MHz at the
       slow corner, with the pass device's gate drive referenced to VDD.
     - The ldo bench prints the PSRR at 1 MHz at each corner (46.1 dB at
       slow, met by 0.1 dB); the ripple row comes with the ripple bench
       (pending).
   * - 9
     - An error amplifier on 10 uA puts about 14 nV/rtHz on VREG, and the
       pump, filter and regulator line overruns its 4.5 ps.
     - moderate
     - A line of its own for the regulator, at most 8 nV/rtHz from 0.1 to
       25 MHz, with the amplifier at 40 uA or more.
     - The ldo bench prints the output noise density (17.9 to 21.8 nV/rtHz,
       unmet); the jitter by source comes with the model (pending).
   * - 10
     - A clocked comparator sampling VCTRL directly kicks about 1 mV at
       50 MHz onto the filter, near -38 dBc of reference spur.
     - moderate
     - vwin senses VCTRL through an isolating stage, with at most 0.1 mV of
       kickback.
     - The transistor loop's spur with vwin in place (pending, vwin not
       built).

2. Cases from the second review
===============================

Two more cases came from a second reading of the plan. They are entered here
in the project's own words, with the run that shows each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 28 32

   * - No.
     - Failing case
     - Rule
     - Covered by
   * - 11
     - After a long loss of REF at the slow corner and 105 C, leakage can lift
       VCTRL until the ring runs faster than the prescaler can divide. When
       REF returns, FB looks slow, the pump drives VCTRL to the rail and the
       loop stays there with lol set and no new search.
     - If REF is present and lock is not declared within a fixed time after
       lol, towrel_ctrl repeats the preset and the band search.
     - A logic bench case with a divider model that fails above 1.2 GHz
       (pending with towrel_ctrl).
   * - 12
     - The transistor divider ran only at 975 MHz and S = 9, so a retimer
       with too little margin at 800 MHz, or S bits reversed or swapped,
       would pass every transistor run.
     - The whole divider runs at every S at its own output frequency, at
       both temperature ends, and fails on a wrong FB interval or less than
       100 ps of retimer margin.
     - The divider bench (benches/divider.spice) at tt, slow (105 C) and
       fast (-40 C), judged by the project's rows divider_count and
       retime_margin: no wrong interval, least margin 131 ps at slow.

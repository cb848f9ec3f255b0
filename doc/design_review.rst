=====================================
towrel design review
=====================================

The review's tables are section 9 of the datasheet (doc/datasheet.rst),
which includes this file.

9.1 Faults found in the architecture
------------------------------------

The design that was reviewed is the architecture and budgets of datasheet
section 1.4, read against the specification before the blocks were
designed. The table below gives each fault with its failing case, its
severity, the fix that the design now carries, and the test or run that
covers it.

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
     - Model rows bandwidth_low, bandwidth_high and phase_margin at every
       corner over N = 16 to 20 at the searched bands (model bench), and the
       transistor loop's phase step against the model (row model_agreement,
       loop bench).
   * - 2
     - With VPRESET at 0.58 VDD the window had 274 mV below the preset at
       1.71 V, and the search residue, drift and offset used it all, so WLO
       asserted during the cold ramp.
     - serious
     - VWL, VPRESET and VWH at 0.40, 0.585 and 0.77 of VDD from a ladder in
       the bias block, quarter-band units, and a final count over 256 cycles.
     - Rows ramp_window, ramp_hops and ramp_slips at every corner (model
       bench, both ramps at N = 16 and 20), which take VWL and VWH from the
       bias block in the same run.
   * - 3
     - The band search counted 64 cycles right after each code change, while
       the band and preset were still settling, and ended two or three bands
       off.
     - serious
     - Wait 30 us after the preset, hold each trial code 160 reference cycles
       before counting, and model the band's settling.
     - The model's band search at every corner, whose plant settles each code
       with the time the ring measures in the same run, and the logic bench's
       case slow_band (band switches settling in 0.5 us), which ends on the
       same code as with the ring's settling.
   * - 4
     - A slow gate ramp on a band switch still moves the frequency within
       about 0.15 us, so a one-band hop at N = 16 slips a cycle.
     - serious
     - Hops are made as four quarter steps, one every 32 reference cycles,
       with three quarter-band units in the ring.
     - Row hop_slips at every corner (model bench, N = 16 and 20, either
       way), and the logic bench's cases drift_up and drift_down (one hop of
       four quarter steps each way, no slip, no glitch on a code bit).
   * - 5
     - When REF stops, VCTRL falls to ground and the logic freezes with
       locked high; drift tracking then hops on a stale lock.
     - serious
     - An FB-clocked counter pulls pfd_en low after four FB periods with no
       REF edge and sets lol.
     - The logic bench's case ref_stop_return (REF absent for 20 us).
   * - 6
     - In lock FB rises within picoseconds of REF, so the Gray count and the
       comparators change on the sampling edge and lock takes about 30 windows.
     - moderate
     - Sample the count and clock vwin on the falling edge of REF, through
       two flops.
     - The logic bench's case aligned_fb (FB edges moved at random by up to
       30 ps about REF's).
   * - 7
     - obuf used the falling edge of CK, so a 20 ps rise-to-fall difference
       used the whole duty window, and obuf loaded CK alone.
     - moderate
     - obuf is set by CK's rising edge and reset by CKB's, and loads both
       alike. ckgen makes CK and CKB on matched paths.
     - The buffer bench's duty_cycle row at slow over ten mismatch samples
       (49.64 to 50.65 percent in ``bash .ci/run`` on a clean clone of
       commit 7ff5a4c, schematic, bddr extracted), and the prescaler
       bench's period modulation with obuf in the ring deck's loads. The
       ckgen bench prints the CK to CKB skew.
   * - 8
     - 40 dB of regulator PSRR leaves 0.1 mV of ripple on VREG, about 22 to
       27 ps after the loop against the 12 ps first budgeted for it.
     - moderate
     - Budget the row at 800 MHz and the highest KVCO; 46 dB at 1 MHz at the
       slow corner, with the pass device's gate drive referenced to VDD.
     - The project's row ldo_psrr at every corner (ldo bench) and the
       specification's supply_ripple row (ripple bench).
   * - 9
     - An error amplifier on 10 uA puts about 14 nV/rtHz on VREG, and the
       pump, filter and regulator line overruns its 4.5 ps.
     - moderate
     - A line of its own for the regulator, at most 8 nV/rtHz from 0.1 to
       25 MHz, with the amplifier at 40 uA or more.
     - The project's rows ldo_noise_1mhz and ldo_noise_100khz at every
       corner (ldo bench), and the regulator's line of the jitter by source
       at tt (model bench).
   * - 10
     - A clocked comparator sampling VCTRL directly kicks about 1 mV at
       50 MHz onto the filter, near -38 dBc of reference spur.
     - moderate
     - vwin senses VCTRL through an isolating stage, with at most 0.1 mV of
       kickback.
     - The spur bench with vwin in place, clocked as in the loop, and the
       project's row vwin_kickback (vwin bench).

9.2 Cases from the second review
--------------------------------

Two more cases came from a second reading of the architecture. They are
entered here in the project's own words, with the run that shows each.

.. list-table::
   :header-rows: 1
   :widths: 4 36 28 32

   * - No.
     - Failing case
     - Rule
     - Covered by
   * - A
     - After a long loss of REF at the slow corner and 105 C, leakage can lift
       VCTRL until the ring runs faster than the prescaler can divide. When
       REF returns, FB looks slow, the pump drives VCTRL to the rail and the
       loop stays there with lol set and no new search.
     - If REF is present and lock is not declared within a fixed time after
       lol, towrel_ctrl repeats the preset and the band search.
     - The logic bench's case ref_lost_5ms (slow, 105 C, 10 nA onto VCTRL
       and a divider that fails above 1.2 GHz), which relocks by one restart.
   * - B
     - The transistor divider ran only at 975 MHz and S = 9, so a retimer
       with too little margin at 800 MHz, or S bits reversed or swapped,
       would pass every transistor run.
     - The whole divider runs at every S at its own output frequency, at
       both temperature ends, and fails on a wrong FB interval or less than
       100 ps of retimer margin.
     - The divider bench at every corner and both temperature ends, on
       stand-in clocks (benches/divider.spice) and on the ring's
       (benches/divider_ring.spice), judged by the project's rows
       divider_count and retime_margin. In ``bash .ci/run`` on a clean
       clone of commit 7ff5a4c (schematic, bddr extracted) no interval was
       wrong and the least margin was 150.8 ps, at slow and -40 C.

9.3 Findings of the review of the first loop
--------------------------------------------

The first transistor loop was read against datasheet section 1.4 and its
benches were rerun in part. The table gives each finding with the repair
and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - 11
     - The loop bench held a table of band code, VCTRL preset, KVCO and
       ICODE for each corner, with ICODE 0 at fast, which no part can know.
     - serious
     - The table is gone. ICODE is its reset value 1 at every corner. The loop
       bench measures the blocks at its corner, runs the model's band search
       on them and starts the transistor loop from the searched code and the
       model's lock voltage, trimmed by one probe run of the same deck.
     - The loop bench at tt, slow and fast prints the searched code and
       voltage, and the model's rows judge the loop at the reset ICODE.
   * - 12
     - The regulator's 19.4 nV/rtHz at 100 kHz and 11.6 nV/rtHz at 1 MHz
       took about 5.7 ps of the jitter at the measured KVCO.
     - moderate
     - A low-threshold input pair of 400/1 on a 250 uA tail, a mirror of ten
       times the area, and a damping network on VREG for the load range.
     - Rows ldo_noise_1mhz and ldo_noise_100khz at every corner (ldo bench),
       and the regulator's line of the jitter at tt (model bench).
   * - 13
     - At the slow corner and -40 C with VCTRL at VWL the ring swings 0.70 V
       and ckgen's NMOS-input shifter does not flip, so CK stops.
     - serious
     - ckgen's inputs are PMOS comparators that switch where CKP and CKN
       cross, from 0.68 V of swing up.
     - Row ck_low_end at every corner and both temperature ends (ckgen
       bench), the vco rows at slow and -40 C (vco bench), and the crossings.
   * - 14
     - 3.2 us of the whole loop took 45 CPU minutes, so slow and fast ran
       only as a settling run on stand-ins and ten cycles on transistors.
     - moderate
     - The loop starts in lock from the model's search, with REF ahead of
       FB by the model's static offset plus 0.3 ns, and runs 0.9 us; the
       deck shunts every node with 100 pS so that its operating point
       converges under KLU. The model's pump takes FB from the retimer, so
       that its static offset is the loop's
       (doc/failures/model-static-offset.md).
     - The whole loop at tt, slow and fast in CI (loop bench), which prints
       its CPU minutes by part.
   * - 15
     - 975 MHz needed band 1 at slow and band 15 at fast, so 800 MHz at fast
       lay 69 mV below VPRESET and the search set cal_fail on good parts.
     - moderate
     - The coarse units grow along the thermometer, so band 0 runs 2.3 to
       2.6 times as fast as the last code at VPRESET, and the quarter units
       keep the steps between codes at 0.5 to 2.2 percent.
     - Rows lock_offset_800 and lock_offset_1000 at every corner and both
       temperature ends (ring bench), the model bench's searched band and
       offset for N = 16 and 20 at both ends, and the logic bench's case
       end_of_bank_locks (the end code with its status bit, no cal_fail).
   * - 16
     - With the relock rule alone, a target that the bank and window cannot
       reach restarts the search every 100 us and sweeps CLKOUT.
     - moderate
     - One automatic restart only, after which the loop stays closed on the
       nearest code with cal_fail set.
     - The logic bench's cases cannot_succeed (no restart after a search
       that set cal_fail) and outside_window (one restart, then cal_fail),
       each run for five relock times after the last closing, and the
       model's sequencer (tests/test_plant.py).
   * - 17
     - The first budget asked for MC valid 1.0 ns after PCK, but bddr
       accepts a change only up to 0.77 ns after PCK at slow, so the budget
       was unmet while the divider worked.
     - minor
     - The budget is the swallow counter's delay at most half of bddr's
       acceptance time (datasheet section 1.4.5).
     - Row mc_timing at every corner and both temperature ends (prescaler
       bench).

9.4 Other repairs of the first loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 36 34

   * - Fault
     - Repair
     - Shown by
   * - ``make loop`` and ``make test`` needed a virtual environment made by
       hand before them.
     - Every target that runs Python depends on .venv/ready, which makes the
       environment from requirements.txt, and the Makefile puts .venv/bin
       first on PATH for the command benches.
     - ``make loop`` and ``make test`` on a fresh clone, and .ci/run, which
       calls ``make test`` alone.
   * - The pfd, cp, lf, ldo, ring, ckgen, bddr and counters benches ran in no
       row, so the block budgets of datasheet section 1.4.5 were judged
       nowhere.
     - The budgets are the project's own rows on their benches at every
       corner: ldo_psrr, ldo_noise_1mhz, ldo_noise_100khz, ldo_dropout and
       ldo_bandwidth (ldo), pump_mismatch (cp), vctrl_leakage (lf),
       ck_skew, ck_cross_skew, ck_low_end, ck_high_end and ck_power
       (ckgen), lock_offset_800, lock_offset_1000 and band_settle (ring),
       divider_count and retime_margin (divider), mc_timing and
       prescaler_speed (prescaler).
     - ``make test``; the fault tests/faults/pump_bit0_half_width.patch
       must fail pump_mismatch.
   * - The loop bench read the waveforms twice, dropped the settling run's
       power, wrote the ring's kick twice and titled every deck N = 19.5.
     - One reading in loop_figures, one kick in model/blocks.py, the power
       of the measured window printed, and the title from the setting.
     - The loop bench at tt, slow and fast.


9.5 Findings of the review of the model landing
-----------------------------------------------

The model landing was read against datasheet section 1.4, its clean-clone
CI run was repeated, and its figures were checked against a loop
calculation and signals with known answers. Findings 18 to 25 concern the
benches, the model and the logic, and findings 26 to 29, from later
readings of the same work, the prescaler path's temperatures, the logic's
plants, the crossings run and the output clock's period.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - 18
     - The prescaler bench drives ckgen from two matched inverters with no
       mismatch, so neither the ring's own CK to CKB error nor the
       stand-in's enters the period modulation.
     - serious
     - The prescaler bench's mismatch runs clock ckgen from the ring
       itself on a VREG source (benches/prescaler_ring.spice), with the
       mismatch of every device of ring, ckgen and the extracted bddr and
       the top level's loads. In each run towrel_ctrl's band search at
       VPRESET finds the codes nearest 800 and 1000 MHz, and VREG is trimmed
       until the ring is within 0.1 percent of the target. The speed sweep
       and the MC timing keep the stand-in phases in a deck of their own
       (benches/prescaler.spice), and model/prescaler_bench.py runs the one
       or the other (doc/failures/prescaler-bench-run-time.md). In the run
       of ``signoff sim signoff/towrel.toml prescaler --corner slow
       --samples 10`` on commit eab17ef (extracted bddr, the rest
       schematic), every sample settled on code 8 for 800 MHz and code 0
       for 1000 MHz, with VREG 2.0 mV below to 0.9 mV above VPRESET and
       46.3 to 49.2 mV above it. The modulation was 1.42 to 15.43 ps at
       800 MHz and 0.43 to 14.05 ps at 1000 MHz, the CK to CKB skew 0.55 to
       10.25 ps and the ring's CKP to CKN crossing skew 0.30 to 2.90 ps.
       Sample 4's CK to CKB skew missed ring_ck_skew until ckgen was
       mended under finding 20. With that mend, the ring mend of finding
       26 and obuf in the loads, ``bash .ci/run`` on a clean clone of commit
       7ff5a4c gave at most 11.83 ps of modulation, 7.18 ps of CK to CKB
       skew and 3.45 ps of ring crossing skew over ten samples at each
       temperature end (schematic, bddr extracted).
     - Rows period_modulation, ring_ck_skew (at most 8 ps) and
       ring_phase_skew (at most 4 ps) of the prescaler bench at slow, ten
       fixed-seed samples at each temperature end, the larger of the two
       codes in each.
   * - 19
     - retime_margin is judged with CK and CKB from pulse sources at one
       temperature, where bddr and the counters are slowest at -40 C.
     - serious
     - The divider bench (model/divider_bench.py) keeps its sweep of every
       S on stand-in clocks (benches/divider.spice) and adds
       benches/divider_ring.spice, where ckgen and the ring clock the
       divider at S = 2, 9 and 10 with the top level's loads, at the codes
       that towrel_ctrl's band search at VPRESET finds for 800, 975 and
       1000 MHz in the deck's own control script, with VREG trimmed onto
       them. Each FB interval there is held against N measured CK
       periods. Before, retime_margin was 117.4 ps at slow and 105 C (the
       clean-clone CI run of e906520, stand-in clocks only). At slow and
       -40 C the first ring-edge latch then resolved slowly, and
       divider_count missed by one interval, in scratch runs of the ring's
       deck and, after a first mend, in ``signoff sim signoff/towrel.toml
       divider --corner slow`` on commit b3179f7 on the stand-in clocks,
       where retime_margin was 108.5 ps. The retimer was mended
       (doc/failures/retime-latch-aperture.md). After, in ``bash .ci/run``
       on a clean clone of commit 7ff5a4c (schematic, bddr extracted),
       divider_count was 0 at every corner and both temperature ends, and
       retime_margin was at least 150.8 ps (slow, -40 C, stand-in clocks)
       and at least 168.9 ps on the ring's clocks (fast, -40 C). At the
       crossings (``signoff sim signoff/crossings.toml divider`` at
       cold_slow and -40 C and at hot_fast and 105 C, on commit 920b896)
       divider_count was 0 and retime_margin 150.5 and 207.5 ps.
     - Rows divider_count and retime_margin of the divider bench at every
       corner and at -40 and 105 C, and the divider bench in ``make
       crossings``.
   * - 20
     - ckgen's bench loads CK and CKB with 35 fF, about half of what bddr,
       the retimer, the routes and obuf present.
     - moderate
     - benches/ckgen.spice hangs the extracted bddr, the retimer with the
       program counter that gives its TC, the top level's routes and a
       stand-in of obuf's first stage (a 6 and 14 um kit inverter, about
       25 fF at tt) on CK and CKB, about 60 fF on each. obuf itself, whose
       input stages are that inverter, has since replaced the stand-in
       (benches/loads.spice). With ckgen as it was, ``signoff sim
       signoff/towrel.toml ckgen`` on commit f32b180 gave 1.54 mW at tt and
       a rising-edge skew of 0.10 to 7.29 ps over ten samples at slow and
       105 C, and ``signoff sim signoff/towrel.toml prescaler --corner slow
       --samples 10`` on commit eab17ef gave 0.55 to 10.25 ps of CK to CKB
       skew with ckgen clocked by the ring (finding 18). ckgen's tails now
       carry twelve times the reference, its input devices are 7 um and its
       interpolating, latch and predriver inverters 1.5 times wider
       (doc/failures/ckgen-ring-skew.md). With that ckgen, the ring of
       finding 26 and obuf in the loads, ``bash .ci/run`` on a clean clone
       of commit 7ff5a4c gave ck_power 1.84 mW at tt, ck_skew 0.05 to
       5.91 ps over ten samples at each temperature end at slow, and
       ring_ck_skew 0.14 to 7.18 ps with ckgen clocked by the ring.
       Every figure is from the schematic with bddr extracted. ckgen's
       power budget is raised from 1.5 to 2.0 mW (datasheet section
       1.4.2), because the real load alone took the block past 1.5 mW and
       the skew needs the faster comparators. The specification binds only
       the total of 15 mW, of which the loop bench measured 11.81 mW at tt
       in the run of 7ff5a4c, obuf and its 1 pF included.
     - Rows ck_skew and ck_cross_skew (ten samples at slow), ck_low_end
       and ck_high_end (both temperature ends) and ck_power (at most
       2.0 mW at tt) of the ckgen bench, and ring_ck_skew of the prescaler
       bench at slow with ten samples.
   * - 21
     - The jitter estimate leaves out ckgen, the retimer and the PFD's
       delay.
     - moderate
     - ckgen, the retimer and the PFD are sources of the estimate, each
       from kicked transients of the block and .noise of it frozen at the
       same points (model/edge_noise.py, datasheet section 4.3): ckgen's
       noise passes the loop as the ring's, the retimer's and the PFD's,
       sampled once a reference cycle and folded below 25 MHz, as the
       reference's. In ``bash .ci/run`` on a clean clone of commit c941dce
       (model bench at tt, schematic) they gave 0.045, 0.045 and 0.20 ps at
       N = 20 (162, 112 and 503 fs rms an event), and the estimate went
       from 4.892 ps (run of e5d28cc) to 4.897 ps. The clean-clone CI run
       of 7ff5a4c, which takes the retimer's noise once at the ring period
       of N = 20 for both N, gave the same figures at N = 20. bddr's and the counters'
       timing reaches FB only through the retimer's latch: a charge on
       its Q1 moves FB at most 1.3 percent as far as the same charge on
       FB. The reference's noise
       is outside the estimate. obuf's line, its own edge noise at CLKOUT
       outside the loop, joined with obuf (datasheet section 4.3).
     - jitter at tt (model bench), with the jitter by source in
       doc/results.rst and the phase-noise plot.
   * - 22
     - The ramp rows run the model's Python sequencer and never the RTL.
     - moderate
     - The ramp bench (tb/ramp_bench.py) runs the four ramps of the
       specification with towrel_ctrl's RTL around the plant of least
       static margin, each after a search at its start, and two ramps whose
       drift takes VCTRL to VWH and VWL halfway, against the model's
       sequencer on the same plant. Two 120 us ramps on the same plants
       take VCTRL past each edge again within the 512-cycle hold-off after
       a hop, so that the hold-off holds hops back. In the run of
       ``signoff sim signoff/towrel.toml ramp`` on commit 9653114 (RTL
       around the committed plants) no hop differed from the sequencer's, the
       least gap between hops was 560 cycles and each hold-off ramp had
       three hops held back.
     - Rows rtl_ramp_window, rtl_ramp_hops, rtl_ramp_slips,
       rtl_drift_match, rtl_drift_hops, rtl_drift_slips, rtl_holdoff_match,
       rtl_holdoff_gap and rtl_holdoff_held of the ramp bench at N = 16 and
       20.
   * - 23
     - With vwin in the top level, the slow transistor loop settled about
       25 ps below its run without vwin, and model_agreement read 20.7
       percent.
     - moderate
     - The comparators' inner nodes, started from the operating point in the
       middle of an evaluation, kicked up to 28 fC onto VCTRL at the first
       reset (doc/failures/vwin-loop-start.md). Each loop run now starts every
       node of vwin from a run of vwin alone at the run's clock phase, and REF
       is placed before the run by a second probe, so the window clock never
       jumps.
     - Rows lock and model_agreement at tt, slow and fast with vwin in the top
       level (loop bench).
   * - 24
     - The pfd, bddr, counters, retime and bias benches gate no row, and
       vwin_offset is sampled at tt alone.
     - minor
     - Each of the five benches gates rows of the project's own at every
       corner and both temperature ends: pfd_reset, pfd_transfer and
       pfd_hold (pfd), bddr_moduli from each of the four start states of
       bddr's registers (bddr), counter_counts (counters),
       retime_sample_margin and retime_interval (retime), and bias_ladder,
       bias_startup and bias_enable (bias). vwin_offset takes ten mismatch
       samples at tt, slow and fast, and vwin_offset_cold ten more with
       the slow corner's devices and supply at -40 C.
     - ``make test``, in which every block bench gates a row, with
       vwin_offset at tt, slow and fast and vwin_offset_cold at slow and
       -40 C (datasheet, sections 4.5 and 4.6).
   * - 25
     - A register write out of its legal range is taken as written, so
       S = 11 to 15 or a zero count leaves the loop wrong with no status.
     - moderate
     - The register block takes a write only when its byte is a legal
       value (S from 2 to 10, every count non-zero, unused bits zero). Any
       other write, and a write to a read-only or unused address, leaves the
       registers as they were, starts no search and sets bit 0 of a new
       register ERROR (0x9), which the read that returns it clears. The
       model's sequencer rejects such an N in the same way.
     - Logic bench cases rejected_writes_locked and
       rejected_writes_searching (datasheet, section 2.3), which write every
       out-of-range value of each register in lock and during the search,
       and tests/test_plant.py for the model's sequencer.

   * - 26
     - period_modulation, ring_ck_skew and ring_phase_skew sample mismatch
       at slow and 105 C alone. At slow and -40 C the ten ring-clocked
       samples gave up to 17.73 ps of modulation, 9.59 ps of CK to CKB skew
       (three samples over 8 ps) and 5.66 ps of ring crossing skew (two
       over 4 ps), against 10.67, 6.29 and 2.79 ps at 105 C.
     - serious
     - The three rows sample the same twenty ring-clocked runs at slow, ten
       at -40 C and ten at 105 C, and ck_skew and ck_cross_skew take the
       same temperatures on ckgen's bench. The cold skew came from the
       ring inverters' threshold mismatch, whose effect on a stage delay
       nearly doubles as the low-threshold devices lose overdrive at
       -40 C. The ring's inverters are now twice as wide, its keepers a
       fifth of the inverter and its band units twice the area
       (doc/failures/ring-phase-skew-cold.md, two attempts). With that
       ring, ``bash .ci/run`` on a clean clone of commit e5d28cc gave at
       most 11.94 ps of modulation, 7.11 ps of CK to CKB skew and 3.48 ps
       of ring crossing skew over both ends (extracted bddr, the rest
       schematic), and ``make crossings`` on commit 8a1f5af at most 11.97,
       7.29 and 3.35 ps at cold_slow. The wider ring draws twice the
       current, so the regulator was mended for it
       (doc/failures/ldo-ring-current-doubled.md), and the ring and
       regulator take about 4.2 mW at tt against the 3.2 mW first budgeted,
       which is raised to 4.5 mW (datasheet section 1.4.2). The loop bench
       measured 6.78 mW at tt in the same CI run, against the
       specification's 15 mW.
     - Rows period_modulation, ring_ck_skew and ring_phase_skew of the
       prescaler bench at slow, ten fixed-seed samples at -40 C and ten at
       105 C, and rows ck_skew and ck_cross_skew of the ckgen bench at the
       same temperatures.
   * - 27
     - The logic and ramp benches run towrel_ctrl around plants committed
       before the ckgen mend and the extracted bddr, whose codes and band
       time constant differ from the model's of the same run.
     - moderate
     - ``make cases`` writes the plants of tests/cases from the plant bench
       (signoff/cases.toml, model/characterise.py), which runs the model
       bench's characterisation alone at tt, slow and fast. Each plant
       names the commit that it was made from and carries the SHA-256
       digest of every project file that its characterisation read, and
       no plant is written while one of those files differs from its
       committed copy. tests/test_cases.py::test_plant_is_made_from_this_design
       fails, naming each changed file, once the tree no longer matches a
       plant's digests. The plants were made at commit 1b21470, and made
       again with the same values at fbc32d8 after a change to the plant
       bench's code, which the test had flagged. In a
       scratch clone of ab9859d, whose plants came from eadd4bd, with the
       zero resistor of circuits/lf.spice
       shortened from l=9 to l=8, the test failed for all three plants and
       named circuits/lf.spice (changed). In ``bash .ci/run`` on a clean clone of
       commit 7ff5a4c the logic bench ran
       20 cases with 0 failed
       checks, and rtl_ramp_window read 211.1 mV against
       the model bench's ramp_window of 211.2 mV at the
       fast corner (RTL around the committed plants, and model).
     - tests/test_cases.py::test_plant_is_made_from_this_design in
       ``make test``, and the rows of the logic and ramp benches on plants
       made from the tree that they judge.
   * - 28
     - ``make crossings`` ends each bench with an echo on failure and
       always exits 0.
     - minor
     - The target still runs every bench at both crossings, then prints
       each run that exited non-zero, printed no row or left a row not met,
       and exits non-zero if there was one. On commit da60091 (before the
       ring mend), ``make crossings CROSSING_BENCHES=prescaler
       CROSSING_CORNERS=cold_slow`` named ring_ck_skew (9.83 ps) and
       ring_phase_skew (5.85 ps) and exited non-zero.
     - ``make crossings``, whose figures are in the datasheet's section 5
       with the commit that they were made on.
   * - 29
     - CK's consecutive periods alternate in lock, in a pattern that flips
       where the swallow counter changes the modulus, from bddr's
       state-dependent load on ckgen. obuf takes CK from the same nodes,
       and no row measured the periods.
     - minor
     - The loop bench times the rising edges of CK and of CLKOUT (obuf into
       the PHY tree's 1 pF) over the last 20 reference cycles of its
       noiseless lock run at N = 19.5, and prints the largest change from
       one period to the next and the rms of the periods about their mean
       (loop.ck_c2c_ps, loop.ck_period_rms_ps, loop.clkout_c2c_ps and
       loop.clkout_period_rms_ps). The run is noiseless, so these figures
       bound the periods' deterministic pattern, and random jitter stays
       the jitter row's estimate. At the lock run's 20 ps step CLKOUT's
       periods are set by how obuf's short pulses fall on the time points
       (doc/failures/clkout-period-step.md, with three attempts), so its
       two rows are listed in signoff/pending, and the divider's clocks are
       not buffered apart from obuf's. In ``bash .ci/run`` on a clean clone of
       commit 7ff5a4c (schematic, bddr extracted), CK's
       largest change was 2.73, 3.17 and
       4.74 ps at tt, slow and fast, with a period rms of
       0.83, 0.77 and
       0.86 ps. CLKOUT's largest change was
       10.78, 5.81 and
       8.07 ps, with a period rms of
       2.66, 1.56 and
       1.03 ps.
     - Rows ck_c2c and clkout_c2c (at most 5 ps) and ck_period_rms and
       clkout_period_rms (at most 2 ps) of the loop bench at tt, slow and
       fast.

9.6 Findings on the later steps
-------------------------------

Findings 30 to 34 concern the steps that follow the specification
(datasheet section 1.4.6): the ring and ckgen drawn, half the oscillator
gain, and the strobe DLL. None of those steps is built, so each finding
stands in signoff/pending under its number until its step is.

.. list-table::
   :header-rows: 1
   :widths: 4 60 36

   * - No.
     - Failing case
     - Covered by
   * - 30
     - With VREG = (VCTRL + VPRESET)/2 from a bare ladder tap, VDD reaches
       VREG at 0.29 and the tap's noise adds 11 nV/rtHz on VREG.
     - signoff/pending (review-30).
   * - 31
     - At slow and 105 C band 0 needs VREG 75.3 mV above VPRESET for
       1000 MHz since the ring mend of finding 26 (lock_offset_1000 in
       ``bash .ci/run`` on a clean clone of commit 7ff5a4c, schematic), so
       half the gain or an extraction factor below about 0.7 loses
       1000 MHz.
     - signoff/pending (review-31).
   * - 32
     - Two DLL regulators put their offset difference into the quarter
       cycle.
     - signoff/pending (review-32).
   * - 33
     - A one-sided DLL load on CK moves ckgen's skew and the period
       modulation.
     - signoff/pending (review-33).
   * - 34
     - The DLL locks at zero delay at the fast corner.
     - signoff/pending (review-34).

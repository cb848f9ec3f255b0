# towrel

towrel is a supply-regulated three-stage ring PLL on SKY130 (sky130A) that
makes the 800 to 1000 MHz clock of a DRAM interface PHY from a 50 MHz
reference. Its feedback divider is built around a balanced double-data-rate
(B-DDR) divide-by-1.5/2 prescaler, so N = 1.5 P + 0.5 S steps in halves from
16.0 to 20.0 and the output moves in 25 MHz steps. Every analog and divider
block is a SPICE subcircuit of the kit's devices, the B-DDR
prescaler is drawn by a klayout.db script and simulated from its
extraction everywhere, the whole loop is closed in ngspice at every corner, and a phase-domain model in
NumPy and SciPy, fed by block simulations at the same corner, judges the
loop's dynamics, its calibration and its jitter.

```
        +-----+  UP, DN  +----+ VCTRL +-----+ VREG +------------+ CKP, CKN +-------+  CK, CKB  +------+
REF --->| pfd |--------->| cp |---+-->| ldo |----->| ring+bands |--------->| ckgen |----+----->| obuf |---> CLKOUT
        +-----+          +----+   |   +-----+      +------------+          +-------+    |      +------+
           ^ FB                +----+                                                   |         ^ OUTEN
           |                   | lf |     bias: IBCP, IBLDO, VPRESET, VWH, VWL          |
        +--------+   TC   +---------+   PCK   +------+                                  |
        | retime |<-------| program |<---+----| bddr |<---------------------------------+
        +--------+        +---------+    |    +------+
            ^ CK, CKB     +---------+    |       ^ MC
            +-------------| swallow |<---+-------+
                          +---------+

  VCTRL --> vwin --> WHI, WLO --> towrel_ctrl (on REF, FB counted) --> EN, PFDEN, PRESET, VWCLK,
                                                                      BT, BF, S, ICODE
```

## 1. Results

The table gives every row of the specification and of the project that a
bench prints, with the figure furthest toward its limit at each corner.
Rows of the model bench come from the phase-domain model on block runs made
at that corner, and those of the logic and ramp benches from towrel_ctrl's
RTL in Icarus Verilog around the plants committed in tests/cases. Each
plant is written by `make cases` from the plant bench at the commit that it
names, so these rows come from that commit's plants and not from the model
bench of the run below. The flow's rows are static timing of
towrel_ctrl's routed layout with its extracted parasitics. Every other
figure is a simulation with the kit's models in which bddr is its extracted
layout and every other block its schematic with junction areas and
estimated wire loads; "bddr extracted" marks the benches that hold bddr.
The figures are those of a run of `bash .ci/run` on a clean clone of
commit 7ff5a4c on 2026-12-23, in 1575 s, with the plants that `make cases`
wrote at commit 1b21470 (made again with the same values at fbc32d8).
doc/results.rst holds the same table with the
model's and the loop's own figures, and doc/datasheet.rst the methods, the
crossings and the plots.

| Row | Limit | tt | slow | fast | Bench, from |
|---|---|---|---|---|---|
| vco_low | at most 800 MHz | 221.8 (temp=105; 2 runs) | 127.6 (temp=105; 2 runs) | 341.3 (temp=105; 2 runs) | vco bench, schematic |
| vco_high | at least 1000 MHz | 1651 (temp=105; 2 runs) | 1399 (temp=105; 2 runs) | 1903 (temp=105; 2 runs) | vco bench, schematic |
| band_overlap | at least 20 % | 97.84 (temp=105; 2 runs) | 98.06 (temp=105; 2 runs) | 97.82 (temp=105; 2 runs) | vco bench, schematic |
| bandwidth_low | at least 1 MHz | 1.731 | 1.348 | 1.705 | model bench, model |
| bandwidth_high | at most 3 MHz | 1.749 | 1.591 | 1.826 | model bench, model |
| phase_margin | at least 50 deg | 60.81 | 61.07 | 59.27 | model bench, model |
| ramp_window | at least 0 mV | 245.2 | 243.5 | 211.2 | model bench, model |
| ramp_hops | at most 0 | 0 | 0 | 0 | model bench, model |
| ramp_slips | at most 0 | 0 | 0 | 0 | model bench, model |
| hop_slips | at most 0 | 0 | 0 | 0 | model bench, model |
| jitter | at most 12 ps | 4.897 | - | - | model bench, model |
| jitter_stretch (stretch) | at most 9 ps | 4.897 | - | - | model bench, model |
| ref_spur | at most -35 dBc | -80.91 | -85.67 | -77.84 | spur bench, schematic |
| period_modulation | at most 20 ps | - | 11.83 (temp=-40 sample 9; 20 runs) | - | prescaler bench, schematic, bddr extracted |
| prescaler_speed | at least 1.2 GHz | 2 (temp=-40; 2 runs) | 1.6 (temp=-40; 2 runs) | 2.4 (temp=-40; 2 runs) | prescaler bench, schematic, bddr extracted |
| supply_ripple | at most 40 ps | 11.72 | 14.3 | 8.207 | ripple bench, schematic, bddr extracted |
| buffer_slew | at most 150 ps | 92.01 | 120 | 76.23 | buffer bench, schematic, bddr extracted |
| duty_cycle (stretch) | 48 to 52 % | - | 50.65 (sample 3; 10 runs) | - | buffer bench, schematic, bddr extracted |
| lock_tt | at most 100 ps | 30.77 | - | - | loop bench, schematic, bddr extracted |
| lock | at most 100 ps | 30.77 | 25.59 | 41.26 | loop bench, schematic, bddr extracted |
| power | at most 15 mW | 11.81 | - | - | loop bench, schematic, bddr extracted |
| model_agreement | at most 20 % | 2.939 | 5.362 | 6.236 | loop bench, schematic, bddr extracted |
| logic_bench | at most 0 | 0 | - | - | logic bench, RTL around committed plants |
| logic_cases | at least 8 | 20 | - | - | logic bench, RTL around committed plants |
| reset_test | at most 0 | 0 | - | - | logic bench, RTL around committed plants |
| setup_slack | at least 0 ns | 0.6954 | - | - | flow bench, routed logic, extracted |
| hold_slack | at least 0 ns | 0.0857 | - | - | flow bench, routed logic, extracted |
| route_violations | at most 0 | 0 | - | - | flow bench, routed logic, extracted |
| area (stretch) | reported | 2.101e+05 | 2.101e+05 | 2.101e+05 | model bench, model |
| rtl_ramp_window | at least 0 mV | 211.1 | - | - | ramp bench, RTL around committed plants |
| rtl_ramp_hops | at most 0 | 0 | - | - | ramp bench, RTL around committed plants |
| rtl_ramp_slips | at most 0 | 0 | - | - | ramp bench, RTL around committed plants |
| rtl_drift_match | at most 0 | 0 | - | - | ramp bench, RTL around committed plants |
| rtl_drift_hops | at least 1 | 9 | - | - | ramp bench, RTL around committed plants |
| rtl_drift_slips | at most 0 | 0 | - | - | ramp bench, RTL around committed plants |
| rtl_holdoff_match | at most 0 | 0 | - | - | ramp bench, RTL around committed plants |
| rtl_holdoff_gap | at least 512 cycles | 560 | - | - | ramp bench, RTL around committed plants |
| rtl_holdoff_held | at least 1 | 3 | - | - | ramp bench, RTL around committed plants |
| divider_count | at most 0 | 0 (temp=-40; 2 runs) | 0 (temp=-40; 2 runs) | 0 (temp=-40; 2 runs) | divider bench, schematic, bddr extracted |
| retime_margin | at least 100 ps | 207.2 (temp=-40; 2 runs) | 150.8 (temp=-40; 2 runs) | 168.9 (temp=-40; 2 runs) | divider bench, schematic, bddr extracted |
| phase_margin_cold | at least 50 deg | 60.33 | - | - | margin bench, model |
| phase_margin_hot | at least 50 deg | 60.68 | - | - | margin bench, model |
| lock_offset_800 | -100 to 100 mV | 0.2528 (temp=105; 2 runs) | -2.759 (temp=105; 2 runs) | -30.84 (temp=-40; 2 runs) | ring bench, schematic |
| lock_offset_1000 | -100 to 100 mV | 2.068 (temp=105; 2 runs) | 75.26 (temp=105; 2 runs) | -3.352 (temp=105; 2 runs) | ring bench, schematic |
| band_settle | at most 10 ns | 0.4772 | 4.275 | 1.395 | ring bench, schematic |
| ldo_psrr | at least 46 dB | 55.89 | 52.95 | 58.27 | ldo bench, schematic |
| ldo_noise_1mhz | at most 8 nV/rtHz | 4.212 | 5.251 | 3.346 | ldo bench, schematic |
| ldo_noise_100khz | at most 12 nV/rtHz | 4.718 | 5.745 | 3.88 | ldo bench, schematic |
| ldo_dropout | at most 300 mV | 145.4 | 165.3 | 118.3 | ldo bench, schematic |
| ldo_bandwidth | at least 20 MHz | 45.98 | 31.26 | 67.25 | ldo bench, schematic |
| pump_mismatch | at most 2 % | 0.08838 | 1.344 | 1.717 | cp bench, schematic |
| vctrl_leakage | at most 10 nA | 0.007637 | 0.007637 | 0.007637 | lf bench, schematic |
| ck_skew | at most 8 ps | - | 5.908 (temp=-40 sample 7; 20 runs) | - | ckgen bench, schematic, bddr extracted |
| ck_cross_skew | at most 8 ps | - | 4.476 (temp=-40 sample 2; 20 runs) | - | ckgen bench, schematic, bddr extracted |
| ck_low_end | at least 1 | 1 (temp=-40; 2 runs) | 1 (temp=-40; 2 runs) | 1 (temp=-40; 2 runs) | ckgen bench, schematic, bddr extracted |
| ck_high_end | at least 1 | 1 (temp=-40; 2 runs) | 1 (temp=-40; 2 runs) | 1 (temp=-40; 2 runs) | ckgen bench, schematic, bddr extracted |
| ck_power | at most 2 mW | 1.841 | - | - | ckgen bench, schematic, bddr extracted |
| mc_timing | at most 0.5 | 0.2091 (temp=-40; 2 runs) | 0.3272 (temp=-40; 2 runs) | 0.1532 (temp=-40; 2 runs) | prescaler bench, schematic, bddr extracted |
| ring_ck_skew | at most 8 ps | - | 7.179 (temp=-40 sample 4; 20 runs) | - | prescaler bench, schematic, bddr extracted |
| ring_phase_skew | at most 4 ps | - | 3.449 (temp=-40 sample 1; 20 runs) | - | prescaler bench, schematic, bddr extracted |
| vwin_offset | at most 15 mV | 5.075 (sample 9; 10 runs) | 5.125 (sample 7; 10 runs) | 5.583 (sample 9; 10 runs) | vwin bench, schematic |
| vwin_offset_cold | at most 15 mV | - | 4.474 (temp=-40 sample 7; 10 runs) | - | vwin bench, schematic |
| vwin_kickback | at most 0.1 mV | 0.006972 (temp=-40; 2 runs) | 0.004109 (temp=-40; 2 runs) | 0.01414 (temp=-40; 2 runs) | vwin bench, schematic |
| pfd_reset | 150 to 600 ps | 352.3 (temp=105; 2 runs) | 497.3 (temp=-40; 2 runs) | 284.8 (temp=105; 2 runs) | pfd bench, schematic |
| pfd_transfer | at most 5 % | 1.877 (temp=-40; 2 runs) | 1.473 (temp=-40; 2 runs) | 2.884 (temp=-40; 2 runs) | pfd bench, schematic |
| pfd_hold | at most 0.1 V | 0.000112 (temp=105; 2 runs) | 0.000108 (temp=105; 2 runs) | 0.000139 (temp=105; 2 runs) | pfd bench, schematic |
| bddr_moduli | at most 0 | 0 (temp=-40; 2 runs) | 0 (temp=-40; 2 runs) | 0 (temp=-40; 2 runs) | bddr bench, schematic, bddr extracted |
| counter_counts | at most 0 | 0 (temp=-40; 2 runs) | 0 (temp=-40; 2 runs) | 0 (temp=-40; 2 runs) | counters bench, schematic |
| retime_sample_margin | at least 100 ps | 196.1 (temp=-40; 2 runs) | 210.5 (temp=-40; 2 runs) | 185.4 (temp=-40; 2 runs) | retime bench, schematic |
| retime_interval | at most 5 ps | 0.04308 (temp=105; 2 runs) | 0.02692 (temp=-40; 2 runs) | 0.03308 (temp=105; 2 runs) | retime bench, schematic |
| bias_ladder | at most 0.5 % | 0.0599 (temp=105; 2 runs) | 0.06599 (temp=105; 2 runs) | 0.06196 (temp=105; 2 runs) | bias bench, schematic |
| bias_startup | at most 13 us | 9.553 (temp=-40; 2 runs) | 9.883 (temp=-40; 2 runs) | 9.493 (temp=-40; 2 runs) | bias bench, schematic |
| bias_enable | at most 3 us | 0.3395 (temp=-40; 2 runs) | 0.5642 (temp=-40; 2 runs) | 0.2195 (temp=-40; 2 runs) | bias bench, schematic |
| ck_c2c | at most 5 ps | 2.727 | 3.173 | 4.736 | loop bench, schematic, bddr extracted |
| ck_period_rms | at most 2 ps | 0.8295 | 0.7704 | 0.8561 | loop bench, schematic, bddr extracted |
| clkout_c2c | at most 5 ps | 10.78, missed | 5.812, missed | 8.071, missed | loop bench, schematic, bddr extracted |
| clkout_period_rms | at most 2 ps | 2.657, missed | 1.559 | 1.033 | loop bench, schematic, bddr extracted |

In that run the drawn prescaler's configuration ended SIGNOFF PASS and
towrel's SIGNOFF OPEN, with every row of the specification met and two rows
of the project's own open: CLKOUT's cycle-to-cycle period change and period
rms in lock, whose figures at the lock run's 20 ps step are set by how
obuf's short pulses fall on the time points
(doc/failures/clkout-period-step.md). Only SIGNOFF PASS is signed off. Every
open item (those two rows, the ring's KVCO against the budget of section
1.4 of doc/datasheet.rst, and the findings on the later steps of the
design) is listed in signoff/pending, which `signoff run` prints. The faults of the
design review and the runs that cover them are in doc/design_review.rst,
and each design failure met on the way is in doc/failures/.

### 1.1 The drawn prescaler

bddr is drawn by layout/bddr.py (klayout.db) as two mirrored halves about
its output driver, 18.36 um by 10.12 um (185.7 um2). In the same run,
signoff/prescaler.toml found zero DRC errors in the kit's KLayout deck and
Magic's full rules, an LVS match and 34.24 fF of wiring capacitance,
and its layout fault was caught by LVS. The extracted prescaler's figures
are in the following table, each from that run and marked extracted.

| Figure | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| top speed, both moduli (prescaler_speed_drawn) | at least 1.2 GHz | 2.0 | 1.6 | 2.4 | prescaler bench, extracted bddr |
| divide-by-1.5 period modulation, ten mismatch samples at -40 C and ten at 105 C, ring-clocked (period_modulation) | at most 20 ps | - | 11.83 (20 runs, 1.23 to 11.83) | - | prescaler bench, extracted bddr |

![bddr layout](doc/bddr_layout.png)

Its layout, its extraction against the schematic's figures and the loop's
lock with it are in section 4.7 of doc/datasheet.rst.

## 2. Use

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs every bench at every corner and judges the figures against the specification's limits, and for the drawn prescaler it also runs DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in signoff/pending |
| ngspice 45 | every bench |
| sky130A under `$PDK_ROOT` | device models (libs.tech/combined) and the KLayout and Magic rules that signoff's DRC and LVS use |
| Python 3.11 with `venv` | benches, model and tests, with the pinned packages of requirements.txt (cocotb among them) |
| Icarus Verilog (`iverilog`, `vvp`) | the logic bench, the ramp bench and the reset test of towrel_ctrl |
| the klayout module of `$PYTHON_EXE` | layout/bddr.py, which draws the prescaler's GDS, and layout/plot.py |
| Magic, Netgen and KLayout | signoff's extraction, LVS and DRC of the prescaler |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD, Yosys and KLayout | the flow bench, towrel_ctrl from RTL to GDS on sky130hd (section 4.11 of doc/datasheet.rst) |

On a fresh clone, from the project's root:

```
make loop      # main job: the whole transistor loop at tt
make test      # pytest beside signoff run on signoff/towrel.toml and signoff/prescaler.toml
```

Both make the virtual environment in .venv first, and bddr's GDS in
build/layout/ (`make layout`), since every bench simulates its extraction.
`make loop` runs for about ten minutes and shows each stage's line as the
bench writes it (the tuning, the pump and filter, the two probe runs and
the lock run), then the figures and the rows.
`make layout-plot` redraws doc/bddr_layout.png from it. `make model CORNER=slow`
runs the model bench at one corner, `make logic` the logic bench, `make ramp` the ramp bench, `make flow` the flow bench, `make bench BENCH=ring CORNER=slow` one
block bench, `make crossings` the block benches at the crossings of the
ranges (it fails, naming each, on a run that failed or a row not met), and
`make report` and `make plots` write doc/results.rst and the plots of doc/
from the last sign-off run. `make cases` runs the plant bench
(signoff/cases.toml) at tt, slow and fast and writes the plants of
tests/cases/ from it, each naming the commit and the digest of every file
that it read, so the tree must be committed first. `bash .ci/run` does
what CI does: it installs what it uses and runs `make test`.

CI takes about 26 minutes on 8 cores: 1575 s for the run of the results
table (bash .ci/run on a clean clone of 7ff5a4c), against 2239 s for the
run of 8582775 before the changes below. towrel's spec checks took 1455 s
(1858 s before) and its faults 101 s (358 s). The CPU minutes of each
large bench, before and after, were these; ngspice's CPU time also grows
with the machine's load, which was higher in the earlier run.

| Bench | 8582775 | 7ff5a4c | Change |
|---|---|---|---|
| loop, tt / slow / fast | 12.7 / 11.1 / 15.7 | 9.5 / 8.6 / 12.1 | none in the bench; the figures differ with the machine's load |
| model, tt / slow / fast | 36.8 / 3.9 / 4.8 | 28.7 / 3.7 / 4.7 | the retimer's and obuf's edge noise taken once for both N, KLU in the noise transients |
| margin, tt | - | 3.7 | new, the plant and loop margins alone for phase_margin_cold and phase_margin_hot |
| prescaler, 26 runs | 32.7 | 27.7 | KLU in both decks |
| buffer, 13 runs | 16.7 | 3.6 | its ten samples at slow are the prescaler's samples at 105 C and read their logs |
| divider, 6 runs | 18.1 | 11.1 | KLU in both decks |

The model bench's noise runs at tt are CI's longest chain of runs, so they
keep four ngspice runs going however full the machine is, and the bench
ended 630 s into the spec checks (1750 s in the run of ec69997 without it).
The zero-resistor fault reruns the margin bench rather than the model bench
with its noise runs. The flow bench took about 300 s of wall time on 2
cores, read from its run folder's file times. The prescaler's
configuration runs beside towrel's at a lower priority
(doc/failures/ci-prescaler-priority.md). `make crossings` took 22 minutes
on 8 cores on a clean clone of 8a1f5af, before obuf and the buffer bench
joined it.

## 3. Layout

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a block, and circuits/towrel.spice, the top level |
| benches/ | one ngspice deck a block; benches/divider.spice and benches/divider_ring.spice for the whole divider, and benches/prescaler.spice and benches/prescaler_ring.spice for bddr with ckgen and the counters, each pair clocked from stand-in phases and from the ring |
| model/ | the phase-domain model (plant, control sequence, loop equations, noise), its block runs, and the command benches model, margin, loop, vco, spur, ripple, prescaler, divider and plant |
| rtl/ | towrel_ctrl in SystemVerilog, one module a file |
| flow/ | towrel_ctrl's configuration and constraints for the stock OpenROAD flow, and run_flow.py, which runs the flow and reads its reports |
| tb/ | the logic bench (the reset test in Icarus and the cocotb cases around the plants committed in tests/cases) and the ramp bench (the temperature ramps with the RTL around the same plants) |
| layout/ | bddr.py, the klayout.db script of the prescaler's layout, and plot.py, which draws doc/bddr_layout.png |
| signoff/ | the configurations of towrel and of the drawn prescaler, the copied limits and the pending list |
| tests/ | pytest of the model and the measurement code, the plants of each corner in tests/cases/, and the fault patches in tests/faults/ |
| doc/ | datasheet, results tables, design review, design failure notes and plots |

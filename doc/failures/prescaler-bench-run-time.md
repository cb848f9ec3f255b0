# prescaler: a second clock chain tripled the bench's time

Once the prescaler bench clocked its modulation runs from the ring, it held two clock chains, each with its own ckgen, bddr, counters and retimer: the ring's for the mismatch runs and the stand-in's for the speed sweep and the MC timing of the nominal runs.
The chain not in use has no supply, but ngspice still evaluates its devices at every step.
In scratch runs at slow, a 41 ns modulation run at 1 GHz took 47 s with the ring's chain alone and 106 s beside the unpowered stand-in chain (116 s with the stand-in powered and unclocked), and one speed-sweep transient took 6.3 s with the stand-in chain alone and 21.6 s beside the unpowered ring chain.
Each reset expanded both chains again in about 9 s.
KLU changed a run by under 5 percent and bypass by a sixth, and both were left out.
Building only the chain in use with a netlist .if on MC_MM_SWITCH failed, because an .if makes ngspice evaluate every parameter of the kit's model files in order, and unused resistor and capacitor models in the kit (models_resistors.spice and models_capacitors.spice) name 45 parameters, cp1f among them, that the kit never defines.
The nominal runs now change the stand-in's sources with alter instead of alterparam and reset, and the ring's search times each code once for both targets in 10 ns trials.
A mismatch sample at slow took 281 s of CPU alone (about 25 s before), of which the two modulation runs are a little over half and the ten or eleven search and trim trials most of the rest.
The nominal runs took 380 s at slow and -40 C alone (about 120 s before) and about 11 minutes each at tt, two at a time (about 3 before).
The ten samples and two nominal runs of signoff sim at slow took 87 CPU minutes, eight runs at a time, so the bench now adds roughly an hour and a half of CPU to CI.

The fix splits the deck in two. benches/prescaler.spice holds the stand-in chain for the top speed and the MC timing, and benches/prescaler_ring.spice holds the ring's chain for the period modulation and the skews. The bench is now the command model/prescaler_bench.py, which runs the stand-in deck on a nominal run and the ring's deck on a mismatch run, with the corner's header and netlist in front. In `signoff sim signoff/towrel.toml prescaler --corner slow --samples 2` with the extracted bddr, a nominal run took 2.5 CPU minutes and a mismatch sample 4.1 to 4.3.

## Run length

The ring's deck then took 3.3 to 3.8 CPU minutes a mismatch sample and the stand-in deck 1.9 to 3.7 a nominal run in the clean-clone CI run of e906520, and the bench's runs come before the loop's, so each deck was cut to what its rows measure.

In the ring's deck, a trial of the band search only ranks codes. It now runs 7 ns at steps of at most 40 ps and is timed from the 3rd rising edge of CKP. It reads within 0.21 percent of the former 10 ns trial at 20 ps (code 8 at VPRESET in sample 4: 800.19 against 801.53 MHz), and code 32 (about 563 MHz) makes fewer than six edges and counts as too slow, as it was. Every sample ends on the same codes as before (8 and 0), although samples 2, 8 and 9 now reach code 8 through codes 4 to 7. The chosen code is then timed again at VPRESET by the former 10 ns trial, so that the VREG trim takes the same trials as before, and it ends on the same VREG in every sample. The modulation run keeps its eight ring periods of settling, because the skews are still moving there. In a scratch run of the former modulation transient of sample 4 at 800 MHz, the CK to CKB skew over eight cycles read 9.73 ps after four periods of settling, 10.25 ps after eight and 10.55 ps after fourteen. The run now measures ten PCK periods, one whole cycle of the program counter, instead of twenty, and takes the ring's period over the 15 cycles that span it instead of 24, so it lasts 26 ring periods instead of 41.

The row figures move by up to 0.22 ps, within the resolution of the measurement. The odd against even PCK periods repeat with the program counter, and the former run's two cycles of it gave values up to 0.44 ps apart (sample 9 at 800 MHz, 10.97 and 11.42 ps). The period modulation now takes the first of them. The three skews of a target all move by the same amount, the change in half the ring's period. The ring's frequency still falls by about 0.02 percent over the former run, so its mean over 15 cycles is up to 0.22 MHz higher than over 24 at 1000 MHz and half the period moves by up to 0.11 ps. The following table gives the row figures of each sample (the larger of the two targets) from the clean-clone CI run of e906520 and from `signoff sim signoff/towrel.toml prescaler --corner slow --samples 10` after the change, both on the schematic with bddr extracted.

| Sample | period_modulation before (ps) | after (ps) | ring_ck_skew before (ps) | after (ps) | ring_phase_skew before (ps) | after (ps) |
|---|---|---|---|---|---|---|
| 1 | 6.038 | 6.092 | 4.009 | 3.943 | 2.904 | 2.838 |
| 2 | 6.717 | 6.644 | 4.148 | 4.202 | 0.979 | 1.033 |
| 3 | 6.135 | 6.090 | 3.847 | 3.914 | 1.844 | 1.912 |
| 4 | 15.430 | 15.548 | 10.250 | 10.320 | 0.794 | 0.863 |
| 5 | 1.995 | 1.862 | 0.554 | 0.460 | 0.765 | 0.822 |
| 6 | 4.202 | 4.298 | 4.014 | 4.087 | 0.382 | 0.455 |
| 7 | 1.424 | 1.448 | 1.277 | 1.385 | 1.224 | 1.151 |
| 8 | 10.125 | 10.112 | 5.206 | 5.133 | 1.867 | 1.794 |
| 9 | 11.195 | 10.974 | 7.147 | 7.199 | 1.792 | 1.844 |
| 10 | 13.761 | 13.840 | 4.351 | 4.426 | 0.299 | 0.218 |

Sample 4 still misses ring_ck_skew (10.32 ps against 8).

In the stand-in deck, a frequency whose divide-by-1.5 run fails is no longer run at divide-by-2, and four PCK periods are checked at each frequency instead of six. The shorter run is the first part of the former one, since the time step does not depend on the run's end, and every failing frequency of the clean-clone run failed the swing check in its first period. The 1 GHz run that times the swallow counter's MC and finds the PCK edge of the MC search now steps at 20 ps, as the MC search does, instead of 10 ps. Its window stays at twenty PCK periods, because the program counter's first cycle from its initial state may hold no MC fall. A window of ten periods found none at slow and -40 C. The MC search now places MC against the PCK edge of a run with its own step. The 10 ps run had put that edge 1.1 to 3.6 ps earlier than the MC runs found it, so the latest MC change now reads 1.0 to 3.7 ps later, against the search's step of 18.75 ps. The following table gives the figures of the nominal runs from the same two runs at slow and from `signoff sim signoff/towrel.toml prescaler --corner tt --samples 0` and `--corner fast --samples 0` after the change.

| Run | fmax before (GHz) | after (GHz) | PCK to MC before (ps) | after (ps) | latest MC change before (ps) | after (ps) | mc_timing before | after |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 2.4 | 2.4 | 167.97 | 168.29 | 783.60 | 784.64 | 0.2144 | 0.2145 |
| tt, 105 C | 2.0 | 2.0 | 165.39 | 165.04 | 788.78 | 791.34 | 0.2097 | 0.2086 |
| slow, -40 C | 1.6 | 1.6 | 235.05 | 235.19 | 723.00 | 724.60 | 0.3251 | 0.3246 |
| slow, 105 C | 1.6 | 1.6 | 237.08 | 236.85 | 745.44 | 747.38 | 0.3180 | 0.3169 |
| fast, -40 C | 2.8 | 2.8 | 129.04 | 129.12 | 811.22 | 814.87 | 0.1591 | 0.1585 |
| fast, 105 C | 2.4 | 2.4 | 126.41 | 127.03 | 817.19 | 819.04 | 0.1547 | 0.1551 |

Every frequency of the sweep and every step of the MC search passed or failed as before.

The following table gives the bench's time. Accepted time points are counted from the ngspice logs and do not depend on the machine's load. The CPU minutes are the bench's own figure. Those before come from CI with all eight cores busy and those after from runs with four to six of them busy. CPU time on the shared machine varies by about a fifth between identical runs (the new mismatch deck took 1.93 and 2.33 minutes for sample 1 in two runs).

| Run | Time points before | after | CPU minutes before | after |
|---|---|---|---|---|
| mismatch sample, slow (each of ten) | 13 464 to 13 986 | 9 313 to 9 534 | 3.28 to 3.78 | 1.70 to 2.39 |
| ten mismatch samples together | 136 728 | 94 649 | 34.8 | 20.4 |
| nominal, tt, -40 and 105 C | 21 300, 18 629 | 16 132, 14 095 | 2.53, 2.10 | 2.04, 1.67 |
| nominal, slow, -40 and 105 C | 16 327, 16 051 | 12 296, 11 974 | 1.87, 1.96 | 1.27, 1.20 |
| nominal, fast, -40 and 105 C | 23 706, 21 046 | 18 322, 15 842 | 3.67, 2.95 | 2.56, 2.49 |

The bench's sixteen runs of CI took 31.6 CPU minutes in these runs against 49.9, and their time points fell by 31 percent in the mismatch runs and by 24 percent in the nominal runs. Run side by side in ngspice with four to five of the eight cores busy, the decks of sample 1 took 192.0 CPU seconds before and 148.9 after, and those of the nominal run at slow and 105 C 102.4 and 78.5, so the bench's CPU time falls by about a quarter. The search trials at 40 ps take more Newton iterations a time point (5.1 against 4.0), so in a scratch run of sample 4 a 7 ns search trial took about 45 percent of the time of a 10 ns trial, against 40 percent of its time points. Most of what is left in a mismatch run is the two modulation runs with their settling and the trim's trials, which must stay as they are for the figures to hold. A nominal run is left with the speed sweep, whose margins are small (at tt and -40 C, PCK's low level at 2.4 GHz is 3 mV inside its limit), and the seven cold-start runs of the MC search, which its step of 18.75 ps needs.

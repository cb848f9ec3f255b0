# Loop bench: CLKOUT's periods scatter with the lock run's time step

The period rows time CK's and CLKOUT's rising edges over the last 20 reference cycles of the loop bench's lock run, which steps at 20 ps.
At tt (`make loop` on 3fd8f05, schematic with bddr extracted) CK's periods changed by at most 2.73 ps from one to the next with 0.83 ps rms, but CLKOUT's by 10.78 ps with 2.66 ps rms, against limits of 5 and 2 ps.
CLKOUT's rising edge follows CK's through obuf, and its delay from CK moved between 342.3 and 347.7 ps from cycle to cycle in no pattern that the divider's states would give.

The scatter comes from the time step, not from obuf.
obuf's set and reset pulses are about three minimum inverter delays wide, and with CK from ckgen no source lines a time point up with them, so at 20 ps each pulse is resolved by one or two points wherever they fall.
A scratch deck of the ring, ckgen and the shared loads (benches/loads.spice, obuf into the PHY tree's 1 pF) at code 16 and a fixed VREG of 1.056 V, run for 200 ns with the kit's tt models and KLU, gave these figures over the last 140 ns:

| Time step | CPU (s) | CK rms (ps) | CK cycle to cycle (ps) | CLKOUT rms (ps) | CLKOUT cycle to cycle (ps) |
|---|---|---|---|---|---|
| at most 20 ps | 59 | 0.641 | 2.30 | 2.198 | 9.42 |
| at most 10 ps | | 0.624 | 1.87 | 0.875 | 3.15 |
| at most 5 ps | | 0.614 | 1.58 | 0.772 | 2.02 |
| at most 2 ps | | 0.614 | 1.54 | 0.771 | 1.94 |
| at most 20 ps, trtol=3 | 84 | 0.844 | 3.26 | 1.507 | 6.25 |
| at most 20 ps, trtol=1 | 151 | 0.621 | 1.67 | 0.780 | 2.19 |

The figures settle at 5 ps, where CLKOUT's periods scatter 0.16 ps rms more than CK's.
obuf driven alone from a sine through the kit drivers gave CLKOUT's periods within 0.01 ps rms even at 20 ps, so the scatter needs ckgen's unaligned edges.

Three ways of resolving obuf in the lock run were tried at tt, and none is in the bench.

1. The whole last 20 cycles as they are, at 20 ps: CLKOUT 10.78 ps cycle to cycle and 2.66 ps rms (above).
2. A pulse source on its own resistor, with corners every 5 ps over the last four reference cycles, to cap the step there (`make loop` on fe85fe0 with the change): ngspice set no time point at the pulse's corners, the step stayed at 20 ps, and CLKOUT gave 9.29 ps and 2.80 ps over those four cycles. A PWL source with a point every 5 ps does force time points, but ngspice restarts with a step of under a picosecond after each, about 0.9 ps in a scratch deck, which would take the lock run's last 85 ns to some 90000 points, twice the whole run's.
3. A tighter truncation-error tolerance for the whole run: trtol=1 resolves CLKOUT (0.780 ps rms in the scratch deck) but takes 2.6 times the CPU, which would add some 40 CPU minutes over the three corners to CI; trtol=3 takes 1.4 times and leaves CLKOUT at 1.5 ps rms and CK worse than at the default.

The rows clkout_c2c and clkout_period_rms therefore stay in signoff/pending with the loop bench's figures.
What would resolve them is a continuation of the lock run over its last reference cycles at 5 ps, started from every node's voltage at its end, with REF and the window clock shifted to the continuation's start.

# Loop deck at fast with the wider ring and regulator

With the ring at twice the width and the regulator of five pass units, the whole-loop deck's operating point at the fast corner failed dynamic gmin stepping, true gmin stepping and source stepping, and ngspice fell back to a transient operating point that dropped VCTRL from its initial condition of 1.105 V to 0.507 V. The loop bench stopped on its own check (`bash .ci/run` on a clean clone of b929495, loop bench at fast). tt and slow converged by true gmin stepping.

Scratch operating points of the probe deck showed that convergence hung on the shunt's exact value. With `gshunt` at 3e-12, 1e-11, 2e-11, 5e-11 and 1e-9 every corner converged, and only 1e-10, the deck's value, failed at fast. A change of the shunt would have moved the failure rather than removed it. A `.nodeset` of VREG at the preset VCTRL, which the regulator's output follows, made true gmin stepping converge at all three corners with the shunt unchanged, and the deck now carries it.

The lock run at fast then stopped on its waveform. Near REF's edges ngspice took steps of a few 1e-17 s, which the ten digits of the sign-off tool's `numdgt` print as repeated times, and the reader rejects a scale that does not increase. The loop deck now sets `numdgt` to 15 for its own output. `signoff sim signoff/towrel.toml loop --corner fast` then gave a lock error of 41.84 ps, 5.50 % of model difference and 9.17 mW (schematic, bddr extracted).

# Running ring made the spur bench's steady-state run take eight minutes

The steady-state run of the spur bench first carried the regulator, the ring and ckgen on VCTRL, as in the macro. At reltol=1e-5 the ring's edges held the time step to a few picoseconds, and 195 ns took 493 s of CPU at tt, against 27 s for the PFD, pump, bias and filter alone.
The ring only loads the regulator in this figure, so it was replaced by a resistor that draws the ring's mean current at the lock point, measured from VREG and the ring's supply current in the same bench's oscillator runs.
VCTRL's 50 MHz component was 3.81 uV with the running ring and 3.74 uV with the resistor (tt), and the whole bench now takes about two CPU minutes a corner.

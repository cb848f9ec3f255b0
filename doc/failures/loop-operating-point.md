# Loop deck: operating point fails under KLU

With the regulator's larger amplifier and damping network, the whole-loop
deck's operating point failed gmin stepping, true gmin stepping and source
stepping at the slow and fast corners with ICODE 1. ngspice then fell back to
a transient operating point that dropped the initial conditions, so VCTRL
started near 0.24 V instead of its preset and FB never toggled in the probe
run (loop bench at slow and fast). The default sparse solver converged, but
it runs the transient 1.4 times slower; more DC iterations, spice3 gmin
stepping and a nodeset on VCTRL failed as before. A 1 pS shunt on every node
(gshunt = 1e-12) lets true gmin stepping converge at every corner and moves
FB's edges at tt by less than 5 fs. The loop deck now uses it.

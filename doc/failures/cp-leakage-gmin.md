# Leakage on VCTRL read through gmin

The first lf testbench run of the leakage on VCTRL (pump off, preset gate off and regulator input, tt at 105 C) gave 0.9 to 2.2 pA for the pump, rising in a straight line with VCTRL, and 6.7 to 5.4 pA for the preset gate, falling the same way.
The slope was ngspice's default gmin of 1 pS, which is placed across every junction and is as large as the leakage itself.
With gmin=1e-15 for the whole deck the pump read 1.25 to 1.28 pA and the gate 6.35 pA, flat over the window as reverse junction leakage is, and the total stayed at 7.6 pA.

A check of the same deck at the fast corner and 27 C then printed 14 uA into the regulator's input, which is a gate. Every operating point had failed at gmin=1e-15 and ngspice had fallen back to its transient operating point, which is no DC solution and is not reported as an error.
The leakage sweep now runs last, at gmin=1e-14, with the transient operating point turned off (optran with a zero step), so that a sweep that does not converge fails the run. It converges at the fast corner at 27, -40 and 105 C, and at every corner at 105 C, where the pump reads 1.29 pA and the gate 6.36 pA.

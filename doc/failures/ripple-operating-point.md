# Ripple runs had no operating point at the slow corner

The first slow-corner run of the ripple bench's sensitivity deck, with the regulated ring, ckgen and the divider, failed gmin and source stepping. ngspice then fell back to its transient operating point, which ramps the supplies, drops the ring's kick and is not reported as an error. The run was stopped after 14 CPU minutes. The whole macro of the earlier transient bench had failed the same way at the fast corner.

At tt the same deck converged, but the two supplies' operating points left the divider in different states. Alternate CK edges then moved by 0.4 and 0.1 ps/mV against VDD instead of 0.25 ps/mV, and the mean over 18 cycles came out 7 percent high.

The deck now carries a 100 pS shunt on every node (gshunt=1e-10), as the loop deck does. The slow run then converged by dynamic gmin stepping in 71 s of CPU, and at tt both supplies start the divider in the same state. The shunt takes 100 pA from a node at 1 V, which moves nothing measured in 25 ns. ckgen's delay is also averaged over a whole reference period of cycles, which holds every state of the divider once. The bench fails when the log shows the transient operating point, when a run's ring does not start from its kick, or when the two runs' FB edges do not pair up.

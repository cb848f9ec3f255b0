# Charge pump testbench took two and a half minutes

The first cp testbench runs took about 150 s at the typical corner.
Every point of each DC sweep, and most operating points, fell back to dynamic gmin stepping, and the transient used a 2 ps print step that also capped the internal time step.
Replacing either amplifier (the replica servo or the dump buffer) by an ideal source removed most of the gmin steps and replacing both removed them all, so the two feedback loops cause it, although the exact node was not found.
The sweeps now use 50 mV steps and the transient a 10 ps step, which brings the run to about 40 s with the same figures.

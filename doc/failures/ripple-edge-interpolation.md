# Ripple bench: edges between samples blurred the delay steps

Two repeats of the tt sensitivity run, with VCTRL 0.1 mV apart, gave ckgen slopes against VDD 1.6 percent apart and divider slopes 7 percent apart. The edges were found on a straight line between samples 13 ps apart, which misplaced a CK edge by up to 0.2 ps against a cubic through the same samples. The supply step moves ckgen's delay by 1.3 ps and the divider's by 0.75 ps at tt, and the divider's slope rests on one FB edge a run.

Each edge is now placed on a cubic through the four samples around its crossing. The same two runs then gave slopes 0.4 and 3 percent apart.

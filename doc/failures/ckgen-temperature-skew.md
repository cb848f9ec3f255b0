# ckgen: skew moved with temperature

With every inverter at a P to N width ratio of 2, the testbench's skew at 1 GHz was 3.7 ps (tt), 1.9 ps (slow, 105 C) and 7.7 ps (fast, -40 C) in scratch runs.
The kit's PMOS carries 0.27 of the NMOS current per micron at -40 C and 0.41 at 105 C, so a fixed ratio balances rise and fall at one temperature only, and the slow and fast corners sit at opposite temperature ends.
A ratio of 3 alone still left 1.4 ps at slow and 5.8 ps at fast.
Sizing the predriver with the driver (1.2 um against 3 um NMOS) made the skew nearly independent of temperature, at -3.7, -3.6 and -3.9 ps, because the two stages' rise and fall offsets then cancel.
The remaining offset came from the second alignment latch, which slows the rise that its NMOS resists more than the fall that its PMOS resists.
A P to N ratio of 5 in that latch brought the three corners to -0.8, 0.9 and -2.1 ps.

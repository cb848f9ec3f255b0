# Output noise above the line budget

The regulator's output noise on VREG is 19.4 nV/rtHz at 100 kHz and 11.6 nV/rtHz at 1 MHz at the typical corner (21.8 and 14.0 at the slow corner), against 8 nV/rtHz. The error amplifier runs on a 100 uA tail with an input pair of 80 um by 2 um, which gives about 0.7 mS per side. The 1 MHz figure shows that the thermal floor is already too high, and the rise toward 100 kHz is flicker noise in the pair and the 10 um by 0.5 um low-threshold mirror. Meeting the budget needs about twice the pair's transconductance, and the mirror needs a larger area and a lower gm/Id. The larger gate capacitance this adds then has to be taken into the compensation. It is not fixed. The run was `signoff sim signoff/towrel.toml ldo` at tt, slow and fast.

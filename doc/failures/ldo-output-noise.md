# Output noise above the line budget

The regulator's output noise on VREG is 19.4 nV/rtHz at 100 kHz and 11.6 nV/rtHz at 1 MHz at the typical corner (21.8 and 14.0 at the slow corner), against 8 nV/rtHz. The error amplifier runs on a 100 uA tail with an input pair of 80 um by 2 um, which gives about 0.7 mS per side. The 1 MHz figure shows that the thermal floor is already too high, and the rise toward 100 kHz is flicker noise in the pair and the 10 um by 0.5 um low-threshold mirror. Meeting the budget needs about twice the pair's transconductance, and the mirror needs a larger area and a lower gm/Id. The larger gate capacitance this adds then has to be taken into the compensation. The run was `signoff sim signoff/towrel.toml ldo` at tt, slow and fast.

A .noise breakdown by device at tt put 12 nV/rtHz at 100 kHz on each input device and 6.5 nV/rtHz on each mirror device. Single-device runs at 150 uA then showed that the low-threshold NMOS of 400 um by 1 um has 2.9 nV/rtHz at 100 kHz referred to its gate, against 7.2 nV/rtHz for the standard NMOS of the same size, and less thermal noise for the same transconductance as well. The pair was rebuilt from two such devices on a 250 uA tail (2.7 mS each), and the mirror from low-threshold PMOS of 100 um by 1 um, ten times the old area. The compensation was redone for the new amplifier (see ldo-load-range-compensation.md). The ldo bench now gives 4.9 nV/rtHz at 1 MHz and 5.6 nV/rtHz at 100 kHz at tt, and 6.1 and 6.8 at the slow corner. With the bias block's current in place of the ideal 10 uA sink (8.0 uA at slow), a scratch copy of the bench gave 6.8 and 7.6 at slow.

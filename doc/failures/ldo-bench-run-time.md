# Regulator bench: DC sweep time and the bias block

The first version of the new ldo bench swept VCTRL over the window with a DC sweep, as the old one did, and took 200 s of CPU at tt. Every point of a DC sweep of this regulator, and of the earlier one, ends in dynamic gmin stepping (about 300 Newton iterations a point, even at 1 mV steps), and every iteration loads every instance in the deck, so the sweep alone took 136 s with the ring and the load cases in the deck. Tracking is now taken at five operating points of the window and the dropout by an eight-step bisection above the window top, and the loads at each window point share one regulator that the control section switches. The bench then takes 38 to 57 s a corner.

With the bias block feeding IBN, the dynamic gmin stepping itself failed at most points and fell back to true gmin stepping (84 of 131 points in a two-regulator scratch deck), whatever the options tried (itl2, rshunt, gmin, KLU and gear). A scratch copy of the bench with the bias block took 75 s at slow and 198 s at fast, so the bench keeps ideal 10 uA sinks. The bias block gives 8.0 uA at slow and 12.3 uA at fast, and that copy gave 50.4 dB of rejection, 24.8 MHz of bandwidth and 6.8 nV/rtHz at 1 MHz at slow, and 1.6 dB of peaking at fast. A 500 kOhm and 5 pF filter on the tail's gate had raised the rejection at slow by 1.7 dB against the bias block's supply-proportional current, but it made the failures far more frequent and was left out.

# noise: decade sweep stopped short of the grid

The first regulator noise run at tt stopped with the message that 100 MHz lay outside the swept range, because ngspice ended the sweep from 999 Hz at 99.9 MHz and never reached the stop frequency.
A decade sweep only takes points on its own ratio from the start, so a stop that falls between two points is dropped.
Every noise sweep now starts one point below the lowest offset and ends one point above the highest, so the offset grid is always interpolated and never extrapolated.

# Window ends lost inside the pump's matching loop

The first run of the cp testbench with the matching sweep over the window (VWL to VWH of the corner's VDD) aborted with "Bad syntax in .dc vct". The window ends were vectors made by let before the loop and passed to dc as $&vwl. A vector belongs to the plot that is current when it is made, and each dc analysis makes a new plot, so the ends were no longer found after the first sweep.
The ends are now kept as control variables (set) and passed as $vwl, which every plot sees. The rerun at tt printed the mismatch over 13 points a sweep for codes 4 and 1.

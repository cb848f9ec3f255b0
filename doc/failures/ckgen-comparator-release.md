# ckgen: the two comparators switched out of step

Each comparator is a PMOS pair with a mirror load, so PB rises from the tail while NB falls through the other comparator's mirror.
In scratch runs of the ckgen testbench at 1 GHz, PB rose 19 ps (tt), 7 ps (slow) and 24 ps (fast) after NB fell.
The mirror that loses its current keeps sinking until its diode has discharged, and a diode near its threshold discharges slowly, so the rising output starts late.
Two small NMOS devices now let each diode pull the other one down as soon as it takes the current.
At 0.5 um they bring the offset to -2.5 ps (tt), -14.6 ps (slow) and 8.2 ps (fast).
Wider devices (1 um) moved the tt figure to -20 ps, so their size is kept small.
What remains is taken out by the interpolation and the latches, since in the same runs a 37 ps change of the comparator offset moved the skew at CK by 0.4 ps.

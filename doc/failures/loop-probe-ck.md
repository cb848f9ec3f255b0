# A shorter probe trimmed the slow corner's loop off lock

To save a minute of the loop bench, the probe that trims VCTRL before the whole loop was cut from 95 ns to 50 ns and timed CK between 30 and 50 ns instead of FB between 30 and 95 ns. In the CI rehearsal that followed, the slow corner's probe read -0.449 percent against the -0.399 percent that FB gave at the same voltage before, because the regulator and VCTRL were still settling in the first 50 ns. The trim then left the loop 0.05 percent fast, it ended the run with a mean error of -82 ps, and the largest error over the last 20 cycles was 114.9 ps against the 100 ps of the lock row. tt and fast still locked.

The probe is back to FB's edges up to the enable, with which the same run gave 80.7 ps at slow.

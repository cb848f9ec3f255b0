# pfd: EN-hold row left unmeasured

The first run of row pfd_hold printed the largest move of UP, DN, UPB and DNB with EN low in millivolts, 0.139 mV against a limit of 100 mV (signoff sim, pfd bench, fast and 105 C). signoff's unit check takes a figure between a ten-thousandth and about a thirtieth of its limit as printed in the wrong unit, so it marked the row as not measured rather than met.
The figure is now printed in volts, as the bench printed it before (pfd.en_low_max_v, 0.000139 V against 0.1 V), and the next run met the row at every corner and both temperature ends.

# Ripple bench: the ring's slope against VDD followed the window

The first sensitivity runs at tt took the ring's frequency slope against VDD from each run's mean frequency over the same window, less what passes the regulator at DC. The slope moved from -2.7 MHz/V over 8 to 20 ns to -0.8 MHz/V over 20 to 30 ns. The regulator's start-up after the ring's kick differs a little between the two supplies and fades only over tens of nanoseconds.

The bench now takes the ring's gain from VREG times the difference of VREG's mean over each cycle off that cycle's frequency difference. In the same runs the direct slope then held between -3.63 and -3.68 MHz/V over every window from 3 ns on, so the runs were cut from 30 to 25 ns. With 50 instead of 75 steps a cycle its standard error grew from 0.1 to 1.3 MHz/V or more, so the runs keep 75.

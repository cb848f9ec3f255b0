# pfd: reset nand skewed the lagging output

The first tt run of the pfd bench printed pfd.net_p50_ps = 54.1 and pfd.net_p200_ps = 206.2, although the input errors were 50 and 200 ps.
The lagging flop's output rose about 4 ps late, because its Q also drove the reset nand, whose input load rises once the other input is already high (the series node and the output start to fall, and the gate-drain capacitance is multiplied).
The error was larger for DN, which drives the lower nand transistor.
Each flop now feeds the nand through its own inverter (QR), so the output path from Q no longer sees that load.
The next tt run printed 50.3 and 200.3 ps.

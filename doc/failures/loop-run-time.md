# Whole transistor loop takes about an hour a corner

The whole loop holds about 600 kit transistors, and at 20 ps steps (50 a
975 MHz cycle) ngspice needed about 1.1 s of CPU for each simulated
nanosecond with the default sparse solver (100 ns scratch runs of the loop
deck at tt, with other runs sharing the machine). Four microseconds of
settling is then over an hour a corner, and three corners would not fit
CI. KLU solved the same 100 ns in 130 s against 176 s, so the loop deck
uses KLU (it is never used for .noise), and the run was cut to 3.2 us, with
the enable at 0.1 us, after the stand-in runs had settled within 2.5 us.
The whole loop at tt then took 45.5 minutes of CPU (CI run). The first
attempt at 4 us with the sparse solver was stopped by a 60-minute time-out
before it finished. Only the typical corner settles on
transistors alone in CI; slow and fast use the settling run with the
behavioural oscillator and divider and a ten-cycle run on transistors, as
the specification allows for runs of over 30 minutes a corner.

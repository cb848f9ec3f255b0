# Ripple bench took twenty minutes a corner

The first ripple bench ran the whole macro free-running on a rippled VDD for one ripple period after 120 ns of settling, at 20 ps steps. That is about 56 000 steps of some 560 kit transistors, and it took 20.5 CPU minutes at tt and 19.2 at slow (signoff sim on a shared machine). One whole ripple period is the least over which the 1 MHz component can be told from the oscillator's own frequency, so the transient could not be made short enough for CI.

The bench is now built from short block runs, and their slopes are combined at 1 MHz. The ring, ckgen and the divider follow VDD within a few of their own cycles, so their DC slopes hold at 1 MHz. Only the regulator and the filter on VCTRL respond differently there, and one .ac run of the regulator, with the pump on VCTRL and the ring's current as load, gives them. The band search and the lock point take three to seven tuning probes of 6 to 10 s each, and one ngspice run holds two 25 ns transients of the regulated ring, ckgen and the divider at VDD and 5 mV above it. The pump's current comes from two operating points in the .ac run, because the pump bench's charge runs took half a minute. At tt it gave 20.8 uA against 20.6 uA from the charge runs.

At tt the new bench gave 12.3 ps against 13.5 ps from the transient, with 32.2 uV against 33.5 uV on VREG and 15.7 uV against 17.0 uV on VCTRL. At slow it gave 23.6 ps against 25.2 ps. It took 2.0 CPU minutes at tt, 1.5 at slow and 2.4 at fast (signoff sim on a shared machine). Only N = 20 is run. The transient found it worse than N = 16 by 1.2 ps at tt and 1.8 ps at slow, and better by 0.3 ps at fast, where the figure is lowest. By the parts' times, both N would take about four and a quarter minutes at fast.

# vwin: the window comparators' filters settled during the loop's step

With vwin in place, the transistor loop at tt ended its 0.9 us run with a lock error of 52.3 ps and a mean phase offset of -42.0 ps, and it differed from the model by 9.2 percent, where the last rehearsal without vwin gave 32.2 ps and 3.1 percent.
The deck starts vwin from its operating point, where each gate node of the comparators sits at its input's voltage.
Once clocked, each gate node settles to a periodic state that is offset by the kick of its input pair, and its 1 pF charges through the isolating filter.
A scratch run of vwin alone at tt, with VCTRL held by a source at 1.0526 V, showed 46 fC pushed onto VCTRL, 24 fC of it within 0.4 us and 44 fC within 1.5 us.
In the loop that charge came during the step, and the pump took it back at about 40 nA, some 40 ps of phase at 20 uA.
Each loop run now first simulates vwin alone for 100 reference cycles at the run's initial VCTRL, clocked as in the loop, and starts its eight filter nodes from the values at the same clock phase.
The logic drives vwin_clk from the inverted reference at all times, so in the chip the filters settle during the 30 us preset, long before the loop closes.

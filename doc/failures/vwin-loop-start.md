# vwin: the window comparators' filters settled during the loop's step

With vwin in place, the transistor loop at tt ended its 0.9 us run with a lock error of 52.3 ps and a mean phase offset of -42.0 ps, and it differed from the model by 9.2 percent, where the last rehearsal without vwin gave 32.2 ps and 3.1 percent.
The deck starts vwin from its operating point, where each gate node of the comparators sits at its input's voltage.
Once clocked, each gate node settles to a periodic state that is offset by the kick of its input pair, and its 1 pF charges through the isolating filter.
A scratch run of vwin alone at tt, with VCTRL held by a source at 1.0526 V, showed 46 fC pushed onto VCTRL, 24 fC of it within 0.4 us and 44 fC within 1.5 us.
In the loop that charge came during the step, and the pump took it back at about 40 nA, some 40 ps of phase at 20 uA.
Each loop run then first simulated vwin alone for 100 reference cycles at the run's initial VCTRL, clocked as in the loop, and started its eight filter nodes from the values at the same clock phase.
The logic drives vwin_clk from the inverted reference at all times, so in the chip the filters settle during the 30 us preset, long before the loop closes.
With that start the loop at tt gave 39.1 ps and 3.76 percent.
The clean-clone CI run of 95a8100 then gave 36.6 ps and 5.76 percent at fast, but 54.6 ps and 20.69 percent at slow, against the 20 percent of row model_agreement.
There the transistor loop fell 10 ps below the model within three cycles of the step and settled about 25 ps below its run without vwin (a mean offset of -48.3 ps against -25.8 ps).
The cause is not found yet.
The clock phase of vwin moves with REF when the deck places REF, at every corner, so that alone does not explain slow.
vwin is therefore out of the top level and the whole loop again, and stays on its own bench and in the spur bench, until the loop with vwin matches the model at every corner; signoff/pending lists it as vwin-loop.

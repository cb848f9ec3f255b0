# vwin: the comparators' start state pushed charge onto VCTRL in the loop

With vwin in place and started from its operating point, the transistor loop at tt ended its 0.9 us run with a lock error of 52.3 ps and differed from the model by 9.2 percent, where the loop without vwin gave 32.2 ps and 3.1 percent.
A scratch run of vwin alone at tt, with VCTRL held by a source, showed 46 fC pushed onto VCTRL over the first 1.5 us as its filters settled into their periodic state.

The first repair started the eight filter nodes from a 100-cycle run of vwin alone at the run's clock phase.
It mended tt (39.1 ps, 3.76 percent), but the clean-clone CI run of 95a8100 gave 54.6 ps and 20.69 percent at slow, against the 20 percent of row model_agreement.
A rerun of that commit's loop bench at slow gave the same figures, with the gate nodes of the comparators on VCTRL 6 to 14 mV above VCTRL, averaged over the first cycle after the enable, and drifting back over about 1 us.

The cause is the comparators' inner nodes, not their filters.
A loop run starts in the middle of a clock phase, and at the operating point the latch, the drains of the input pair and the tail settle to a DC state that is not the transient state of an evaluation in progress.
The first reset then kicks the gate of each input device by a different charge than in the periodic state, and that charge leaves through the filter into VCTRL over the next microsecond.
In scratch runs of vwin alone at slow, VCTRL held at 1.0328 V, started from the filter nodes alone of a 250-cycle warm run, the charge into VCTRL over 0.5 us was 5.6, 28.0, -1.8 and -4.3 fC for a window clock delay of 1.66, 8, 12 and 18.57 ns.
Started from every node of the same warm run, it was 0.70 to 0.83 fC at every delay.
The in-run placement of REF at 95 ns, which moved the window clock's phase in the middle of the run, added to this at slow.

The loop bench now starts vwin in its periodic state at REF's phase.
One run of vwin alone, 250 cycles at the run's VCTRL, writes every node of vwin over its last cycle, and each loop run starts those nodes from the cycle's value at its own clock phase.
REF is placed before the run rather than during it: a second probe from the trimmed VCTRL times FB up to the enable, and the lock run has REF and the window clock at their final phase from the start.
The window clock's pulse source is written so that it is periodic from the first time point, because a pulse source holds its first level until its delay.
With this start, the loop bench with vwin in the top level gave 28.8, 30.2 and 47.3 ps of lock error and 3.05, 8.53 and 5.11 percent of model_agreement at tt, slow and fast (signoff sim, loop bench, schematic), against 32.2, 28.5 and 34.6 ps and 3.05, 10.5 and 6.05 percent without vwin.

# CI took 74 minutes because the loop started last

The first CI run with the whole loop at three corners took 4429 s. signoff starts the runs of a bench in the order of the specification's rows, eight at a time, and the loop's rows come after those of the vco, model, spur, prescaler and ripple benches, so the three loop runs (about 33 CPU minutes each) started only when some 30 earlier runs had gone through the free slots. The model and block benches also ran up to four ngspice processes each, so about sixteen processes shared eight cores and every run, the loop's among them, took nearly twice its CPU time. The faults then ran the model bench again at three corners for 22 minutes.

A bench now starts a second simulation beside its first only while the machine has an idle core (model/spice.py), so the benches that signoff runs side by side never share a core because of it, while the faults, which leave most cores idle, still run their block simulations side by side. The model bench runs its noise estimate beside its scenarios. The loop bench measures only the bands around its target, the prescaler bench's speed sweep steps by 0.4 GHz from the row's 1.2 GHz, and pytest runs beside signoff. The order of the rows is the specification's and cannot move, so the benches ahead of the loop are kept short.

A rehearsal of CI on a clean clone with these changes still took about 55 minutes: the loop started 12 minutes in, the slowest corner (fast) took 28.5 minutes, and the fault on the zero resistor ran the model bench at three corners for about 12 minutes. The whole loop now starts 0.8 ns off and runs 1.4 us, which the slow corner settles within (80.7 ps against 100), the ring is kicked at 20 phases a node in three transients of 20 to 26 kicks, the prescaler's MC search runs at 50 steps an input period, and the fault is judged on the project's row phase_margin_hot, which runs the model bench at tt alone.


That rehearsal's loop runs still spent most of their 1.4 us on the slow tail of the zero (R C1 = 0.45 to 0.8 us) after the 0.73 ns step, and the model's static offset disagreed with the loop's (doc/failures/model-static-offset.md). With the pump timed on FB from the retimer, the loop now starts 0.3 ns beyond the model's static offset and runs 0.9 us, and the model measures only the bands around 800 and 1000 MHz at each temperature end, with a bench's side runs capped by the idle cores alone rather than at four. A rehearsal of CI on a clean clone of 3a329af (empty HOME) took 2263 s: the loop started 9 to 10 minutes in and took 18.7 to 21.9 CPU minutes a corner, the spec checks took 1976 s and the faults 237 s.

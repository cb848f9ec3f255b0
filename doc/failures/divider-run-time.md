# divider: bench took twelve minutes a corner

The first tt run of the divider bench counted correctly at every S but took 12 minutes, about 80 s for each of the nine transients of 120 ns at a 10 ps step limit.
The time goes into evaluating the kit models of the whole divider at every step, and a larger first step or another solver option changed it little.
The transients were cut to 105 ns with a 20 ps step limit (50 steps a period at 1 GHz).
This still leaves three FB edges and four changes of the sampled node after the first two reference periods at every S.
Each S now takes about 35 s.

# noise: ring estimate took five CPU minutes alone

The first scratch run of the ring's phase-noise estimate at tt kicked each node of the positive ring at 32 phases, four cycles apart, and ran .noise on all six nodes at 32 points of the cycle.
The kicked transient covered 437 ns at the 5 ps step that phase measurement needs, and the estimate took 5 min 4 s of CPU, so the whole noise set would not have fitted in about six minutes at one corner.
Nearly all of it is the kit models' evaluation at every step of the kicked run, and KLU made no difference to it.
The kicks were cut to 24 phases a node, and .noise now runs on the positive ring only, with the negative ring taken as its mirror image half a cycle later, which the four kicks on CKN confirm to within 0.5 percent of the peak.
The sweep of the frozen ring was cut from 10 to 5 points a decade.
S_phi moved by less than 0.05 dB at 100 kHz and 1 MHz, and the ring's estimate now takes 3.7 minutes of CPU.
For CI's time the kicks were later cut to 20 phases a node and split into three transients, one a node, that run side by side where cores are idle (doc/failures/ci-loop-dispatch.md).

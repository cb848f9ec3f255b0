# bddr: bench ran its first state twice

The bddr bench ran eleven transients at 1 GHz with a 10 ps step limit, about 35 000 time points a run, and each run took 2 to 3 CPU minutes. Its two runs of both moduli, which give the period modulation, the delay, the power and the duty cycles, start from A = 0 and B = 0 with MC held, exactly as the start-state runs of that state did, and they were judged in the same way. The start-state runs of that state were dropped and the two first runs now count for it. At ss and -40 C the duplicates had differed by 0.05 ps in their largest period error (3.13 against 3.08 ps at divide-by-1.5), after different runs before them. The operating point that only read VDD was dropped, since .csparam gives it. Each run now ends half a CK period after the latest time at which its tenth PCK edge after the settling can fall (ten PCK periods), instead of a PCK period and a half later. The shorter run is the first part of the former one, since the time step does not depend on the run's end.

A 20 ps step limit for the start-state runs was tried and rejected. At ss and -40 C it moved the largest period error of the divide-by-2 run from A = 0 and B = 1 from 4.16 ps to 5.66 ps, past the 5 ps of bddr_moduli, so the 10 ps limit is kept.

Every figure of the bench is unchanged at every corner and both temperature ends, and bddr_moduli counts no error. The following table gives the time points of each run, counted in the ngspice logs of the clean-clone CI run of e906520 and of `signoff sim signoff/towrel.toml bddr` after the change.

| Corner | Before, -40 C | Before, 105 C | After, -40 C | After, 105 C |
|---|---|---|---|---|
| tt | 34 916 | 34 967 | 26 481 | 26 518 |
| slow | 35 015 | 34 972 | 26 554 | 26 523 |
| fast | 34 959 | 34 960 | 26 510 | 26 511 |

The decks of both runs at slow and 105 C, run side by side in ngspice with four to five of the eight cores busy, took 155.8 CPU seconds before and 122.7 after, and the six runs after the change took 12.9 CPU minutes together. What is left is the two runs of both moduli, the run across a change of modulus and the six start-state runs, each of which must settle from its own start at the 10 ps limit.

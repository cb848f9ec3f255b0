# vco: bench took 8 to 10 CPU minutes a corner

The vco bench started a new transient for each of its 32 band ends, so the regulator's start-up was simulated 32 times, and the bottom of the window ran 80 ns at a 20 ps step limit for every band.
The bench now runs one transient for each window end.
A stop condition pauses it after each band, the next coarse unit is switched in with alter, and the transient resumes, so the regulator starts up once an end and a band change settles within two periods.
Band 0 is timed in windows of three periods until a window agrees with the one two before it to 0.02 percent, which took 9 to 12 windows in the runs at -40 C.
The step limit comes from a coarse probe of band 0 and keeps 50 steps a cycle of band 0, the fastest band of that end.
Two traps were met on the way.
CK's edges last a few tens of picoseconds and fell between time steps at VWL, so successive periods read from CK scattered by about one percent in a scratch run at tt and -40 C.
The period is now timed where CKP crosses CKN, and CK must keep pace over the same periods.
ngspice reports the first pause of a transient that followed gmin stepping as "Too many iterations without convergence", which the shared ngspice runner takes for a failure, so the bench reads its own log and passes a doAnalyses line only right after a stop condition.
The six runs at the three corners and both temperature ends then took 3.4 to 4.0 CPU minutes on a loaded machine, and a rerun at tt and -40 C took 2.2 CPU minutes on a quiet one.

## Timed periods

The bench then took 2.3 to 2.6 CPU minutes a run in the clean-clone CI run of e906520, and it runs ahead of the loop. About 70 percent of that went into the fifteen later bands of each end in a scratch run at tt and -40 C timed with ngspice's rusage. Each ran 6.5 periods of the band before, lengthened by 12 percent because the new band may be that much slower. Each later band is now timed from the 3rd to the 5th rising crossing after the code change instead of the 6th, so it runs 5.5 such periods. The settling of three periods and the allowance are kept. Adjacent bands differed by up to 9.7 percent in that CI run (ss, -40 C), and in scratch runs at tt and -40 C a settling of two periods (timed from the 2nd to the 4th crossing) moved the bands by up to 0.18 percent either way, while timing up to the 9th crossing moved them by up to 0.07 percent, all but two of them lower, since the band is still settling. A band is thus resolved to about 0.07 percent there. With the change the bands moved by up to 0.077 percent at tt, and by up to 0.096 percent at slow and -40 C, where the scatter of the settling was not measured. The row figures moved by at most 0.041 percent (vco_low at slow and 105 C, 127.802 to 127.749 MHz). Band 0 is timed as before, so vco_high did not move.

The following table gives the row figures from the clean-clone CI run of e906520 and from `signoff sim signoff/towrel.toml vco --corner CORNER` at each corner after the change (schematic), with the bench's CPU minutes. The CPU minutes before were taken with all eight cores busy and those after with four to six busy.

| Run | vco_low before (MHz) | after (MHz) | vco_high before (MHz) | after (MHz) | band_overlap before (%) | after (%) | CPU minutes before | after |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 138.401 | 138.400 | 2351.59 | 2351.59 | 98.7095 | 98.7098 | 2.40 | 2.05 |
| tt, 105 C | 227.485 | 227.516 | 1752.65 | 1752.65 | 97.7021 | 97.7020 | 2.33 | 2.19 |
| slow, -40 C | 44.1534 | 44.1443 | 1902.26 | 1902.26 | 99.3211 | 99.3208 | 2.58 | 2.27 |
| slow, 105 C | 127.802 | 127.749 | 1475.01 | 1475.01 | 97.9227 | 97.9223 | 2.45 | 2.20 |
| fast, -40 C | 289.081 | 289.076 | 2790.53 | 2790.53 | 98.3633 | 98.3650 | 2.38 | 1.81 |
| fast, 105 C | 358.624 | 358.667 | 2032.00 | 2032.00 | 97.6944 | 97.6925 | 2.35 | 2.00 |

Run side by side in ngspice with four to five of the eight cores busy, the decks at tt and -40 C took 121.8 CPU seconds before and 104.9 after, 14 percent less.

The rest is band 0's settling after the regulator's start-up, which sets vco_high and every band's step, and the two operating points and probes of each end. A settling of two periods for the later bands moved them beyond that resolution, and the step of 50 a cycle of band 0 was left as it is, so the bench stays near 2 CPU minutes a run.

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

# ckgen: first comparators held by their restoring latch

The first PMOS comparators took their tail current from a 1 um diode of length 0.5 and fed a latch of two minimum inverters across PB and NB, which was meant to restore the full swing.
In a scratch run of the ckgen testbench at tt nothing toggled at any of the three VREG settings, and the power was 0.16 mW.
The operating point showed why: the diode carried 17.5 uA at 1.43 V of gate drive, because the kit's standard PMOS has a high threshold, so each tail gave about 35 uA, and the latch held PB at 0.10 V against it.
The restoring latch was dropped, since the first inverters switch on the comparator swing alone, the diode was widened to 2 um and the tails to four and later six times the diode, and the inputs became low-threshold devices.

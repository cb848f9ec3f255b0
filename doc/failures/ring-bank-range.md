# ring: band bank ran out at the fast and slow corners

With the first bank of 15 equal coarse units on 2.6 um capacitors, direct ngspice runs of the ring at VREG = VPRESET gave 990 MHz in band 0 at the slow corner (105 C) and 1242 MHz with every unit switched in at the fast corner (-40 C).
So 1000 MHz sat at the top of the bank at slow, and 800 MHz lay about 210 mV below VPRESET at fast, against the 100 mV that the window rule allows (datasheet section 1.4.4).
The bank's share of the node capacitance also moved with the corner, because the MIM capacitors are low at the fast corner and high at the slow one.
The whole bank slowed the ring by a factor of 1.55 at fast and -40 C and 1.91 at slow and -40 C.
The capacitors were enlarged and made to grow by 4 percent of the first unit a step, and the NMOS length went from 0.3 to 0.35 um to bring band 0 at the slow corner to about 900 MHz.
Equal units would have put the largest quarter steps at band 0 of the slow corner, where 1000 MHz locks, while the fast corner needs the whole range at the top.
After ckgen's heavier input (ckgen-ring-skew.md) and the wider ring (ring-phase-skew-cold.md), the ring bench places 800 and 1000 MHz within 75.3 mV of VPRESET at every corner and both temperature ends, the largest at slow, 105 C and 1000 MHz (`bash .ci/run` on a clean clone of 8582775, schematic).

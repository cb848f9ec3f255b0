# Ring stalled on standard-threshold devices

The first ring used sky130_fd_pr__nfet_01v8 and __pfet_01v8 at 0.3 um length. In a direct ngspice run of the ring deck at tt, the ring at 1.053 V of VREG crawled through one slow edge in 5 ns and then sat still, and at 0.72 V it did not start. The operating point showed a PMOS threshold near 0.93 V and an NMOS threshold near 0.66 V at these lengths, so at the bottom of the window the PMOS never turned on. Both the ring inverters and the cross-coupling inverters were moved to the low-threshold devices (__nfet_01v8_lvt at 0.3 um, __pfet_01v8_lvt at its 0.35 um minimum), with the n-well on VREG to avoid body effect. The ring then ran from 262 MHz (band 15, 0.72 V) to 2.25 GHz (band 0, 1.386 V).

# prescaler: phase driver did not toggle at the slow corner and -40 C

The first prescaler bench drove CKP and CKN through a small low-threshold inverter (4 and 2 um) ahead of one ring-sized inverter.
At ss, 1.71 V and -40 C (signoff sim of the bench at slow) its middle node swung only from 0.01 to 0.75 V of the 1.0 V VREG at 1 GHz, so CKP stayed between 0.83 and 1.05 V, ckgen gave no CK, and the period-modulation and MC timing measures found no edge.
The small inverter could not charge the ring inverter's gates within half a period.
Both stages of the driver are now ring inverters, as in the ring, and the node load was raised from 70 to 110 fF to keep the ring's edges at tt (134 ps rising and 103 ps falling against the ring's 135 and 111 ps).
At the slow corner and -40 C, CKP now swings fully with 214 ps rising and 123 ps falling edges.

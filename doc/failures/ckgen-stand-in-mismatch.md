# ckgen: the testbench's ring stand-in set its own edge spacing

Once the testbench judged the spacing of CK's and CKB's rising edges, the mismatch of its ring stand-in showed up in the figure.
In scratch runs of ten samples at the slow corner with mismatch switched on in the stand-in alone, the spacing moved by 1.7 to 9.5 ps (5.3 ps rms), against an estimated 3.6 ps rms for the block's own devices.
The stand-in's two inverter chains run apart, while the ring ties its two phases together at every stage, so this spread says nothing about the ring and would hide the block's own figure.
The stand-in's devices now carry no mismatch, through a local MC_MM_SWITCH of zero in its subcircuit, and the ring's own phase spacing with mismatch is left to the ring and to the prescaler bench, whose stand-in keeps its mismatch.

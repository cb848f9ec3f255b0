# bias: amplifier out of headroom at the fast corner

The first bias design forced 0.2 of VDD on the reference resistor with a pfet_01v8 input pair.
The fast run of the bias bench still printed currents close to target, but a probe showed the amplifier tail at 1.816 V on a 1.89 V supply, so the tail device was in triode and the follower source sat 5.5 mV below its tap.
The cause is the high threshold of pfet_01v8 (a 4/1 diode at 10 uA needs about 1.26 V at tt and 1.32 V at fast), which puts the pair's common source almost at VDD.
The same threshold sets the receiving diodes, so IBCP and IBLDO sit near 0.54 V at every corner and leave little drain voltage for a sink whose source is at 0.36 V.
The pair was changed to pfet_01v8_lvt and the reference tap lowered to 0.15 of VDD, which leaves the tail about 0.37 V and the sinks about 0.27 V.

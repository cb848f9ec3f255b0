# prescaler: PCK periods carry the counters' cycle

In a scratch run of the prescaler bench at tt, divide-by-1.5 at 1 GHz, the single PCK periods differed from 1.5 ns by -2.6 to +3.0 ps in a pattern that repeated every ten periods, the program counter's cycle.
The TSPC flops of the program and swallow counters load PCK by an amount that depends on their state, so the PCK edge moves with the count.
The first period-modulation measure averaged sixteen periods, which left part of a cycle in the result.
It now averages twenty periods, two whole cycles, and gives about 1 ps at tt without mismatch.
The same run was repeated with 10, 5, 2 and 1 ps steps, which gave 0.317 to 0.321 ps over sixteen periods, so the bench uses 10 ps.
FB is taken from a ring edge by the retimer, so the pattern does not reach the phase detector while the retimer's data margin holds.

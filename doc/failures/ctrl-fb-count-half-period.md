# towrel_ctrl: FB count decoded in half a reference period

The first run of the stock OpenROAD flow on towrel_ctrl ended with 37 setup violations at the slow corner (ss, 1.60 V, -40 C, 5 percent derate) and a worst slack of -4.54 ns. Every failing path started at the second Gray-count flop of the lock module, which took REF's falling edge like the first, and ended at a rising-edge flop of the search or the lock detector. The Gray-to-binary decode, the count difference, its magnitude and the comparison with the best magnitude so far took about 13 ns at that corner, and the falling-to-rising path has 10 ns.

The second stage of the Gray count now takes REF's rising edge. The first stage still samples on the falling edge, where FB and the comparators are still, and the second has half a period to resolve. The decode and the arithmetic behind it now have a whole period. At every rising edge the logic sees the same count as before, the one sampled a period and a half earlier, so its behaviour does not change. The logic bench (20 cases, no failure) and the ramp bench (every row met, the same 560 cycles of least hold-off gap) passed on the changed RTL.

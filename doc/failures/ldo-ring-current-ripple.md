# Ring current ripple on 2 pF

The bench's transient run loads VREG with 2 pF and a current of 3 mA for half of every 1 ns cycle. VREG then swung over 1.49 V peak to peak at the typical corner and went below ground at the slow corner. Each half cycle takes 1.35 pC from the output, which 2 pF cannot hold, and no regulator loop responds at 1 GHz. The fault is in the load model or the decoupling, not in the loop: the ring's own capacitance supplies its switching charge, and a pulse load this hard needs tens of picofarads beside it. It is not fixed. A decoupling capacitor on VREG would move the output pole below the loop's crossover and needs the compensation redone. The run was `signoff sim signoff/towrel.toml ldo` at tt, slow and fast.

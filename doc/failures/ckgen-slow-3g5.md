# ckgen: no 3.5 GHz at the slow corner

At the slow corner the block does not follow 3.5 GHz at 0.77 VDD, at either temperature end.
The comparators' tails limit the swing of PB and NB at that rate, and at 3 GHz in a scratch run at slow and 105 C they swung only from 0.45 to 1.56 V.

Three attempts were made.
With 8 um tails and a first latch of 0.6 um at a ratio of 5, the first latch held P1 between 0.04 and 1.10 V and N1 between 0.72 and 1.62 V at 3 GHz, and CK stopped.
A first latch of 0.42 um at a ratio of 3 let tt follow 3.5 GHz, but slow still stopped at 3 GHz, and tt stopped again once the estimated wire loads were added.
Tails of 12 um, which cost 0.065 mW at tt, let tt follow 3.5 GHz again at every temperature, and slow now follows 2.8 GHz at both temperature ends but not 3.0 GHz.

The ring's band 0 reaches 3 to 3.5 GHz only at the fast corner, where the block follows 3.5 GHz at both temperature ends, and at tt it follows 3.5 GHz at -40, 27 and 105 C.
More tail current was not tried, since the ring at the slow corner stays well below 3 GHz.

The later mend for skew with mismatch (ckgen-ring-skew.md) raised the tails to 24 um and widened the inverters, and with it ckgen follows 3.5 GHz at VWH at the slow corner and at the cold_slow crossing, at both temperature ends (`signoff sim signoff/towrel.toml ckgen --corner slow` and `signoff sim signoff/crossings.toml ckgen --corner cold_slow`, schematic, extracted bddr).

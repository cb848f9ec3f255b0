# Ring kicks measured against a period that was still settling

The model bench stopped at tt in CI with "twice the charge shifts the phase 0.050 times as far", so no model row had a figure at tt. The resized band bank pulls each unit's plate up through 47 kOhm, and after the ring's start the period still fell by about 0.1 ps a cycle at 14 ns, settling with a time constant of about 4.4 ns (3.5 cycles at 800 MHz). The kicked run fitted its unkicked period from the five edges between 7 ns and the first kick at 14 ns, so every five-cycle slot carried about 2 ps of drift, some 11 mrad, against kick shifts of the same size. The doubled kicks then read as noise.

The free run now lasts 36 ns and the period is fitted from 22 ns, where it moves by less than 0.01 ps a cycle, and the first kick follows the free run's last edge.

# ckgen: rising edges of CK and CKB spaced unevenly with mismatch

The testbench's skew figure compared CK's rise with CKB's fall, which the two alignment latches hold together, so it stayed under 3.3 ps with mismatch while the spacing of the two rising edges moved with every sample.
The prescaler and the output buffer take both clocks on their rising edges, and the prescaler bench at the slow corner showed a divide-by-1.5 period modulation of twice that spacing.
The testbench now prints the mean deviation of CKB's rise from half a period after CK's as its skew.
With that figure, ten mismatch samples of the block as it was gave 0.03 to 22.5 ps at the slow corner, seven of them over the 8 ps budget.

A first-order analysis, which stepped the gate of every device by 10 mV in turn and weighted the change of the spacing with the device's sigma of Vt from the kit's mismatch constants, put the block at 12.4 ps rms.
The comparators gave most of it, because their outputs PB and NB slew slowly and every threshold or current error along them turns into time.
The small release devices between the mirror diodes (0.5 by 0.3 um, 21 mV) gave 4.1 ps each, the low-threshold input pairs 4.1 and 1.9 ps per device, the short mirrors 3.9 and 3.4 ps, and the minimum NMOS of the interpolating inverters (55 mV at 0.42 um) up to 2.6 ps.

Two other structures were tried first and dropped.
A latch set by short pulses from the falling edges of PB and NB alone left 13.2 ps in the same analysis, since the slow latch nodes added as much as they removed, and it put CKB's fall 37 ps ahead of CK's rise.
A single resistor-loaded input pair feeding the same interpolation gave 4.6 ps, because its output swung only 1 V and slowly through the inverters' thresholds.

The block now keeps its two comparators and the interpolation with these changes.
The inputs are standard-threshold PMOS of 3.5 by 0.15 um, whose mismatch constant is 5.9 against 10.9 mV um, at the same gate area, so the input load stays at 8.3 fF at tt.
The mirrors are 2 and 3 um at 0.6 um length, the release devices are gone, and the tails carry eight times the reference instead of six.
Every inverter has a low-threshold NMOS, which at 0.84 um and minimum length has 15 mV of sigma against the standard device's 24 mV, and the NMOS of the interpolating and first latch inverters were widened to 0.84 and 1.2 um at a P to N ratio of 2.
The predriver's PMOS went from 7.2 to 6 um to bring CK's rise back onto CKB's fall.
The same analysis now gives 3.6 ps rms, of which 2.5 ps is the input pairs.

Ten samples of the testbench give a rising-edge skew of 0.28 to 7.09 ps at the slow corner, 0.09 to 5.22 ps at tt and 0.12 to 3.83 ps at fast, with CK's rise within 2.2 ps of CKB's fall and 1.41 mW at tt.

At the crossing of slow devices with -40 C, one of the ten samples gives 8.61 ps.
Two attempts were made there.
Mirrors of 1.5 um, tails of nine times the reference and wider delay inverters gave 8.43 ps.
Input devices of 5 um gave 7.62 ps, and 6.19 ps at the slow corner, but raise the input load to 11.3 fF, so they were not kept.

The prescaler bench, whose ring stand-in keeps its mismatch, gives a period modulation of 1.2 to 9.1 ps in nine of its ten samples at the slow corner and 21.8 ps in the fifth.
In that sample the stand-in's mismatch alone moves the crossings of CKP and CKN by 5.3 ps, which reaches CK as 6.4 ps.
With the stand-in's mismatch switched off, the same sample gives 3.8 ps of skew at CK and 9.1 ps of modulation.

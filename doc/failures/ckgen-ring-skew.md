# ckgen: CK to CKB skew with mismatch at the real load and from the ring

With ckgen clocked by the ring at the slow corner, one of ten mismatch samples of the prescaler bench (sample 4) gave 10.25 ps of CK to CKB skew against the 8 ps of ring_ck_skew, while the ring's own crossing skew in it was 0.79 ps.
At the cold_slow crossing, one of ten samples of the ckgen testbench gave 8.61 ps against the 8 ps of ck_skew.
With the top level's load on CK and CKB, the testbench at slow gave 0.10 to 7.29 ps over its ten samples (`signoff sim signoff/towrel.toml ckgen --corner slow --samples 10`, schematic, extracted bddr).

## Cause

A threshold error in either comparator moves the switching point on the rising CKP-CKN crossing one way and on the falling crossing the other way, so it appears directly as a difference between CK's and CKB's rising edges.
The interpolation averages the two comparators and does not cancel this.
A first-order analysis at slow ran the testbench's preset case, in a scratch copy with TC from a driver, once for every device with a 10 mV step on its gate and weighted each change of the rising-edge spacing with that device's threshold sigma from the kit's mismatch constants.
It gave 3.65 ps rms for the block at the real load, with 2.5 ps from the four input devices, 1.8 ps from the mirrors, and most of the rest from the NMOS of the delay, interpolating and predriver inverters.
The input devices' share sits near the static limit of an offset over the CKP-CKN slope, so it falls only with their gate area, which is the ring's load.
The other shares grow as PB and NB slow down.

## Attempts

Every figure below is from the same analysis or from the testbench at slow with ten samples and the real load, unless another run is named.

1. Mirrors at 1.2 um instead of 0.6 um, delay inverters doubled, input devices of 5 um.
   The analysis gave 3.92 ps rms, and 3.56 ps with 7 um inputs.
   The longer mirrors and the wider inverters slowed PB and NB, which raised every device's sensitivity more than their matching improved, so this was dropped.
2. Input devices of 7 um and tails of 24 um, twelve times the reference diode instead of eight.
   The analysis gave 2.75 ps rms, and 2.65 ps with tails of 32 um, which cost another 0.36 mW.
   The testbench gave 0.09 to 5.74 ps at slow, with 14.6 fF on CKP and CKN at slow against 7.4 fF before.
3. Attempt 2 with the delay, interpolating, first latch and predriver inverters widened by 1.5 at the same ratios, so that their NMOS match better while the predriver still cancels the driver's rise and fall offsets.
   The analysis gave 2.55 ps rms, and the testbench 0.03 to 5.07 ps at slow, with 14.2 fF on CKP and CKN at slow and 1.84 mW at tt.
   Clocked by the ring, `signoff sim signoff/towrel.toml prescaler --corner slow --samples 10` gave 0.22 to 6.18 ps of CK to CKB skew (sample 4), with the ring's own crossing skew at 0.33 to 2.83 ps and a period modulation of 0.64 to 9.68 ps.
   At the cold_slow crossing the testbench gave 0.04 to 5.83 ps (`signoff sim signoff/crossings.toml ckgen --corner cold_slow`).

## Fix

Attempt 3 is kept.
ck_skew, ring_ck_skew and the cold_slow crossing now hold with at least 1.8 ps to spare.
The wider input devices load CKP and CKN with 16.1 fF at tt instead of 8.3 fF, so the ring at slow settles on code 6 or 7 for 800 MHz instead of 8, with VREG 57.5 to 60.4 mV above VPRESET at 1000 MHz instead of 46.3 to 49.2 mV.
The tails and the wider inverters cost 0.3 mW together, and the block takes 1.84 mW at tt at its real load, against a budget raised from 1.5 to 2.0 mW (datasheet section 1.4.2).
The faster tails also let the block follow 3.5 GHz at VWH at the slow corner and at cold_slow, at both temperature ends, where it had stopped before.

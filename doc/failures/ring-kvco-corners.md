# ring: gain at the lock points spreads beyond the loop's range

The ring bench measures KVCO 10 mV either side of the lock point of the 800 and 1000 MHz codes.
In `bash .ci/run` on a clean clone of 8582775 (schematic) it runs over the corners and both temperature ends from 1.204 GHz/V (800 MHz, fast corner, 105 C) to 2.903 GHz/V (1000 MHz, slow corner, -40 C), against the loop's design range of 1.6 to 3.0 GHz/V (datasheet section 1.4.5).
KVCO over frequency is 1.5 per volt at fast and 105 C and 2.9 per volt at slow and -40 C.
At ss and -40 C the thresholds of the low-Vt devices rise to about 0.6 V, so VPRESET (1.0 V) leaves the ring only 0.4 V of overdrive, and its current grows steeply with VREG.
At ff and 105 C the ring runs far above threshold and its current grows little faster than VREG.
The band bank cannot move this, because it already places every lock point near VPRESET, between -30.8 and +75.3 mV of it in the same run (rows lock_offset_800 and lock_offset_1000).
This is not fixed. The loop's bandwidth and phase margin have to be checked at both temperature ends with these gains.

# Regulator margins with the ring at twice the width

The ring was made twice as wide in 1d53f3c, and it draws about twice the current from VREG. It takes 1.93 mA at tt at the window centre, 2.8 mA at fast and -40 C, 6.4 mA at fast, -40 C and 1.89 V at VWH with the fastest band, and about 0.28 mA at slow and 105 C at VWL with every band on. The ldo bench of that commit loads the regulator with this current. The regulator of three pass units, a 250 uA tail and 14.4 pF at the gate still met every row there, but with little margin left. The runs were `signoff sim signoff/towrel.toml ldo --corner tt` (and slow, fast) and `signoff sim signoff/crossings.toml ldo --corner cold_slow` (and hot_fast), on da60091 for the narrow ring and on 1d53f3c for the wide one.

| row | ring | tt | slow | fast | cold_slow | hot_fast |
| --- | --- | --- | --- | --- | --- | --- |
| ldo_dropout (mV) | narrow | 118.0 | 133.7 | 97.8 | 160.2 | 95.2 |
| | wide | 213.3 | 243.2 | 177.2 | 296.5 | 178.7 |
| ldo_bandwidth (MHz) | narrow | 44.0 | 29.7 | 64.6 | 64.6 | 27.6 |
| | wide | 32.3 | 21.9 | 46.8 | 45.9 | 20.6 |
| ldo_psrr (dB) | narrow | 56.7 | 53.3 | 59.3 | 55.3 | 52.5 |
| | wide | 53.4 | 49.5 | 56.3 | 54.0 | 48.2 |

The dropout is set by the error amplifier, not by the pass device. At cold_slow with 6.5 mA the three pass units need a Vsg of 0.92 V and stay in saturation down to the dropout, so the gate holds near 0.79 V. The tail of the input pair follows VCTRL up to 0.74 V, and XN2 enters triode. The bandwidth falls because the 6.5 mA ring's incremental resistance of about 50 Ohm lowers the pass device's gm R, and with it the loop's crossover.

Three designs were tried, each by scratch ngspice runs of the ldo bench at the five corners.

1. Pass units of 0.5 um length in place of 1 um, nothing else changed. Half the gate capacitance and twice the W/L gave 122 mV of dropout at cold_slow and at least 30.2 MHz of bandwidth. The rejection at hot_fast fell to 46.5 dB and at slow to 48.2 dB, and the tracking error grew from at most 0.51 mV to 5.6 mV, because the pass device now ran at a lower Vsg than the mirror. With a 400 uA tail and a mirror of the same 0.5 um length the rejection at hot_fast was still 46.7 dB.
2. Five pass units of 1 um length and a 400 uA tail, with the mirror scaled with the tail (160 um). This gave 213 mV of dropout at cold_slow, at least 30.7 MHz and 52.8 dB, but 2.96 dB of peaking with the resistive loads at cold_slow and 1.9 mV of tracking error. The wider pass device runs at a lower density than the mirror, so D1 no longer sits near the gate.
3. As the second, with the mirror at 320 um, which matches the pass device's current density at 3 mA, a ninth 1.8 pF unit at the gate (16.2 pF) and an output network of 347 Ohm and 43.2 pF in place of 395 Ohm and 36 pF. This is the fix.

| attempt | dropout at cold_slow (mV) | least bandwidth (MHz) | least PSRR (dB) | peaking (dB) | light peaking (dB) | tracking (mV) | power at tt (uW) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 122.2 | 30.2 (hot_fast) | 46.5 (hot_fast) | 0.71 | 1.61 | 5.63 | 492 |
| 2 | 212.9 | 30.7 (hot_fast) | 52.8 (hot_fast) | 2.96 | 1.92 | 1.91 | 753 |
| 3 | 226.3 | 29.1 (hot_fast) | 52.2 (hot_fast) | 2.21 | 1.99 | 0.18 | 753 |

In the third design a tail of 350 uA saved 90 uW but left 26.2 MHz and 51.4 dB at hot_fast. A tail of 375 uA gave 27.8 MHz. The zero resistor of 83 Ohm was kept, since both a larger and a smaller one raised the peaking.

The fix was confirmed on 183ff95 with the same five commands.

| row | tt | slow | fast | cold_slow | hot_fast |
| --- | --- | --- | --- | --- | --- |
| ldo_dropout (mV) | 145.4 | 165.3 | 118.3 | 226.3 | 116.2 |
| ldo_bandwidth (MHz) | 46.0 | 31.3 | 67.2 | 66.8 | 29.1 |
| ldo_psrr (dB) | 55.9 | 53.0 | 58.3 | 56.1 | 52.2 |
| ldo_noise_1mhz (nV/rtHz) | 4.21 | 5.25 | 3.35 | 3.40 | 5.21 |
| ldo_noise_100khz (nV/rtHz) | 4.72 | 5.74 | 3.88 | 4.00 | 5.69 |
| peaking_db | 1.21 | 0.69 | 2.21 | 2.18 | 0.66 |
| peaking_light_db | 1.66 | 1.41 | 1.96 | 1.99 | 0.88 |
| power_uw | 753 | 720 | 783 | 706 | 715 |

The regulator's own power rose by 245 to 272 uW over the five corners, almost all of it in the larger tail. The gate pole moved up as well. A scratch run of the loop gain at tt, with the loop opened at XN1's gate, put the gate pole at 334 kHz in place of 264 kHz and the crossover with 350 Ohm at the window centre at 91 MHz in place of 74 MHz, with 55 degrees of phase margin in place of 64. With a 6.5 mA ring the crossover rose from 28.7 to 38.8 MHz, at 81 degrees. The disabled regulator's output (off_mv) rose from 1.4 to 2.4 mV at hot_fast with the wider pass device. The loop, model, spur, ripple and vco benches, which also simulate the regulator, were not run. All of them ran in `bash .ci/run` on a clean clone of e5d28cc, which gave the same figures of the five ldo rows at tt, slow and fast, every one met.

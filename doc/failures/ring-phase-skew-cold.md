# Ring: phase skew with mismatch at slow and -40 C

At the slow corner and -40 C, the ten ring-clocked mismatch samples of the prescaler bench gave a period modulation of 1.71 to 17.73 ps, ring_ck_skew up to 9.59 ps in three samples against 8 ps, and ring_phase_skew up to 5.66 ps in two samples against 4 ps (`signoff sim signoff/towrel.toml prescaler --corner slow --at temp=-40` on d447417, extracted bddr, the rest schematic).
At 105 C the CI run of the same commit gave at most 10.67, 6.29 and 2.79 ps.
Sample 1 was the worst of all three rows.

## Cause

Sample 1 was rerun from its own deck and header with the kit's mismatch switched off in one group of subcircuits at a time (a subcircuit-level `MC_MM_SWITCH=0`, which keeps every other device's draw). The table gives the figures at 800 MHz.

| Mismatch in | ring_phase_skew (ps) | ring_ck_skew (ps) | period modulation (ps) |
|---|---|---|---|
| every device | 5.66 | 9.59 | 17.73 |
| all but ckgen | 5.62 | 9.79 | 17.35 |
| all but the ring | 0.18 | 1.16 | 0.83 |
| all but the ring's inverters | 0.41 | 1.66 | 1.70 |
| all but the keepers | 5.45 | 9.16 | 16.85 |
| all but the band units | 5.60 | 9.49 | 17.50 |
| all but the ring inverters' NMOS | 2.47 | 4.83 | 8.09 |
| all but the ring inverters' PMOS | 3.54 | 6.30 | 10.93 |

The skew comes from the threshold mismatch of the twelve ring inverter devices, spread over all three stages of both rings.
A device that moves one ring's rise or fall changes that ring's duty cycle, and the rising and falling CKP-CKN crossings move apart by the difference of the two rings' duty cycles.
ckgen's own mismatch adds little in this sample, but it turns the ring's crossing skew into a larger CK to CKB skew, because the ring's single-ended rising edges were 11.3 ps off half a period and ckgen's comparators follow the edges as well as their crossing.

The cold end is the worse one because of overdrive, not edge rate.
At VREG 1.0 V and 800 MHz the ring's edges are no slower at -40 C (158 ps rising and 103 ps falling, 20 to 80 percent) than at 105 C (163 and 148 ps), and ckgen's PB edges are faster (121 and 74 ps against 149 and 109 ps).
The low-threshold devices' thresholds at the slow corner rise from 0.49 V (NMOS) and 0.30 V (PMOS) at 105 C to 0.62 V and 0.59 V at -40 C, so at 1.0 V the PMOS overdrive falls from about 0.7 V to 0.4 V and the NMOS's from 0.5 V to 0.4 V.
A stage delay's sensitivity to a threshold error goes about as one over the overdrive, so the same mismatch gives nearly twice the skew in the cold.
The figures above come from scratch ngspice runs of the ring with ckgen and 60 fF on CK and CKB at ss, 1.71 V and the codes nearest 800 MHz.

## Attempts

1. Keepers at a fifth of the ring inverter instead of a tenth (4 and 2 um), so that the two rings are held closer to antiphase.
   At -40 C the ten samples gave a period modulation of 0.24 to 13.83 ps, ring_ck_skew up to 8.08 ps (one sample over) and ring_phase_skew up to 4.76 ps (two samples over), and the largest single-ended rising-edge skew of the ring's phases fell from 13.5 to 7.5 ps.
   The stronger keepers slowed the ring, so VREG at 1000 MHz sat 43 to 47 mV above VPRESET instead of 18 to 21 mV.
   In scratch reruns of sample 1, keepers of three and four times the first width brought ring_phase_skew only to 4.45 and 4.14 ps while VREG at 1000 MHz rose to 72 and 100 mV above VPRESET.
2. Ring inverters at twice the width (40 and 20 um), keepers at a fifth of them (8 and 4 um), band units at twice the capacitor area and switch width, so that the bands keep their share of each node, and 5 fF of estimated wire on each ring node instead of 3 fF.
   Twice the gate area takes the threshold sigma down by the square root of two, and the wider stages pay for the keepers' speed.
   In scratch reruns, sample 1 went to 3.34 ps of ring_phase_skew and 4.45 ps of ring_ck_skew, and sample 9 to 3.34 and 6.90 ps, while stages of 1.5 times the width left sample 1 at 3.81 to 3.92 ps.

## Fix

Attempt 2 is kept.
`signoff sim signoff/towrel.toml prescaler --corner slow` with the ring of 1d53f3c (extracted bddr, the rest schematic) gave, over ten samples at each end:

| Row | Limit | -40 C before | -40 C after | 105 C after |
|---|---|---|---|---|
| period_modulation (ps) | at most 20 | 1.71 to 17.73 | 1.13 to 11.94 | 1.15 to 8.71 |
| ring_ck_skew (ps) | at most 8 | 0.53 to 9.59 | 0.62 to 7.11 | 0.15 to 6.23 |
| ring_phase_skew (ps) | at most 4 | 0.41 to 5.66 | 0.20 to 3.48 | 0.24 to 1.85 |

`bash .ci/run` on a clean clone of e5d28cc, which holds the regulator's mend as well, gave the same figures to the last digit. At the cold_slow crossing, `signoff sim signoff/crossings.toml prescaler --corner cold_slow` on 1d53f3c and `make crossings` on 8a1f5af gave at most 11.97, 7.29 and 3.35 ps over the twenty samples.

The wider ring draws twice the current, 1.93 mA at tt, VPRESET and the fastest band, and 6.4 mA at VWH at fast and -40 C, so the regulator's testbench now loads VREG with twice its earlier currents and the loop bench's power at tt rose from 4.68 to 6.52 mW (`signoff sim signoff/towrel.toml loop --corner tt` on 1d53f3c), and to 6.78 mW with the regulator's mend (CI of e5d28cc).
The fixed loads of each ring node (ckgen's input, the keepers, the open band units and the wire) now weigh a little more against the stage, so VREG at 1000 MHz sits 75.3 mV above VPRESET at slow and 105 C against 59.1 mV before (row lock_offset_1000, ring bench, same commit), within the 100 mV that the window takes.
The ring's phases keep their edges (134 ps rising and 114 ps falling at 1 GHz, VPRESET and tt), so the stand-in phases of the ckgen and prescaler testbenches take the wider devices with twice their node load.

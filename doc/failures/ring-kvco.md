# Ring gain above the loop's range

The ring bench at tt printed ring.kvco_ghz_v = 2.14 for band 8 at 1.053 V of VREG, against the loop's range of 0.8 to 1.6 GHz/V near 1 GHz. The gain of an inverter ring on its own supply is the frequency times the slope of ln(I/V), and the low-threshold devices at 1 V still sit close enough to threshold that the ring's current grows roughly as the cube of VREG, which gives about 2.1 per volt. Direct ngspice runs showed that the ratio hardly moves with the design's free choices: lengths of 0.15 to 0.5 um and PMOS-to-NMOS ratios of 1.4 to 3 all gave 1.98 to 2.2 per volt, and cross-coupling inverters on standard-threshold devices gave 2.1 to 2.2 per volt. A res_high_po resistor in series with the ring's supply, decoupled by MIM capacitors, brought the ratio only to 1.72 per volt while the frequency fell by a third, because the ring then worked nearer threshold. The ring was left without the resistor, so the gain is still open and the loop must be set for about 2.1 GHz/V (a lower ICODE) until it is resolved.

# No CK at the bottom of the window at the slow corner and -40 C

The vco bench at the slow corner with the temperature at -40 C measured
every band at VWH but none at VWL (0.684 V): CK made no edge in 80 ns. A
single run of band 0 at that point showed the ring itself oscillating at
about 137 MHz with CKP swinging from 0 to 0.70 V, while CK stayed at 0 V.
ckgen's cross-coupled shifter has low-threshold NMOS inputs of 4 um against
its PMOS pull-ups, and with 0.69 V of gate drive at ss and -40 C they cannot
flip it. The same corner at 105 C measured 394 MHz in band 0 at VWL, and tt
and fast measured both ends at both temperatures. Not fixed yet: ckgen needs
inputs that switch with 0.68 V of swing at the cold slow corner (wider or
stacked input devices, or a shifter whose pull-ups are cut off by the
opposite phase), and the rows vco_low, vco_high and band_overlap stay in
signoff/pending until the bench measures every band end at every corner.

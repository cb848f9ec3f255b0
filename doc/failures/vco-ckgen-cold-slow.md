# No CK at the bottom of the window at the slow corner and -40 C

The vco bench at the slow corner with the temperature at -40 C measured
every band at VWH but none at VWL (0.684 V): CK made no edge in 80 ns. A
single run of band 0 at that point showed the ring itself oscillating at
about 137 MHz with CKP swinging from 0 to 0.70 V, while CK stayed at 0 V.
ckgen's cross-coupled shifter has low-threshold NMOS inputs of 4 um against
its PMOS pull-ups, and with 0.69 V of gate drive at ss and -40 C they cannot
flip it. The same corner at 105 C measured 394 MHz in band 0 at VWL, and tt
and fast measured both ends at both temperatures.

At 0.684 V of gate drive a low-threshold NMOS of the kit carries only about
1 uA per micron at ss and -40 C, so no ratio of NMOS inputs against pull-ups
on VDD switches reliably there. ckgen now compares CKP with CKN in PMOS pairs
fed from a tail current. The low phase turns its input fully on whatever VREG
is, and the other input, at VREG, is cut off by the tail's source voltage.
The ckgen bench now counts every edge of CK and CKB at 100 MHz with VREG at
0.40 VDD at every corner and both temperature ends. The vco bench at the slow
corner and -40 C measured every band at VWL, from 134.9 MHz in band 0 down to
65.0 MHz in band 15, with 2024.6 MHz at the top and an overlap of 99.5
percent.

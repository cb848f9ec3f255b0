# Loop gain spread over the ring's load range

With the quieter amplifier the gate-dominant compensation could not serve both ends of the load. The loop crosses over at the amplifier's unity-gain frequency into the gate capacitance times gm R of the pass device and its load. A 700 Ohm resistor gives gm R near 15. The ring at 3 mA gives about 3, because its current grows as VREG to the power 3.2 and its incremental resistance is only about 100 Ohm (a 10 mV modulation of VREG at 25 MHz with the ring running at 1 GHz gave 313 Ohm at 0.98 mA). With the bias block's current the crossover at fast was also 2.4 times that at slow.

Three attempts failed. With 21.6 pF of compensation and an 80 Ohm zero resistor, the 3 mA ring gave 16.5 MHz of bandwidth at slow while 700 Ohm already peaked by 3.2 to 4.1 dB at fast. Replacing most of that capacitance by a pass device of eight units (7680 um) left 9 degrees of phase margin at fast. A pass device of 2 um length (3840 to 5760 um) left 13 to 22 degrees.

A series network of 395 Ohm and 36 pF from VREG to ground fixed it. Above a few MHz it holds the output resistance near 400 Ohm, so gm R stays low at light load and the output pole stays far above crossover, while a heavy ring, whose resistance is lower anyway, hardly sees it. With 14 pF of compensation and an 83 Ohm zero resistor the bench gives at least 29.7 MHz of bandwidth at the window centre and top, and at most 1.9 dB of peaking over the resistive and ring loads from 0.3 to 3 mA, at every corner and temperature end, and at most 3.1 dB with a 0.1 mA ring at the window bottom. The ring itself on the regulator, at 0.72 to 1.48 GHz, leaves 1.6 to 2.4 mV of ripple on VREG, so no plain decoupling capacitor is needed. The runs were scratch ngspice sweeps of the regulator with these loads at tt, slow, fast, slow at -40 C and fast at 105 C, then `signoff sim signoff/towrel.toml ldo` at the same points.

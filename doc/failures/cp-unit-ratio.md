# Charge pump current 18 percent high

The first typical-corner run of the cp testbench gave 39 uA of up and down current at code 4 instead of 33 uA, and every code step was 4.87 uA instead of 4.125 uA.
The PMOS that copies the 10 uA from IBN into the NMOS unit diode was sized by width ratio alone (3.3 um against the 8 um diode), but at these narrow widths the kit model gives a ratio of 0.487 rather than 0.4125.
The copy device was resized to 2.7 um, which gives 33.2 uA at the typical corner, 32.3 uA at the slow corner and 34.6 uA at the fast corner.
The ratio should be rebuilt from identical fingers once the layout sets the unit device.

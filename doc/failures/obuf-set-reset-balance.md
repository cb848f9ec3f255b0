# obuf: the reset path was longer than the set path

The first design set and reset a latch of two NOR gates from the edge pulses S and R, and drove CLKOUT from the latch node QB through three inverters.
A latch node falls straight from its own pulse, but it rises only after the other node has fallen, through the two series PMOS of its NOR.
CLKOUT's fall therefore waited for that slow rise of QB, and the duty cycle was 57.3 percent at tt and 63.1 percent at ss, 1.71 V and 105 C.
These figures come from scratch runs at 1 GHz, with ideal clocks fed through the kit drivers and inverters sized like ckgen's drivers, and a 50 fF route and 1 pF of load.

The second design drove the predriver's input from both latch nodes through two inverters in parallel, one of them behind an extra inverter, in the way that ckgen merges its phases.
The two paths were a NOR delay and an inverter delay apart, which is longer than an edge of the merged node.
The node therefore followed whichever pair of devices was stronger, instead of settling between them.
At ss and -40 C the NMOS pair won on both edges, and the duty cycle fell to 42.3 percent.

The fix takes latch regeneration out of both paths.
The node G is pulled down by S through XMS into the output of S's own inverter, and pulled up by R's inverter through XMR, while a weak keeper holds it between the pulses.
Each edge of G then comes one inverter after its pulse.
The remaining difference between the PMOS and NMOS edges along the two paths was balanced with the ratio of XD1 and the widths of XMS and XMR.
In the same scratch runs, tt, ss at 105 C and at -40 C, and ff at -40 C then came within 0.6 percentage points of 50 percent.

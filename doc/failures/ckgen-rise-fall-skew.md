# ckgen: rise and fall of the shifter showed up as CK to CKB skew

With the level shifter followed by inverter chains and weak cross-coupled inverters, scratch runs of the ckgen testbench at tt gave 12 to 18 ps of skew between CK rising and CKB falling.
Each shifter node falls through its input device but rises only after the other node has fallen, so every output took its rising edge from a fast path and its falling edge from a slow one.
Symmetry between the two halves does not remove this, because the testbench compares a rising CK with a falling CKB.
Each merged phase is now driven by two inverters, one from its own shifter node and one through an extra inverter from the other node, so both edges average the fast and slow paths.
Two latches of cross-coupled inverters pull the merged phases and the predriver outputs into step.
A 20 percent change in the output drivers' PMOS width still moved the skew by 8 ps, so the predriver was given the same fanout and P to N ratio as the driver, after which the skew moved by about 1 ps over P to N ratios from 1.7 to 2.4.
The testbench at tt now prints ckgen.skew_ps = 1.233.

# ckgen: stimulus driver does not toggle at VREG 0.72 V

The testbench first fed CKP and CKN at VREG 0.72 V through the kit inverter driver of the stimulus file.
In a scratch run at tt its middle node swung only between 0.2 and 0.5 V, and CKP stayed near ground, because the kit's standard PMOS carries under 2 uA per micron at 0.72 V.
The low-end case now uses a copy of that driver with the same widths on low-threshold devices, which stands in for the ring's output stage.
At the slow corner (ss, 1.71 V, 105 C) even this copy reaches only about 0.5 V of the 0.72 V swing at 0.6 GHz, so the shifter does not switch and the low-end figures are not printed.
In a scratch run at the slow corner with full-swing inputs at 0.25 GHz, ckgen switched at VREG 0.72 V with 3.9 ps of skew and a delay of 1.19 ns, and at VREG 0.85 V and 0.6 GHz it gave 3.7 ps of skew.

# Band plate bias loaded the ring

Each band unit parks its capacitor plates at VREG through a PMOS when the unit is off, so that the open NMOS switch never sees its source swing below ground. A first version made that PMOS long (0.42/4 um, then 0.42/20 um) to give it a high resistance. In direct ngspice runs at tt the ring with every unit off ran at 585 to 680 MHz instead of the 920 MHz of the same ring without units, because the inverted channel of the long PMOS put tens of femtofarads on the plate and so nearly connected the off capacitor. The pull-ups are now minimum-size sky130_fd_pr__pfet_01v8 devices, whose channel adds little charge and whose resistance is still far above the capacitor's 10 kOhm reactance at 1 GHz. With 15 coarse and 3 quarter units off, band 0 now loses 7 percent against the ring without units.

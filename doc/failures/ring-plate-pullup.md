# ring: open band units still loaded the ring

A band unit that is switched out parks its two capacitor plates at VREG.
The first pull-up, a minimum PMOS with its body on VDD, conducts more at the fast corner and 105 C.
In direct ngspice runs at VPRESET there, with the bank resized, the quarter step at band 0 was 1.18 percent and the carry into band 1 was 2.34 percent, against 1.47 and 1.01 percent in a diagnostic run with an ideal 200 kOhm resistor in its place, because the half-open plate still tied the capacitor to VREG at the ring's frequency.
Plain resistors failed the other way.
With 68 kOhm (res_xhigh_po) or 47 kOhm (res_high_po), one phase of the ring stalled while the other ran at VREG = 0.72 V (tt, -40 C), and even with 270 kOhm band 0 did not start within 150 ns at VREG = 0.684 V (slow, -40 C).
Below 300 MHz the plates' corner frequency came close to the ring's, so every open unit became a lossy load on a ring that runs near threshold there.
The pull-up is now the minimum PMOS in series with a 47 kOhm res_high_po.
The PMOS is nearly off at low VREG, where the ring is slow, and the resistor bounds the plate's conductance where the PMOS is on.
Both low-VREG cases then ran cleanly with full swing (periods of 8.10 and 2.92 ns), and the ring bench still sees a code change settle to 0.1 percent within 2.6 ns at every corner.

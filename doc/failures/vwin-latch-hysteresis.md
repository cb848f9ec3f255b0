# vwin: the hold latch gave the comparator 18 mV of hysteresis

The first vwin held each decision in a NAND set-reset latch driven straight from the StrongARM's output nodes XP and XN.
A scratch run of one comparator at tt, with one input held at 1.386 V (VWH at 1.8 V) and the other ramped from 30 mV below it to 30 mV above and back at 1 mV a cycle, tripped 18.0 mV above the reference on the way up and 17.0 mV below it on the way down.
A NAND input loads its node by the state of the other input, so the held state gave XP and XN different loads at every decision, and the regeneration favoured the side that had won before.
Each of XP and XN now drives one minimum inverter, whose input stands in the same state on both sides at every decision, and a NOR latch holds the result.
The same ramp then tripped 0.04 mV above and 0.07 mV below the reference.

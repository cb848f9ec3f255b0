# bias: systematic offset of the reference amplifier

After the headroom fix the tt run of the bias bench printed bias.ibcp_ua = 9.71, and a probe showed the follower source 9 mV below the 0.271 V tap.
The single-stage amplifier has little gain at 2 uA a side, and its diode node (LD) sat well below its output (VG), so the mismatch in drain voltage appeared as input offset.
Loads of l=8 overshot to +11 mV, and l=4 brings LD within 50 mV of VG and the offset to -4 mV, which is nearly the same at all three corners.
The remaining offset is absorbed by the length of the reference resistors (l=55.55), and the tt run now prints 10.00 uA.

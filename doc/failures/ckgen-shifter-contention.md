# ckgen: level shifter did not flip at VREG 0.72 V

The first cross-coupled level shifter had 3 um low-threshold input devices against 0.6 um pull-ups of minimum length.
In a scratch run of the ckgen testbench at tt with VREG at 0.72 V and 0.6 GHz, the shifter node that should have fallen stopped at 0.78 V and CK never toggled.
At 0.72 V of gate drive a low-threshold NMOS carries only about 14 uA per micron, so the fully on pull-up won the contention.
The pull-ups were cut to 0.42 um and the input devices raised to 4 um, which keeps the input load near 6.5 fF.
Source followers from the opposite phase were added on both shifter nodes, so the slow rising edge now starts with the fast falling one.
The testbench at tt now gives ckgen.skew_lo_ps = 0.714 at VREG 0.72 V.

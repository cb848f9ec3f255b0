# vwin: kickback through a single RC section

With one isolating section of 200 kOhm and 1 pF on every comparator input, a scratch copy of the vwin bench at tt put 72, 147 and 219 uV peak to peak on VCTRL at VWL, VPRESET and VWH, against the specification's 0.1 mV.
The input pair of 8 um2 takes about 50 fC from its gate node at each evaluation, as its channel forms, so the gate node swings about 50 mV and the resistor returns a 50 MHz current of about a hundred nanoamperes to C2.
A second section of 200 kOhm and 0.5 pF between VCTRL and the gate section smooths that current once more.
The same copy then gave 2.6, 4.0 and 6.4 uV at tt, and the bench gives at most 14 uV, at the fast corner and -40 C.

# Supply ripple through the error amplifier's input pair

The first regulator, with a standard-threshold mirror of 10 um by 1 um, rejected only 42 dB from 10 kHz to 1 MHz at the slow corner and full dropout, although its loop gain was 55 dB at low frequency and 38 dB at 1 MHz. The flat rejection showed a static offset that moved with VDD, not a lack of loop gain. Both drains of the NMOS input pair follow VDD, because the mirror and the pass gate are referenced to it. The diode side (D1) sat only 0.27 V above the tail, so XN1 had more than twice the output conductance of XN2, and the difference turned each volt of ripple into about 8 mV of input offset. A low-threshold mirror raised D1 by about 0.2 V and matched the two conductances more closely. At the slow corner the rejection at 1 MHz rose to 48.8 dB, and to 59 dB at low frequency. The runs were ngspice checks of the amplifier, pass device and ring load on a scratch copy, before the bench existed.

# Pass gate headroom at the top of the window

With a standard-threshold pass device (1280 um by 0.5 um) the regulator lost its loop gain at the slow corner when VCTRL was 1.317 V. The gate had to fall to 0.71 V to carry 1.9 mA, while the tail of the NMOS pair sat at 0.55 V, so XN2 left saturation and the PSRR at 1 MHz was 24 dB. The threshold of the standard PMOS at long channel length is close to 1 V in these models. The pass device was changed to two low-threshold PMOS of 960 um by 1 um, which hold the gate near 1.1 V at the same current, and its length keeps the output conductance low enough for the rejection budget. The runs were ngspice checks on a scratch copy at the slow corner.

# bddr: top speed 1.4 GHz at ss and -40 C

With a 0.6 um pull-up in the ratioed logic stage, the bench passed at the slow corner (ss, 1.71 V, 105 C) up to 1.8 GHz but only to 1.4 GHz at ss, 1.71 V and -40 C (scratch run of the bench with the temperature changed).
At the cold end the PMOS threshold is highest, so the logic node rose too slowly through the weak pull-up when the other register or MC turned the stack off, and the rising edge of the register clock found it short of the precharge stage's threshold.
The same slow rise also set the setup time of MC.
The pull-up was widened to 1.0 um, which gives 2.0 GHz at ss -40 C and at the slow corner and raises mc_late at ss -40 C from 673 ps to 720 ps.
The ratioed low level stays at 0.09 V at ff, 1.89 V and -40 C and at 0.13 V at ss, well under the threshold of the precharge stage.

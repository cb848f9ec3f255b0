# Up and down mismatch at the slow corner from the replica switches

At the slow corner the cp testbench printed cp.mismatch_pct = 1.62, nearly constant over VCTRL and code, against 0.33 at the typical corner.
The replica branch used single-finger switches (0.5 um PMOS, 0.42 um NMOS) while the pump switches were single devices eight times as wide, so the two did not have the same drop at the same current density and the down node of the pump sat about 25 mV above that of the replica.
The pump switches were redrawn as eight fingers of the replica's width, which gave 1.34 percent at the slow corner and 0.002 percent at the typical corner.
The fast corner then printed 1.71 percent with the opposite sign, so a residual offset between the pump and its replica remains, probably from the finger count of the current sources (four fingers against one), and it is still inside the 2 percent budget.
Trying low-threshold NMOS switches changed the slow-corner figure by less than 0.02 percent and was not kept.

# pfd: keeper held the precharge node low

With the keeper on node X drawn at l=0.5, the tt run of the pfd bench showed UP and DN stuck low after the first reset.
Node X rose to only 0.51 V when the clock fell, because the keeper's NMOS out-pulled the two series PMOS of the precharge path.
The keeper was lengthened to l=1.5 (its gate sits on the non-critical node XB, so the length costs no speed), and X now precharges fully.
The keeper on N stays at l=0.3, since its gate loads Q inside the reset loop.

# vwin bench: mismatch runs carried the kickback pairs

The first bench held three extra comparator pairs on loop filters at VWL, VPRESET and VWH for the kickback, beside the two pairs ramped for the trip points.
Only the nominal run needs them, but a `.if` on MC_MM_SWITCH in the deck stopped ngspice on the kit's own parameters ("Undefined parameter [rrdl]"), whatever the condition.
With the extra pairs held unclocked, a mismatch run at tt took 58.5 CPU seconds against 26.1 without them.
The two ramped pairs now sit on the loop filter and are ramped by a constant pump current, so the same pairs give the kickback at both window edges in the nominal run.
A third pair at VPRESET, run once in a scratch copy, read between the two edges at tt (4.0 uV) and at fast and -40 C (9.6 uV), so it was left out.
A mismatch run now takes about 35 CPU seconds.

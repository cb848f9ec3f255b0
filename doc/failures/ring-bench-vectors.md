# Ring bench lost its band results between transients

The first sign-off run of the ring bench at tt stopped on "argument out of range for divide" and printed no figure, and a reduced copy run directly in ngspice printed no per-band figures and an overlap of 1e9 percent. Each `tran` opens a plot of its own, so a vector made by `let` after a transient belonged to that plot and vanished with `destroy`. In addition, `vector(n)` in ngspice returns the ramp 0 to n-1 rather than zeros, and an index written as `$k+1` inside brackets is not evaluated as a sum. The bench now creates every result vector once in the const plot as `0*vector(n)`, writes into it only by index, and forms the next band's index with `let` before use.

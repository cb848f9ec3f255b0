# bddr: testbench loop ran without end

The first signoff run of the bddr testbench at tt did not finish within ten minutes and had to be stopped.
Loop counters had been stepped with `set mode = $mode + 1`, which in ngspice stores the text rather than the sum, so the modulus and frequency loops never advanced and the same transient was repeated.
An unsupported vector literal for the frequency list added errors on top.
The counters are now stepped through a vector (`let next = $mode + 1` then `set mode = $&next`), the lists are made with `compose`, and the bench finishes in about 40 s a corner.

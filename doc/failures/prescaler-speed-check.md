# prescaler: speed sweep rejected correct division

The first speed sweep of the prescaler bench stopped at 1.8 GHz at tt, and a later tt run at 105 C failed divide-by-2 at 1 GHz and printed no fmax.
Scratch runs of the same cases showed every PCK period within 0.3 percent of its modulus, so the bench and not the prescaler had failed.
Two checks were wrong.
The sum of the six checked periods had to match the modulus within 5 ps, but three input periods after a cold start the first period at 2 GHz was still 756 ps against 750 ps, and the counters' state-dependent load moves each PCK edge by up to 3 ps.
The edge count was also taken as the mean of a 0/1 vector times its length, which can come out just under the whole number, so a full count of 7 failed the test for fewer than 7.
The sum check was dropped, and each period is now judged within a quarter input period of its modulus after four input periods, since a missing or extra input period moves it by half a period or more.
Every count is rounded to the nearest whole number.
After the fix the sweep reached 2.0 GHz at the slow corner and 2.4 GHz or more at tt and fast, at both temperature ends.

# Counters testbench: comparison operators read as file redirection

In the first tt runs of the counters bench, counters.mc_count_s9 came out as 17.6 and a stray file named vth appeared in the run folder. The control line `let hi = e > vth` was parsed by ngspice as `let hi = e` with its output sent to a file, because `>` and `<` are redirection in the control language. Every comparison in the bench now uses the operators gt, lt, ge, le, eq and ne, and the logical ones and and or. The next tt run counted 9 high periods for S = 9 and left no file behind.

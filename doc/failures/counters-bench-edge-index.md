# Counters testbench: PCK edge table shorter than the run

A tt run of the counters bench printed counters.pck_to_mc_ps = 2580 and counters.pck_to_tc_ps = 3128, with ngspice warning that a vector index of 25 was cut to 23. The table of PCK edge times held two entries fewer than the periods simulated, so an MC or TC edge in the last periods was referred to a wrong PCK edge. The table now holds one entry for every period of the run, and the next tt run gave 122 ps and 133 ps. The same run was also flagged by signoff because the edge loops measured until a measure failed. The number of TC and MC edges is now counted from the samples first, so no measure can fail.

# ckgen: testbench stand-in and start-up edges

The first ring stand-in in the testbench used the ring stage's devices at a fifth of their width.
With mismatch at the slow corner its own phases had a duty cycle of 47.6 to 52.5 percent at their crossing (sigma 1.4 percent), which the block then carried into its output.
The stand-in now has the ring stage's full widths and a node load of 90 fF, which gives the ring's 1 GHz edges within about 10 ps (129 and 103 ps at tt against the ring's 135 and 111 ps), and the crossing spread fell to sigma 0.46 percent.

At 3.5 GHz the count of edges first started at the first CK rise past 2 ns.
A 30 ps runt at 2.67 ns during the start-up at tt passed the count and gave a duty cycle of 10.5 percent and 13 ps of skew.
The high-end window now starts past 6 ns.

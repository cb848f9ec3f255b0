# pfd: reset width twice the target

The first version of the pfd (four inverters of l=0.3 in the reset delay and the output pair taken from the evaluating node) gave a reset pulse of 766 ps at tt.
The evaluating node carried the keeper, the reset tap and both output paths, so its edges took about 150 ps, and the delay chain alone took 290 ps.
The output pair was moved behind a larger inverter (Q), the keepers were made small or moved to non-critical gates, and the delay was cut to two minimum inverters.
The reset pulse is now about 350 ps at tt, and most of it comes from the flop and the two nands, which any reset loop has.

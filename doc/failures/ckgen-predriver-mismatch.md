# ckgen: predriver mismatch took most of the skew budget

With 0.9 um predrivers and 3 um drivers, ten mismatch samples of the testbench at the slow corner gave 1.3 to 8.6 ps of skew (sigma 2.4 ps), over the 8 ps budget.
With 1.2 um predrivers, scratch runs that switched mismatch off in parts of the block, through a local MC_MM_SWITCH in each part, gave a skew sigma of 1.56 ps from the predrivers, latch and drivers, 0.57 ps from the interpolation stage and none from the comparators.
Doubling the predrivers alone brought that part to 0.68 ps but left a 14 ps offset, since the predriver and driver no longer cancelled each other's rise and fall offsets.
The predriver is now 2.4 um and the driver 5 um, sized together for that cancellation.
The ten samples at slow now give 0.47 to 3.27 ps (sigma 0.89 ps), at 1.26 mW at tt.
The comparators still set the largest part of the duty cycle spread (48.0 to 52.5 percent over the same samples), and doubling their devices cut its sigma only from 1.3 to 0.9 percent.

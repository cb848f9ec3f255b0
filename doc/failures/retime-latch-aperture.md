# retime: the first ring-edge latch resolved slowly on ckgen's clocks

With CK and CKB from ckgen and the ring (benches/divider_ring.spice) at slow and -40 C, divider_count missed once: the first FB interval at S = 10 after the change from S = 9 was 191 ps longer than 20 of the measured CK periods.
Q1 rose 165 ps before the CK rise that closes latch A, by the bench's margin well clear of the 100 ps of retime_margin, but the latch's output YA had only fallen to about 0.56 V when the clock edge closed it.
The latch sat near its trip point and resolved after some hundreds of picoseconds, and how long it took changed from one reference cycle to the next.
FB rose 459 ps after the ring edge in that cycle and 650 ps after it in the next, against about 204 ps at S = 2, where Q1 changed 280 ps before the edge.
At S = 9, with Q1 165 to 176 ps before the edge, FB rose 288 ps after it, so the latch was slow there too.
The stand-in clocks of benches/divider.spice gave no miss at the same corner, with Q1 at least 112 ps before an edge, but that deck's FB edges were not examined one by one.
At 1 GHz, slow and -40 C, Q1 changed about 335 ps after a ring edge (178 ps of bddr's CK to PCK delay and 157 ps of the PCK flop and Q1's inverter), which left 165 ps to the next one, and the latch's input gates (0.5 um) and storage inverter (NMOS 0.5 um) took about 150 ps from Q1 to YA.

Attempts, each in scratch runs of the ring deck at slow and -40 C with the figures of every FB edge in the run:

1. Input gates of both latches 1 um and their storage inverters 2 um and 1 um. The latches followed Q1 faster, but the added load delayed Q1 by about 25 ps, so it changed 146 ps before the edge at S = 9, and FB still rose 306 to 310 ps after the ring edge there. Not met.
2. As 1, with Q1's inverter also doubled (2 um and 1 um). Q1 came back to 149 to 181 ps before the edge, and every FB edge of the run, rising or falling, at S = 2, 9 and 10, came 177 to 183 ps after its ring edge. divider_count gave 0 and the FB intervals were within 2.8 ps of N measured periods. Kept.

The margin that the bench prints is unchanged by the fix (148.8 ps at S = 10 in the second attempt against 152.9 ps before), because it times Q1 against the ring edges and not the latch's response. The fix shows in FB's delay, which no longer depends on the cycle.

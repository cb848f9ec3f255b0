# retime: the first ring-edge latch resolved slowly on ckgen's clocks

With CK and CKB from ckgen and the ring (benches/divider_ring.spice) at slow and -40 C, divider_count missed once: the first FB interval at S = 10 after the change from S = 9 was 191 ps longer than 20 of the measured CK periods.
Q1 rose 165 ps before the CK rise that closes latch A, by the bench's margin well clear of the 100 ps of retime_margin, but the latch's output YA had only fallen to about 0.56 V when the clock edge closed it.
The latch sat near its trip point and resolved after some hundreds of picoseconds, and how long it took changed from one reference cycle to the next.
FB rose 459 ps after the ring edge in that cycle and 650 ps after it in the next, against about 204 ps at S = 2, where Q1 changed 280 ps before the edge.
At S = 9, with Q1 165 to 176 ps before the edge, FB rose 288 ps after it, so the latch was slow there too.
The stand-in clocks of benches/divider.spice gave no miss at the same corner, with Q1 at least 112 ps before an edge, but that deck's FB edges were not examined one by one.
At 1 GHz, slow and -40 C, Q1 changed about 335 ps after a ring edge (178 ps of bddr's CK to PCK delay and 157 ps of the PCK flop and Q1's inverter), which left 165 ps to the next one, and the latch's input gates (0.5 um) and storage inverter (NMOS 0.5 um) took about 150 ps from Q1 to YA.

Attempts, each in scratch runs at slow and -40 C with the delay of every FB edge of the run from its ring edge:

1. Input gates of both latches 1 um and their storage inverters 2 um and 1 um. The latches followed Q1 faster, but the added load delayed Q1 by about 25 ps, so it changed 146 ps before the edge at S = 9, and FB still rose 306 to 310 ps after the ring edge there. Not met.
2. As 1, with Q1's inverter also doubled (2 um and 1 um). Q1 came back to 149 to 181 ps before the edge, and every FB edge of the ring deck's run, rising or falling, at S = 2, 9 and 10, came 177 to 183 ps after its ring edge, with the FB intervals within 2.8 ps of N measured periods. In `signoff sim signoff/towrel.toml divider --corner slow` on commit b3179f7, however, the stand-in clocks at -40 C put Q1's fall 108.5 ps before the CK rise at S = 10, and the first interval after the change from S = 9 was 28 ps longer than 20 CK periods (divider_count 1). Not met.
3. As 2, with the flop's output stage doubled (PMOS 3 um, NMOS 1.68 um) and Q1's inverter at 3 um and 1.5 um. On the stand-in clocks at -40 C the margin was 111 ps, set by Q1's fall, and FB's rise came 216 ps after the ring edge at S = 2 and 222 ps at S = 10. Met by the rows, but not kept, since FB still moved with Q1's arrival.
4. TC inverted ahead of the flop and Q1's inverter removed, so that the flop's output drives the latches, with the output stage of 3. Q1's fall moved to 194 ps before the edge, but its rise, which takes the flop's two slower stages, to 133 ps, and FB's rise came 216 to 230 ps after the ring edge. Not kept.
5. As 4, with the flop's evaluate stage at 2.5 um and its output PMOS at 4 um. On the stand-in clocks the margin was 150.5 ps at -40 C (FB's rise 216 to 219 ps after the edge) and 184 ps at fast and -40 C, and on the ring's clocks at -40 C it was 192 ps, with every FB edge 177 to 183 ps after its ring edge. Kept (commit 920b896).

The margin that the bench prints did not show the fault, because it times Q1 against the ring edges and not the latch's response, and Q1 146 ps before the edge still gave a slow latch in attempt 1. The fix shows in FB's delay, which no longer depends on the cycle, and in a margin about 40 ps larger at slow and -40 C.

# Program counter: a five-stage Johnson ring cannot start by itself

The first design of program was a five-stage Johnson ring of inverting TSPC flip-flops with TC decoded from two adjacent stages. A state-space check of all 32 start states showed that the plain ring has parasitic cycles besides the wanted ten-state one, and no single NAND or NOR placed in front of one stage, nor any pair of them, removes them all. Only a three-input majority or multiplexer function did, which needs inverters in the TSPC input stage. The counter was changed to a toggle flip-flop beside a three-flip-flop divide-by-five with two embedded NANDs, which by the coprime lengths counts ten states and enters its cycle from any state after one clock. TC comes from a fifth flip-flop with an embedded NOR3, so it cannot glitch. The counters bench at tt confirms it: from the all-zero start and seventeen pseudo-random starts, the first regular TC arrives by PCK edge 10 and every cycle after it is right.

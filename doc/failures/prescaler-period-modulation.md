# prescaler: period modulation with mismatch at the slow corner

Ten mismatch samples of the prescaler bench at the slow corner (signoff sim with ten samples) gave a divide-by-1.5 period modulation of 5.5 to 54.5 ps, four of them over the specification's 20 ps.
Without mismatch the same bench gives 1.0 to 1.4 ps at every corner and both temperature ends.
The bench also prints the skew of CKB's rising edge from half a period after CK's, and in every sample the modulation was twice that skew (1.3 to 27.6 ps) within 5 ps.
The phase stand-in, built from the ring's devices, added at most 3.9 ps of the same skew between CKP and CKN.
bddr's own mismatch therefore adds little, and the modulation comes from the spacing of ckgen's rising edges, which is its duty cycle.
ckgen's testbench reports this spread as duty cycle, while its skew figure compares CK's rise with CKB's fall and stays small.
A divide-by-1.5 output takes alternate edges from CK and CKB, so no change inside bddr can remove this.
The row stays unmet until ckgen's rising edges are matched to a few picoseconds with mismatch.

* ================================================================
* ckgen.spice  ring phases to matched full-swing clocks
* ================================================================

.subckt ckgen CKP CKN CK CKB VDD VSS

* ----------------------------------------------------------------
* comparators
* ----------------------------------------------------------------
* The low phase turns its comparator input fully on whatever VREG is, so the
* comparators switch at the crossing of CKP and CKN down to 0.68 V of swing,
* where NMOS inputs at VREG sit below threshold.

* tail reference
XPR  BIAS BIAS VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ diode, about 25 uA
XRR  BIAS VSS  VSS       sky130_fd_pr__res_high_po   w=0.35 l=17                                      $ 18 kOhm

* PB, low while CKP is high
XTP  SP   BIAS VDD  VDD  sky130_fd_pr__pfet_01v8     w=12  l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58 $ six times the diode, sets the 3.5 GHz edge
XIP1 PB   CKP  SP   SP   sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ low threshold keeps the tail out of triode at 1.71 V
XIP2 DP   CKN  SP   SP   sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP1 DP   DP   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58
XMP2 PB   DP   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58

* NB, low while CKN is high
XTN  SN   BIAS VDD  VDD  sky130_fd_pr__pfet_01v8     w=12  l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58
XIN1 NB   CKN  SN   SN   sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XIN2 DN   CKP  SN   SN   sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN1 DN   DN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58
XMN2 NB   DN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58

* mirror release
* A mirror diode that loses its current discharges slowly, so its output
* would rise late. The diode of the other comparator, which has just taken
* the current, pulls it down.
XXP  DP   DN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.3  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ sets the rise of PB against the fall of NB
XXN  DN   DP   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.3  ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------
* interpolation
* ----------------------------------------------------------------
* Each merged phase takes one edge from its own comparator and the other
* through an inverter from the opposite one, so a rise and a fall of the
* comparators meet in every edge.

* delayed copies
XDP  PB  PD  VDD VSS ckgen_inv wn=0.42 wp=1.26
XDN  NB  ND  VDD VSS ckgen_inv wn=0.42 wp=1.26

* merged phases
XJP1 PB  P1  VDD VSS ckgen_inv wn=0.75 wp=2.25  $ direct path, weighted for the extra stage
XJP2 ND  P1  VDD VSS ckgen_inv wn=0.42 wp=1.26
XJN1 NB  N1  VDD VSS ckgen_inv wn=0.75 wp=2.25
XJN2 PD  N1  VDD VSS ckgen_inv wn=0.42 wp=1.26

* first alignment latch
XLP1 P1  N1  VDD VSS ckgen_inv wn=0.42 wp=1.26  $ weak, so half-swing comparator outputs still flip it at 3.5 GHz
XLN1 N1  P1  VDD VSS ckgen_inv wn=0.42 wp=1.26

* ----------------------------------------------------------------
* drivers
* ----------------------------------------------------------------
* The predriver and driver are sized together, so that their rise and fall
* offsets cancel at both temperature ends.
XBP  P1  P2  VDD VSS ckgen_inv wn=2.4  wp=7.2   $ wide for matching, predriver mismatch dominates the skew
XBN  N1  N2  VDD VSS ckgen_inv wn=2.4  wp=7.2

* second alignment latch
* A latch slows the rise it resists with its NMOS and the fall it resists
* with its PMOS. Five to one makes the two about equal.
XLP2 P2  N2  VDD VSS ckgen_inv wn=1.2  wp=6
XLN2 N2  P2  VDD VSS ckgen_inv wn=1.2  wp=6

* output drivers
XOP  P2  CK  VDD VSS ckgen_inv wn=5    wp=15    $ 35 fF, three to one for equal rise and fall
XON  N2  CKB VDD VSS ckgen_inv wn=5    wp=15

* wire loads
Cw_ckp CKP VSS 1f
Cw_ckn CKN VSS 1f
Cw_pb  PB  VSS 1f
Cw_nb  NB  VSS 1f
Cw_pd  PD  VSS 1f
Cw_nd  ND  VSS 1f
Cw_p1  P1  VSS 1f
Cw_n1  N1  VSS 1f
Cw_p2  P2  VSS 1f
Cw_n2  N2  VSS 1f

.ends ckgen

* static inverter
.subckt ckgen_inv IN OUT VDD VSS wn=0.42 wp=1.26
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ckgen_inv

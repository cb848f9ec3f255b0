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
* Mismatch in these devices sets most of the spacing of CK's and CKB's
* rising edges, so the inputs are standard-threshold devices, which match
* nearly twice as well as low-threshold ones of the same gate area.

* tail reference
XPR  BIAS BIAS VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode, about 25 uA
XRR  BIAS VSS  VSS       sky130_fd_pr__res_high_po   w=0.35 l=17                                       $ 18 kOhm

* PB, low while CKP is high
XTP  SP   BIAS VDD  VDD  sky130_fd_pr__pfet_01v8     w=24  l=0.5  ad=6.96  as=6.96  pd=48.58 ps=48.58 $ twelve times the diode, fast PB edges keep mismatch from turning into time
XIP1 PB   CKP  SP   SP   sky130_fd_pr__pfet_01v8     w=7   l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58 $ area sets the input load near 15 fF, minimum length leaves the tail headroom at 1.71 V
XIP2 DP   CKN  SP   SP   sky130_fd_pr__pfet_01v8     w=7   l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMP1 DP   DP   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.6  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ long for matching
XMP2 PB   DP   VSS  VSS  sky130_fd_pr__nfet_01v8     w=3   l=0.6  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 1.5 times the diode, sharpens the fall of PB

* NB, low while CKN is high
XTN  SN   BIAS VDD  VDD  sky130_fd_pr__pfet_01v8     w=24  l=0.5  ad=6.96  as=6.96  pd=48.58 ps=48.58
XIN1 NB   CKN  SN   SN   sky130_fd_pr__pfet_01v8     w=7   l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
XIN2 DN   CKP  SN   SN   sky130_fd_pr__pfet_01v8     w=7   l=0.15 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMN1 DN   DN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.6  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN2 NB   DN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=3   l=0.6  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ----------------------------------------------------------------
* interpolation
* ----------------------------------------------------------------
* Each merged phase takes one edge from its own comparator and the other
* through an inverter from the opposite one, so a rise and a fall of the
* comparators meet in every edge.

* delayed copies
XDP  PB  PD  VDD VSS ckgen_inv wn=1.26 wp=2.52  $ wide NMOS, its threshold mismatch on the slow PB edge moves CK
XDN  NB  ND  VDD VSS ckgen_inv wn=1.26 wp=2.52

* merged phases
XJP1 PB  P1  VDD VSS ckgen_inv wn=1.8  wp=3.6   $ direct path, weighted for the extra stage
XJP2 ND  P1  VDD VSS ckgen_inv wn=1.26 wp=2.52
XJN1 NB  N1  VDD VSS ckgen_inv wn=1.8  wp=3.6
XJN2 PD  N1  VDD VSS ckgen_inv wn=1.26 wp=2.52

* first alignment latch
XLP1 P1  N1  VDD VSS ckgen_inv wn=1.26 wp=2.52  $ weak, so half-swing comparator outputs still flip it at 3.5 GHz
XLN1 N1  P1  VDD VSS ckgen_inv wn=1.26 wp=2.52

* ----------------------------------------------------------------
* drivers
* ----------------------------------------------------------------
* The predriver and driver are sized together, so that their rise and fall
* offsets cancel at both temperature ends.
XBP  P1  P2  VDD VSS ckgen_inv wn=3.6  wp=9     $ wide for matching, 2.5 to 1 puts CK's rise on CKB's fall
XBN  N1  N2  VDD VSS ckgen_inv wn=3.6  wp=9

* second alignment latch
* A latch slows the rise it resists with its NMOS and the fall it resists
* with its PMOS. Five to one makes the two about equal.
XLP2 P2  N2  VDD VSS ckgen_inv wn=1.2  wp=6
XLN2 N2  P2  VDD VSS ckgen_inv wn=1.2  wp=6

* output drivers
XOP  P2  CK  VDD VSS ckgen_inv wn=5    wp=15    $ about 60 fF of divider, retimer, obuf and route, three to one for equal rise and fall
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
* The NMOS is a low-threshold device, whose mismatch at short length is
* about two thirds of the standard device's (15 against 24 mV at 0.84 um).
.subckt ckgen_inv IN OUT VDD VSS wn=0.42 wp=1.26
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ckgen_inv

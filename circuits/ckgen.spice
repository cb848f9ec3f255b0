* ================================================================
* ckgen.spice  ring phases to matched full-swing clocks
* ================================================================

.subckt ckgen CKP CKN CK CKB VDD VSS

* level shifter
* The followers give each node an early pull-up from the opposite phase, so the
* slow edge of the shifter starts with the fast one.
XNP PB  CKP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  $ beats the pull-up at VREG 0.72 V
XNN NB  CKN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
XPP PB  NB  VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ weak, keeps contention short
XPN NB  PB  VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XFP VDD CKN PB  VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ lifts PB toward VREG - VT
XFN VDD CKP NB  VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* delayed copies
XDP PB  PD  VDD VSS ckgen_inv wn=0.42 wp=0.84
XDN NB  ND  VDD VSS ckgen_inv wn=0.42 wp=0.84

* interpolation
* Each merged phase takes its fast edge from one shifter node and its slow edge
* from the other, so the rise and fall of the shifter average out.
XIP1 PB P1  VDD VSS ckgen_inv wn=0.75 wp=1.5  $ direct path, weighted for the extra stage
XIP2 ND P1  VDD VSS ckgen_inv wn=0.42 wp=0.84
XIN1 NB N1  VDD VSS ckgen_inv wn=0.75 wp=1.5
XIN2 PD N1  VDD VSS ckgen_inv wn=0.42 wp=0.84

* first alignment latch
XLP1 P1 N1  VDD VSS ckgen_inv wn=0.6  wp=1.2
XLN1 N1 P1  VDD VSS ckgen_inv wn=0.6  wp=1.2

* predriver
XBP P1  P2  VDD VSS ckgen_inv wn=0.9  wp=1.8  $ same fanout and ratio as the driver
XBN N1  N2  VDD VSS ckgen_inv wn=0.9  wp=1.8

* second alignment latch
XLP2 P2 N2  VDD VSS ckgen_inv wn=0.6  wp=1.2
XLN2 N2 P2  VDD VSS ckgen_inv wn=0.6  wp=1.2

* output drivers
XOP P2  CK  VDD VSS ckgen_inv wn=3    wp=6    $ 35 fF at fanout 3.5
XON N2  CKB VDD VSS ckgen_inv wn=3    wp=6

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
.subckt ckgen_inv IN OUT VDD VSS wn=0.42 wp=0.84
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ckgen_inv

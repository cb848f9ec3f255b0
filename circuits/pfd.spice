* ================================================================
* pfd.spice  tristate phase-frequency detector
* ================================================================

* ----------------------------------------------------------------
* inverter
* ----------------------------------------------------------------
.subckt pfd_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pfd_inv

* ----------------------------------------------------------------
* two-input nand
* ----------------------------------------------------------------
.subckt pfd_nand A B Y VDD VSS wn=0.84 wp=0.84
XPA Y   A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y   B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y   A MID VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn}           ps={2*(wn+0.29)}
.ends pfd_nand

* ----------------------------------------------------------------
* resettable edge flop, data tied high, with output pair
* ----------------------------------------------------------------
.subckt pfd_half CK RST QR OUT OUTB VDD VSS

* precharged node X
XP1  PX RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=0.84
XP2  X  CK  PX  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=0.84 ps=2.26
XN1  X  RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xkx1 X  XB  VDD VSS pfd_inv wn=0.42 wp=0.42 l=0.15
Xkx2 XB X   VDD VSS pfd_inv wn=0.42 wp=0.42 l=1.5  $ weak, loses to the precharge pair

* evaluating node N, low while the flop is set
XP3  N  X   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets the reset speed
XN2  N  CK  NS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=0.84
XN3  NS X   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=0.84 ps=2.26
Xkq1 N  Q   VDD VSS pfd_inv wn=0.84 wp=1.68 l=0.15 $ drives both output paths
Xkq2 Q  N   VDD VSS pfd_inv wn=0.42 wp=0.42 l=0.3  $ weak keeper
Xkr  N  QR  VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.15

* true and complementary outputs
* The complement path has a transmission gate where the true path has an
* inverter, so both outputs are two stages from Q and switch together.
Xm1  Q  M1  VDD VSS pfd_inv wn=0.42 wp=0.84 l=0.15
XTN  M2 VDD Q   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP  M2 VSS Q   VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ trimmed to the inverter delay
Xo1  M1 OUT  VDD VSS pfd_inv wn=0.84 wp=1.68 l=0.15 $ 5 fF switch gate plus wire
Xo2  M2 OUTB VDD VSS pfd_inv wn=0.84 wp=1.68 l=0.15
Xc1  OUT  OUTB VDD VSS pfd_inv wn=0.42 wp=0.42 l=0.15 $ weak cross pair
Xc2  OUTB OUT  VDD VSS pfd_inv wn=0.42 wp=0.42 l=0.15

Cw_x  X  VSS 0.5f
Cw_n  N  VSS 1f
Cw_q  Q  VSS 1f
Cw_m1 M1 VSS 0.5f
Cw_m2 M2 VSS 0.5f
.ends pfd_half

* ----------------------------------------------------------------
* pfd
* ----------------------------------------------------------------
.subckt pfd REF FB EN UP UPB DN DNB VDD VSS

Xup  REF RST QU UP UPB VDD VSS pfd_half
Xdn  FB  RST QD DN DNB VDD VSS pfd_half

* reset when both are set or EN is low
* Each flop feeds the nand from its own inverter (QR), because the nand's
* input load depends on the other input and would skew the lagging edge.
Xand QU QD A   VDD VSS pfd_nand wn=1.26 wp=0.84
Xd1  A  D1     VDD VSS pfd_inv  wn=0.42 wp=0.84 l=0.15 $ reset delay, no dead zone
Xd2  D1 D2     VDD VSS pfd_inv  wn=0.42 wp=0.84 l=0.15
Xrst D2 EN RST VDD VSS pfd_nand wn=1.68 wp=1.68        $ four gates and the long reset wire

Cw_ref REF VSS 2f
Cw_fb  FB  VSS 2f
Cw_en  EN  VSS 2f
Cw_qu  QU  VSS 2f
Cw_qd  QD  VSS 2f
Cw_a   A   VSS 1f
Cw_d1  D1  VSS 1f
Cw_d2  D2  VSS 1f
Cw_rst RST VSS 4f
Cw_up  UP  VSS 2f
Cw_upb UPB VSS 2f
Cw_dn  DN  VSS 2f
Cw_dnb DNB VSS 2f
.ends pfd

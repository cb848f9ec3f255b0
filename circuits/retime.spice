* ================================================================
* retime.spice  TC retimed at PCK, then on both ring edges
* ================================================================

* ---------------------------------------------------------------- PCK flop
* TSPC positive-edge flop, output QB is the inverted data. Its output
* drives both ring-edge latches, and the slower QB rise takes two stages
* after PCK, so the evaluate and output stages are wide.
.subckt retime_tspc D CLK QB VDD VSS
* precharged p stage
XP1 A1  D   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XP2 X   CLK A1  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN3 X   D   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* evaluate stage
XP4 Y   CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN5 Y   X   B2  VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast fall of Y keeps the QB dip small
XN6 B2  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* output stage
XP7 QB  Y   VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XN8 QB  Y   B3  VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN9 B3  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw_x  X  VSS 1f
Cw_y  Y  VSS 1f
Cw_qb QB VSS 1f
.ends retime_tspc

* ---------------------------------------------------------------- ring-edge latch
* Static latch, transparent while EN is high (ENB low), output Y is the
* inverted data. Clock gates are split so each latch loads EN and ENB alike.
* The input gates and the storage inverter are twice their first size.
* With ckgen's clocks at 1 GHz, ss and -40 C, the first sizes left the
* latch's output near half VDD when Q1 changed 150 to 180 ps before the
* closing edge, and FB's edge then moved by hundreds of picoseconds from
* one reference cycle to the next (doc/failures/retime-latch-aperture.md).
.subckt retime_latch D EN ENB Y VDD VSS
* input gate
XNI D   EN  X   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPI D   ENB X   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* storage inverter
XPS Y   X   VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ drives the mux and the output inverter
XNS Y   X   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* clocked feedback
XPF Z   Y   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds X only
XNF Z   Y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG Z   ENB X   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG Z   EN  X   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_x X VSS 1f
Cw_y Y VSS 1f
Cw_z Z VSS 1f
.ends retime_latch

* ---------------------------------------------------------------- retimer
.subckt retime CK CKB PCK TC FB VDD VSS

* PCK stage
* TC is inverted ahead of the flop rather than after it, so that no gate
* stands between PCK's edge and the latches.
XPT TCB TC  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ light load on program
XNT TCB TC  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xflop TCB PCK Q1 VDD VSS retime_tspc

* double-edge stage
* Latch A closes on the CK rise, latch B on the CKB rise, and the mux
* shows whichever latch is closed, so FB moves only on a ring edge.
Xlatcha Q1 CKB CK  YA VDD VSS retime_latch
Xlatchb Q1 CK  CKB YB VDD VSS retime_latch
XNMA YA CK  M   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPMA YA CKB M   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XNMB YB CKB M   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPMB YB CK  M   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* output
XPO FB  M   VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ PFD input and route
XNO FB  M   VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* wire loads
Cw_ck  CK  VSS 3f
Cw_ckb CKB VSS 3f
Cw_pck PCK VSS 2f
Cw_tc  TC  VSS 2f
Cw_tcb TCB VSS 1f
Cw_q1  Q1  VSS 2f
Cw_m   M   VSS 1f
Cw_fb  FB  VSS 3f
.ends retime

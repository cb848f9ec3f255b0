* ================================================================
* bddr.spice  balanced DDR divide-by-1.5/2 prescaler
* ================================================================

.subckt bddr CK CKB MC PCK VDD VSS

* ----------------------------------------------------------------
* state registers
* ----------------------------------------------------------------
* A is updated on the rising edge of CK and B on the rising edge of CKB,
* each to NOT(own AND (other OR MC)), so the two halves are identical.
XREGA A B MC CK  VDD VSS bddr_reg
XREGB B A MC CKB VDD VSS bddr_reg

* ----------------------------------------------------------------
* output merge
* ----------------------------------------------------------------
* A is passed while CK is low and B while CK is high. Each path carries
* a register that settled half a period earlier, so every PCK edge is
* timed by a clock edge and never by a register.
XPATHA A PCKB CKB CK  VDD VSS bddr_path
XPATHB B PCKB CK  CKB VDD VSS bddr_path

* output driver
XPO PCK PCKB VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ about 50 fF on PCK
XNO PCK PCKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the PMOS

.ends bddr

* ----------------------------------------------------------------
* register with embedded next-state logic
* ----------------------------------------------------------------
* Q takes NOT(Q AND (OTHER OR MC)) on the rising edge of CLK. The logic
* stage is ratioed (E-TSPC), the precharge and output stages are TSPC.
.subckt bddr_reg Q OTHER MC CLK VDD VSS

* logic stage
XP1  X  CLK   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ ratioed, X low 0.09 V at ff
XN1A X  OTHER M1  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.29  pd=4.58 ps=0    $ late inputs next to X
XN1B X  MC    M1  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.29  pd=4.58 ps=0
XN1C M1 Q     VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.29  as=0.58  pd=0    ps=4.58

* precharge stage
XP2  Y  CLK   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half a period to precharge
XN2A Y  X     M2  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.22  pd=3.58 ps=0    $ fast fall keeps the Q glitch small
XN2B M2 CLK   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22  as=0.435 pd=0    ps=3.58

* output stage
XP3  Q  Y     VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ both registers and one merge path
XN3A Q  CLK   M3  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.22  pd=3.58 ps=0
XN3B M3 Y     VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22  as=0.435 pd=0    ps=3.58

.ends bddr_reg

* ----------------------------------------------------------------
* merge path
* ----------------------------------------------------------------
* Clocked inverter, OUT = NOT D while EN is high. The clock devices sit
* next to OUT, so an edge of OUT follows the clock edge alone.
.subckt bddr_path D OUT EN ENB VDD VSS
XPD MP  D   VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.435 as=0.87  pd=0    ps=6.58
XPC OUT ENB MP  VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87  as=0.435 pd=6.58 ps=0    $ PCK fall, about as fast as its rise
XNC OUT EN  MN  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58  as=0.29  pd=4.58 ps=0    $ sets the PCK rising edge
XND MN  D   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29  as=0.58  pd=0    ps=4.58
.ends bddr_path

* ================================================================
* loads.spice  the top level's loads on the divider path
* ================================================================

* obuf input
* obuf is set by CK's rise and reset by CKB's and drives the PHY clock
* tree's 1 pF. Three stages at a fanout of about 3.4 leave a first stage
* of 6 and 14 um on each clock, which takes about 25 fF at tt, so each
* input is that stage with four times its own gate as its load.
.subckt obuf_input IN VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cnext OUT VSS 100f
.ends obuf_input

* routes as in the top level, obuf's inputs and the PFD on FB
.subckt top_loads CK CKB PCK FB VDD VSS
Cw_ck   CK  VSS 10f
Cw_ckb  CKB VSS 10f
Cw_pck  PCK VSS 5f
Cw_fb   FB  VSS 10f
XOBP    CK  VDD VSS obuf_input
XOBN    CKB VDD VSS obuf_input
Cpfd_fb FB  VSS 5f
.ends top_loads

* bddr's MC input
* Where bddr's MC comes from a driver, the swallow counter's own MC output
* carries this copy of bddr's MC input, so that its delay is timed at the
* load that it drives in the chip.
.subckt bddr_mc_load MC VSS
XN1 VSS MC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MC device of register A
XN2 VSS MC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MC device of register B
Cw_mc MC VSS 2f $ MC's wiring in the extracted bddr, 1.94 fF
.ends bddr_mc_load

* ================================================================
* loads.spice  the top level's loads on the divider path
* ================================================================

* routes as in the top level, obuf on CK and CKB and the PFD on FB
* obuf takes its supply through VOBUF, so that a bench can read its power,
* and drives the PHY clock tree's input, its route and 1 pF.
.subckt top_loads CK CKB PCK FB VDD VSS
Cw_ck     CK     VSS 10f
Cw_ckb    CKB    VSS 10f
Cw_pck    PCK    VSS 5f
Cw_fb     FB     VSS 10f
VOBUF     VDD    VDDO 0
XDEN      VDD    EN   VDD VSS drive
XOBUF     CK     CKB  EN  CLKOUT VDDO VSS obuf
Cw_clkout CLKOUT VSS 50f
Ctree     CLKOUT VSS 1p
Cpfd_fb   FB     VSS 5f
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

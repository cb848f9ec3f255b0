* ================================================================
* stimulus.spice  kit-inverter drivers for bench stimulus
* ================================================================

* clock and code driver
* Two kit inverters give every ideal source a real output impedance
* and real edges, so no block is driven straight from a source.
.subckt drive IN OUT VDD VSS
XP1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drive

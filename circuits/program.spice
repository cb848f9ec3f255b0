* ================================================================
* program.spice  TSPC divide-by-ten program counter
* ================================================================

* ---------------------------------------------------------------- flip-flops

* TSPC positive-edge flip-flop, inverting: QB takes the complement of D
* at each rising edge of CK
.subckt program_dff D QB CK VDD VSS
* p-type input stage
XP1 N1 D   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XP2 A  CK  N1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clock load
XN1 A  D   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* precharge stage
XP3 B  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge only
XN2 B  A   N2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast B discharge
XN3 N2 CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked output inverter
XP4 QB B   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4 QB B   N3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits the output dip
XN5 N3 CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a  A  VSS 1f
Cw_b  B  VSS 1f
.ends program_dff

* same flip-flop with a NAND in the input stage: QB takes NAND(D1, D2)
.subckt program_dffnand D1 D2 QB CK VDD VSS
* p-type NAND stage
XP1a N1 D1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1b N1 D2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2  A  CK  N1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clock load
XN1a A  D1  N4  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
XN1b N4 D2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* precharge stage
XP3  B  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2  B  A   N2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3  N2 CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked output inverter
XP4  QB B   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN4  QB B   N3  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5  N3 CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a  A  VSS 1f
Cw_b  B  VSS 1f
.ends program_dffnand

* same flip-flop with a NOR3 in the input stage: QB takes NOR(D1, D2, D3)
.subckt program_dffnor3 D1 D2 D3 QB CK VDD VSS
* p-type NOR stage
XP1a N1 D1  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ four in series
XP1b N5 D2  N1  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XP1c N6 D3  N5  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XP2  A  CK  N6  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XN1a A  D1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1b A  D2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1c A  D3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* precharge stage
XP3  B  CK  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2  B  A   N2  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3  N2 CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked output inverter, drives TC off the block
XP4  QB B   VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ retimer and swallow load
XN4  QB B   N3  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN5  N3 CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a  A  VSS 1f
Cw_b  B  VSS 1f
.ends program_dffnor3

* ---------------------------------------------------------------- counter

* A toggle stage (Y0) runs beside a three-flop divide-by-five (Y1 to Y3),
* so the pair counts ten states. Every unused state enters the cycle
* after one clock, which is why the block needs no reset.
.subckt program PCK TC VDD VSS
* divide by two
XF0 Y0 Y0 PCK VDD VSS program_dff

* divide by five
XPI Y2B Y2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNI Y2B Y2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XF1 Y2B Y1 PCK VDD VSS program_dff
XF2 Y2 Y3 Y2 PCK VDD VSS program_dffnand
XF3 Y1 Y3 Y3 PCK VDD VSS program_dffnand

* terminal count, registered so that TC cannot glitch
XFT Y0 Y1 Y3 TC PCK VDD VSS program_dffnor3

* wire loads
Cw_pck  PCK  VSS 3f
Cw_y0   Y0   VSS 2f
Cw_y1   Y1   VSS 2f
Cw_y2   Y2   VSS 2f
Cw_y2b  Y2B  VSS 1f
Cw_y3   Y3   VSS 2f
Cw_tc   TC   VSS 2f
.ends program

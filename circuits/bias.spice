* ================================================================
* bias.spice  supply-ratio current sinks and window references
* ================================================================

.subckt bias EN IBCP IBLDO VPRESET VWH VWL VDD VSS

* ----------------------------------------------------------------
* enable
* ----------------------------------------------------------------
XEP  ENB EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEN  ENB EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------
* ladder, 130 kOhm
* ----------------------------------------------------------------
* Every segment is one res_high_po of width 0.35, sized with its two heads
* (995 Ohm/um plus 963 Ohm), so the taps hold their ratios at both corners.
XR4  VDD     VWH     VSS sky130_fd_pr__res_high_po w=0.35 l=29.08 $ 0.23 of VDD
XR3  VWH     VPRESET VSS sky130_fd_pr__res_high_po w=0.35 l=23.20 $ 0.185
XR2  VPRESET VWL     VSS sky130_fd_pr__res_high_po w=0.35 l=23.20 $ 0.185
XR1  VWL     VREF    VSS sky130_fd_pr__res_high_po w=0.35 l=31.70 $ 0.25
XR0  VREF    FOOT    VSS sky130_fd_pr__res_high_po w=0.35 l=18.53 $ 0.15, less the footer
XFT  FOOT    EN      VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 Ohm, 1.4 mV

* ----------------------------------------------------------------
* amplifier, forces 0.15 VDD on the reference resistor
* ----------------------------------------------------------------
XMT  TAIL PB   VDD  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 uA from the 10 uA diode
XMA1 LD   VREF TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, keeps the tail out of triode
XMA2 VG   VR   TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XML1 LD   LD   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=4 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ LD near VG, small systematic offset
XML2 VG   LD   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=4 ad=0.29   as=0.29   pd=2.58 ps=2.58
XCC  VSS  VG   VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=4 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ 140 fF, dominant pole

* ----------------------------------------------------------------
* follower and sinks
* ----------------------------------------------------------------
* The reference branch carries a diode like the receiving mirrors, so the
* follower and both sinks see the same drain voltage and the same Vgs.
XMPD PB   PB   VDD  VDD sky130_fd_pr__pfet_01v8     w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF  PB   VG   VR   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vgs for amplifier headroom
XRF  VR   VSS  VSS      sky130_fd_pr__res_high_po   w=0.69 l=55.55 $ 26.7 kOhm, trimmed for the -4 mV amplifier offset
XMS1 IBCP VG   SC   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS1 SC   VSS  VSS      sky130_fd_pr__res_high_po   w=0.69 l=55.55
XMS2 IBLDO VG  SL   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS2 SL   VSS  VSS      sky130_fd_pr__res_high_po   w=0.69 l=55.55

* ----------------------------------------------------------------
* start-up
* ----------------------------------------------------------------
* With no current the tail and the follower are off and VG rests low. SU is
* then pulled high and the kick device draws current through the diode.
XSW  SU   VWL  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, off when the ladder is off
XSS  SU   VG   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ senses the running core
XSE  SU   ENB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK  PB   SU   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------
* power-down
* ----------------------------------------------------------------
XDG  VG   ENB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP  PB   EN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cw_en    EN      VSS 2f
Cw_enb   ENB     VSS 2f
Cw_vref  VREF    VSS 2f
Cw_vr    VR      VSS 2f
Cw_vg    VG      VSS 5f
Cw_pb    PB      VSS 3f
Cw_tail  TAIL    VSS 1f
Cw_ld    LD      VSS 1f
Cw_su    SU      VSS 1f
Cw_ibcp  IBCP    VSS 10f
Cw_ibldo IBLDO   VSS 10f
Cw_vpre  VPRESET VSS 10f
Cw_vwh   VWH     VSS 5f
Cw_vwl   VWL     VSS 5f
.ends bias

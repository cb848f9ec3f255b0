* ================================================================
* obuf.spice  output buffer set by CK, reset by CKB
* ================================================================

.subckt obuf CK CKB EN CLKOUT VDD VSS

* ----------------------------------------------------------------
* input stages
* ----------------------------------------------------------------
XIS  CK   CKI  VDD VSS obuf_inv  wn=6    wp=14   $ the load that ckgen's drivers were sized for
XIR  CKB  CKBI VDD VSS obuf_inv  wn=6    wp=14

* ----------------------------------------------------------------
* edge pulses
* ----------------------------------------------------------------
* S and R are high for three gate delays after CK's and CKB's rises (100 to
* 260 ps over the corners), so each is over long before the opposite edge
* and G never follows a falling edge of either clock.
* EN gates the set side only. A disable lets the high phase in progress end
* at CKB's rise, and an enable starts at a CK rise. EN must not change from
* a rise of CK until 0.4 ns after it, where it would cut a set pulse short.
XSD1 CKI  SD1  VDD VSS obuf_inv  wn=0.42 wp=0.84        $ minimum, the three delays set the pulse width
XSD2 SD1  SD2  VDD VSS obuf_inv  wn=0.42 wp=0.84
XSDN SD2  EN   SDB VDD VSS obuf_nand wn=0.84 wp=0.84
XSP  SDB  CKI  S   VDD VSS obuf_nor  wn=1.2  wp=4.8      $ four to one for the series PMOS

XRD1 CKBI RD1  VDD VSS obuf_inv  wn=0.42 wp=0.84
XRD2 RD1  RD2  VDD VSS obuf_inv  wn=0.42 wp=0.84
XRDN RD2  VDD  RDB VDD VSS obuf_nand wn=0.84 wp=0.84     $ copy of the enable gate, held open
XRP  RDB  CKBI R   VDD VSS obuf_nor  wn=1.2  wp=4.8

* ----------------------------------------------------------------
* set and reset of G
* ----------------------------------------------------------------
* G falls when S's inverter pulls SB down under XMS, and rises when R's
* inverter pulls RB down under XMR, so each edge of G comes one inverter
* after its pulse. Taking G from a latch instead put the latch's own
* regeneration into one path only (doc/failures/obuf-set-reset-balance.md).
XSI  S    SB   VDD VSS obuf_inv  wn=3    wp=2.4          $ wide NMOS, it sinks G's charge through XMS
XRI  R    RB   VDD VSS obuf_inv  wn=3    wp=2.4          $ copy of XSI, so S and R carry the same load
XMS  G    S    SB  VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ with XMR, equal set and reset delays
XMR  G    RB   VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XKA  G    GK   VDD VSS obuf_inv  wn=0.42 wp=0.42 l=0.3   $ keeper, weak against XMS and XMR
XKB  GK   G    VDD VSS obuf_inv  wn=0.42 wp=0.42 l=0.3

* ----------------------------------------------------------------
* driver
* ----------------------------------------------------------------
* The set path takes its PMOS edges in XD1 and XD3 and the reset path in XMR
* and XD2, so the two paths slow alike when the PMOS weakens against the
* NMOS (cold, slow devices). XD1's ratio trims what is left.
XD1  G    D1     VDD VSS obuf_inv wn=2.2 wp=5           $ trims the duty cycle to 50 percent at slow
XD2  D1   D2     VDD VSS obuf_inv wn=7.5 wp=19          $ fanout of about five into XD3
XD3  D2   CLKOUT VDD VSS obuf_drv wn=28  wp=100         $ 1 pF and its route in 120 ps at slow, within 5 mW at tt

* wire loads
Cw_cki  CKI  VSS 1f
Cw_ckbi CKBI VSS 1f
Cw_s    S    VSS 1f
Cw_r    R    VSS 1f
Cw_sb   SB   VSS 1f
Cw_rb   RB   VSS 1f
Cw_g    G    VSS 1f
Cw_d1   D1   VSS 2f
Cw_d2   D2   VSS 3f

.ends obuf

* static inverter
.subckt obuf_inv IN OUT VDD VSS wn=0.42 wp=1 l=0.15
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends obuf_inv

* driver stage with a low-threshold NMOS
.subckt obuf_drv IN OUT VDD VSS wn=1 wp=2.5
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8     w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends obuf_drv

* two-input NAND
.subckt obuf_nand A B OUT VDD VSS wn=0.84 wp=0.84
XPA OUT A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB OUT B   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA OUT A   X   VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB X   B   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends obuf_nand

* two-input NOR
.subckt obuf_nor A B OUT VDD VSS wn=0.42 wp=1.68
XPA X   A   VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB OUT B   X   VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA OUT A   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB OUT B   VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends obuf_nor

* ================================================================
* cp.spice  current-steering charge pump with replica servo
* ================================================================

* ----------------------------------------------------------------
* symmetric OTA, NMOS input pair, output mirror ratio 1
* ----------------------------------------------------------------
* INP is mirrored straight to OUT, so OUT rises with INP.
.subckt cp_ota1 INP INN OUT VBN VDD VSS
XT   TAIL VBN  VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one pump unit
XI1  D1   INP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58   $ low vt for VCTRL down to 0.68 V
XI2  D2   INN  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1  D1   D1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58   $ low vt keeps pair drains high
XL2  D2   D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1  OUT  D1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2  D3   D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3  D3   D3   VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4  OUT  D3   VSS  VSS sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_d1   D1   VSS 1f
Cw_d2   D2   VSS 1f
Cw_d3   D3   VSS 1f
Cw_tail TAIL VSS 1f
.ends cp_ota1

* ----------------------------------------------------------------
* symmetric OTA, NMOS input pair, output mirror ratio 6
* ----------------------------------------------------------------
.subckt cp_ota2 INP INN OUT VBN VDD VSS
XT   TAIL VBN  VSS  VSS sky130_fd_pr__nfet_01v8     w=4    l=2   nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ two pump units
XI1  D1   INP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=1   nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XI2  D2   INN  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=1   nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL1  D1   D1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=1   nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2  D2   D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=1   nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1  OUT  D1   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=24   l=1   nf=12 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ sources up to 50 uA, a full pump current
XO2  D3   D2   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=1   nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3  D3   D3   VSS  VSS sky130_fd_pr__nfet_01v8     w=2    l=1   nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4  OUT  D3   VSS  VSS sky130_fd_pr__nfet_01v8     w=12   l=1   nf=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cw_d1   D1   VSS 1f
Cw_d2   D2   VSS 1f
Cw_d3   D3   VSS 1f
Cw_tail TAIL VSS 1f
.ends cp_ota2

* ----------------------------------------------------------------
* code inverter
* ----------------------------------------------------------------
.subckt cp_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cp_inv

* ----------------------------------------------------------------
* charge pump
* ----------------------------------------------------------------
.subckt cp UP UPB DN DNB IBN ICODE0 ICODE1 ICODE2 VCTRL VDD VSS

* bias from IBN
XPB   IBN  IBN  VDD  VDD sky130_fd_pr__pfet_01v8 w=8    l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 10 uA diode
XPM   VBN  IBN  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.7  l=1   ad=0.78 as=0.78 pd=5.98 ps=5.98     $ one unit, 4.125 uA
XNB   VBN  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58     $ unit diode

* code decode
XI0 ICODE0 ICODE0B VDD VSS cp_inv
XI1 ICODE1 ICODE1B VDD VSS cp_inv
XI2 ICODE2 ICODE2B VDD VSS cp_inv

* up gate select
XTP0  VBP  ICODE0B GP0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN0  VBP  ICODE0  GP0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP0  GP0  ICODE0  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTP1  VBP  ICODE1B GP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN1  VBP  ICODE1  GP1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP1  GP1  ICODE1  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTP2  VBP  ICODE2B GP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN2  VBP  ICODE2  GP2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP2  GP2  ICODE2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* down gate select
XSN0  VBN  ICODE0  GN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN0  GN0  ICODE0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN1  VBN  ICODE1  GN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN1  GN1  ICODE1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN2  VBN  ICODE2  GN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN2  GN2  ICODE2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* up sources
XUF   NU   VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=32   l=1   nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ four fixed units
XU0   NU   GP0  VDD  VDD sky130_fd_pr__pfet_01v8 w=8    l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58        $ low vdsat for 0.39 V headroom
XU1   NU   GP1  VDD  VDD sky130_fd_pr__pfet_01v8 w=16   l=1   nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XU2   NU   GP2  VDD  VDD sky130_fd_pr__pfet_01v8 w=32   l=1   nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* down sinks
XDF   ND   VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=8    l=2   nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD0   ND   GN0  VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1   ND   GN1  VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=2   nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2   ND   GN2  VSS  VSS sky130_fd_pr__nfet_01v8 w=8    l=2   nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering switches
XSU   VCTRL UPB NU   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low drop at the top of the window
XSUD  DUMP  UP  NU   VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD   VCTRL DN  ND   VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.97 as=0.97 pd=7.3  ps=7.3   $ fingers match the replica switch
XSDD  DUMP  DNB ND   VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=8 ad=0.97 as=0.97 pd=7.3  ps=7.3

* replica branch, one unit, switches on
XRU   NUR  VBP  VDD  VDD sky130_fd_pr__pfet_01v8 w=8    l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSU  REP  VSS  NUR  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58      $ one finger of the pump switch
XRSD  REP  VDD  NDR  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRD   NDR  VBN  VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* servo, REP to VCTRL through the up gates
* The replica device is the second stage of a Miller amplifier.
* The resistor in series with CC moves the right-half-plane zero out.
XA1  REP  VCTRL VBP VBN VDD VSS cp_ota1
XRZ  REP  RZ    VSS sky130_fd_pr__res_high_po w=0.35 l=10
XCC  RZ   VBP   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                 $ about 1 pF

* dump buffer
XA2  VCTRL DUMP DUMP VBN VDD VSS cp_ota2
XCD  DUMP VSS   sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                 $ holds DUMP through switching

* wire loads
Cw_ibn   IBN   VSS 10f
Cw_vctrl VCTRL VSS 10f
Cw_up    UP    VSS 3f
Cw_upb   UPB   VSS 3f
Cw_dn    DN    VSS 3f
Cw_dnb   DNB   VSS 3f
Cw_nu    NU    VSS 3f
Cw_nd    ND    VSS 3f
Cw_dump  DUMP  VSS 3f
Cw_vbp   VBP   VSS 5f
Cw_vbn   VBN   VSS 5f
Cw_rep   REP   VSS 2f
Cw_c0    ICODE0 VSS 2f
Cw_c1    ICODE1 VSS 2f
Cw_c2    ICODE2 VSS 2f
.ends cp

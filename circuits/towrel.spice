* ================================================================
* towrel.spice  top level of the towrel PLL macro
* ================================================================

.subckt towrel REF EN PFDEN PRESET VWCLK
+ BT0 BT1 BT2 BT3 BT4 BT5 BT6 BT7 BT8 BT9 BT10 BT11 BT12 BT13 BT14
+ BF0 BF1 BF2
+ S0 S1 S2 S3 ICODE0 ICODE1 ICODE2 FB WHI WLO CK CKB OUTEN CLKOUT VDD VSS

* bias and references
XBIAS EN IBCP IBLDO VPRESET VWH VWL VDD VSS bias

* phase detector, pump and filter
XPFD  REF FB PFDEN UP UPB DN DNB VDD VSS pfd
XCP   UP UPB DN DNB IBCP ICODE0 ICODE1 ICODE2 VCTRL VDD VSS cp
XLF   VCTRL VPRESET PRESET VDD VSS lf

* control-voltage window
XVWIN VCTRL VWH VWL VWCLK WHI WLO VDD VSS vwin

* regulated ring and clock generator
XLDO  VCTRL EN IBLDO VREG VDD VSS ldo
XRING VREG
+ BT0 BT1 BT2 BT3 BT4 BT5 BT6 BT7 BT8 BT9 BT10 BT11 BT12 BT13 BT14
+ BF0 BF1 BF2 CKP CKN VDD VSS ring
XCKG  CKP CKN CK CKB VDD VSS ckgen

* feedback divider
XBDDR CK CKB MC PCK VDD VSS bddr
XSWAL PCK TC S0 S1 S2 S3 MC VDD VSS swallow
XPROG PCK TC VDD VSS program
XRET  CK CKB PCK TC FB VDD VSS retime

* output buffer to the PHY clock tree
XOBUF CK CKB OUTEN CLKOUT VDD VSS obuf

* routes between blocks
Cw_ck    CK    VSS 10f
Cw_ckb   CKB   VSS 10f
Cw_pck   PCK   VSS 5f
Cw_fb    FB    VSS 10f
Cw_vctrl VCTRL VSS 20f
Cw_vwh   VWH   VSS 5f
Cw_vwl   VWL   VSS 5f
Cw_vwclk VWCLK VSS 10f
Cw_whi   WHI   VSS 10f
Cw_wlo   WLO   VSS 10f
Cw_vreg  VREG  VSS 20f
Cw_ckp   CKP   VSS 3f
Cw_ckn   CKN   VSS 3f
Cw_outen  OUTEN  VSS 5f
Cw_clkout CLKOUT VSS 50f

.ends towrel

* ================================================================
* vwin.spice  clocked window comparators on the control voltage
* ================================================================

* ----------------------------------------------------------------
* inverter
* ----------------------------------------------------------------
.subckt vwin_inv A Y VDD VSS wn=0.42 wp=0.84
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends vwin_inv

* ----------------------------------------------------------------
* two-input nor
* ----------------------------------------------------------------
.subckt vwin_nor A B Y VDD VSS
XPA MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126  as=0.2436 pd=0.84 ps=2.26 $ twice the NMOS, two in series
XPB Y   B MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126  pd=2.26 ps=0.84
XNA Y   A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a latch of a few fF
XNB Y   B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vwin_nor

* ----------------------------------------------------------------
* StrongARM comparator with set-reset hold, OUT high when INP > INN
* ----------------------------------------------------------------
.subckt vwin_cmp INP INN CLK OUT VDD VSS

* input pair and tail
* The long tail limits the evaluation current, so the pair integrates at
* low overdrive and its gain hides the latch's mismatch.
XT  TAIL CLK VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current limit, 2.2 mV rms at VWH where l=0.15 gave 5.0
XI1 DP   INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=1 ad=2.32   as=2.32   pd=16.58 ps=16.58 $ lvt for VWL at ss and -40 C, 8 um2 for matching
XI2 DN   INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8    l=1 ad=2.32   as=2.32   pd=16.58 ps=16.58

* cross-coupled latch
XN1 XP XN DP  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2, matching
XN2 XN XP DN  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2, matching
XP2 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while CLK is low
XR1 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets within 1 ns
XR2 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold through the precharge
* XP and XN each drive one inverter, whose input sits in the same state
* on both sides at every decision. A set-reset latch on XP and XN loaded
* them by its held state and gave 18 mV of hysteresis.
XBP XP SET   VDD VSS vwin_inv wn=0.42 wp=0.84 $ minimum, the same load on XP and XN
XBN XN RESET VDD VSS vwin_inv wn=0.42 wp=0.84
XS1 RESET QB Q  VDD VSS vwin_nor
XS2 SET   Q  QB VDD VSS vwin_nor
XO  QB OUT VDD VSS vwin_inv wn=0.42 wp=0.84 $ a flop input and its route

Cw_tail TAIL VSS 0.5f
Cw_dp   DP   VSS 0.5f
Cw_dn   DN   VSS 0.5f
Cw_xp   XP   VSS 1f
Cw_xn   XN   VSS 1f
Cw_set  SET  VSS 0.5f
Cw_rst  RESET VSS 0.5f
Cw_q    Q    VSS 0.5f
Cw_qb   QB   VSS 0.5f
.ends vwin_cmp

* ----------------------------------------------------------------
* vwin
* ----------------------------------------------------------------
.subckt vwin VCTRL VWH VWL CLK WHI WLO VDD VSS

* clock buffer
XC1 CLK CKB VDD VSS vwin_inv wn=0.42 wp=0.84 $ minimum load on the logic's output
XC2 CKB CKI VDD VSS vwin_inv wn=0.84 wp=1.68 $ two tails and eight reset gates, about 12 fF

* isolating filter on every comparator input, two RC sections
* Each input sees 200 kOhm and 0.5 pF, then 200 kOhm and 1 pF at the gate.
* The second section cuts the 50 MHz current that the gate's kickback
* drives back into VCTRL by about thirty, to a few microvolts on C2.
* The references pass through the same filter, so the kickback's shift
* of each gate's mean voltage is common to both inputs.
XRHC1 VCTRL FHC VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, 100 ns with 0.5 pF
XRHC2 FHC   SHC VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRHR1 VWH   FHR VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRHR2 FHR   SHR VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRLC1 VCTRL FLC VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRLC2 FLC   SLC VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRLR1 VWL   FLR VSS sky130_fd_pr__res_high_po w=0.35 l=200
XRLR2 FLR   SLR VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCHC1 FHC VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF, smooths the current of the gate section
XCHC2 SHC VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, the gate's kick is 50 mV on it
XCHR1 FHR VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCHR2 SHR VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCLC1 FLC VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLC2 SLC VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XCLR1 FLR VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCLR2 SLR VSS sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* comparators
XHI SHC SHR CKI WHI VDD VSS vwin_cmp
XLO SLR SLC CKI WLO VDD VSS vwin_cmp

Cw_clk CLK VSS 1f
Cw_ckb CKB VSS 0.5f
Cw_cki CKI VSS 3f
Cw_fhc FHC VSS 1f
Cw_fhr FHR VSS 1f
Cw_flc FLC VSS 1f
Cw_flr FLR VSS 1f
Cw_shc SHC VSS 1f
Cw_shr SHR VSS 1f
Cw_slc SLC VSS 1f
Cw_slr SLR VSS 1f
.ends vwin

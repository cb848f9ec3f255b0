* ================================================================
* ring.spice  pseudo-differential three-stage ring oscillator
* ================================================================

* ----------------------------------------------------------------
* ring inverter
* ----------------------------------------------------------------
* Low-Vt devices keep the ring running down to 0.68 V of VREG.
* The n-well sits on VREG, so the PMOS has no body effect.
.subckt ring_stage IN OUT VREG VSS
XP OUT IN VREG VREG sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ minimum L of the lvt PMOS, a longer one costs a third of the speed; the width sets the phases' mismatch
XN OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ over twice minimum L for flicker, the length also sets band 0 below 1 GHz at slow
.ends ring_stage

* ----------------------------------------------------------------
* cross-coupling inverter
* ----------------------------------------------------------------
.subckt ring_keeper IN OUT VREG VSS
XP OUT IN VREG VREG sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ a fifth of the ring inverter
XN OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds the two rings' duty cycles together
.ends ring_keeper

* ----------------------------------------------------------------
* band unit
* ----------------------------------------------------------------
* EN high joins the two capacitors across the phase pair, and the
* pull-downs hold the joined plates at VSS. EN low parks both plates
* at VREG, so the open switch never sees a negative source swing.
* The pull-up PMOS is nearly off at low VREG, where the ring is slow,
* and the resistor bounds its conductance where it is on, so an open
* unit stays open at every corner. The PMOS alone loaded the ring at
* fast and hot, and a resistor alone did so at low VREG.
.subckt ring_unit A B EN VREG VDD VSS side=4.48 switch=3
XCA A X sky130_fd_pr__cap_mim_m3_1 w={side} l={side}  $ sized per instance
XCB B Y sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XS  X EN Y   VSS sky130_fd_pr__nfet_01v8 w={switch} l=0.15 ad={0.29*switch} as={0.29*switch} pd={2*switch+0.58} ps={2*switch+0.58}  $ closed-switch time constant about 10 ps
XDA X EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ DC bias only
XDB Y EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUA X EN UA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ body on VDD, nearly off at low VREG
XUB Y EN UB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRA UA VREG VSS sky130_fd_pr__res_high_po w=0.35 l=50  $ 47 kOhm, keeps the open plate's corner far below the ring at fast and hot
XRB UB VREG VSS sky130_fd_pr__res_high_po w=0.35 l=50
.ends ring_unit

* ----------------------------------------------------------------
* ring
* ----------------------------------------------------------------
.subckt ring VREG BT0 BT1 BT2 BT3 BT4 BT5 BT6 BT7 BT8 BT9 BT10 BT11 BT12 BT13 BT14
+ BF0 BF1 BF2 CKP CKN VDD VSS

* positive ring
XA1 CKP P1  VREG VSS ring_stage
XA2 P1  P2  VREG VSS ring_stage
XA3 P2  CKP VREG VSS ring_stage

* negative ring
XB1 CKN N1  VREG VSS ring_stage
XB2 N1  N2  VREG VSS ring_stage
XB3 N2  CKN VREG VSS ring_stage

* antiphase coupling
XK1P P1  N1  VREG VSS ring_keeper
XK1N N1  P1  VREG VSS ring_keeper
XK2P P2  N2  VREG VSS ring_keeper
XK2N N2  P2  VREG VSS ring_keeper
XK3P CKP CKN VREG VSS ring_keeper
XK3N CKN CKP VREG VSS ring_keeper

* coarse units, dealt round the three stages
* The capacitor area grows by 4 percent of the first unit a step. Equal
* units put the largest steps at band 0, where the slow corner locks
* 1000 MHz, while the fast corner needs the whole range at the top.
XT0  P1  N1  BT0  VREG VDD VSS ring_unit side=4.48
XT1  P2  N2  BT1  VREG VDD VSS ring_unit side=4.57
XT2  CKP CKN BT2  VREG VDD VSS ring_unit side=4.65
XT3  P1  N1  BT3  VREG VDD VSS ring_unit side=4.75
XT4  P2  N2  BT4  VREG VDD VSS ring_unit side=4.82
XT5  CKP CKN BT5  VREG VDD VSS ring_unit side=4.91
XT6  P1  N1  BT6  VREG VDD VSS ring_unit side=4.99
XT7  P2  N2  BT7  VREG VDD VSS ring_unit side=5.08
XT8  CKP CKN BT8  VREG VDD VSS ring_unit side=5.15
XT9  P1  N1  BT9  VREG VDD VSS ring_unit side=5.23
XT10 P2  N2  BT10 VREG VDD VSS ring_unit side=5.30
XT11 CKP CKN BT11 VREG VDD VSS ring_unit side=5.37
XT12 P1  N1  BT12 VREG VDD VSS ring_unit side=5.46
XT13 P2  N2  BT13 VREG VDD VSS ring_unit side=5.53
XT14 CKP CKN BT14 VREG VDD VSS ring_unit side=5.60

* quarter units
* Each is about a quarter of the first coarse step, which keeps the
* carry at the top of the bank small. Three stay below the smallest
* coarse unit, so the code order is monotonic.
XF0  P1  N1  BF0  VREG VDD VSS ring_unit side=2.29 switch=1
XF1  P2  N2  BF1  VREG VDD VSS ring_unit side=2.29 switch=1
XF2  CKP CKN BF2  VREG VDD VSS ring_unit side=2.29 switch=1

* wire loads
Cw_p1  P1  VSS 5f
Cw_p2  P2  VSS 5f
Cw_ckp CKP VSS 5f
Cw_n1  N1  VSS 5f
Cw_n2  N2  VSS 5f
Cw_ckn CKN VSS 5f
.ends ring

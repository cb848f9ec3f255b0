* ================================================================
* ring.spice  pseudo-differential three-stage ring oscillator
* ================================================================

* ----------------------------------------------------------------
* ring inverter
* ----------------------------------------------------------------
* Low-Vt devices keep the ring running down to 0.72 V of VREG.
* The n-well sits on VREG, so the PMOS has no body effect.
.subckt ring_stage IN OUT VREG VSS
XP OUT IN VREG VREG sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ minimum L of the lvt PMOS, twice the NMOS width for equal edges
XN OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ twice minimum L for flicker, width sets ring current near 1 mA
.ends ring_stage

* ----------------------------------------------------------------
* cross-coupling inverter
* ----------------------------------------------------------------
.subckt ring_keeper IN OUT VREG VSS
XP OUT IN VREG VREG sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a tenth of the ring inverter
XN OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong enough for antiphase, weak enough to cost little speed
.ends ring_keeper

* ----------------------------------------------------------------
* coarse band unit
* ----------------------------------------------------------------
* EN high joins the two capacitors across the phase pair, and the
* pull-downs hold the joined plates at VSS. EN low parks both plates
* at VREG, so the open switch never sees a negative source swing.
.subckt ring_coarse A B EN VREG VDD VSS
XCA A X sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  $ about 4 percent of band 0 frequency a unit
XCB B Y sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XS  X EN Y   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ on-resistance corner far above 3 GHz
XDA X EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ DC bias only
XDB Y EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUA X EN VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum size keeps the plate load small
XUB Y EN VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_coarse

* ----------------------------------------------------------------
* quarter band unit
* ----------------------------------------------------------------
.subckt ring_quarter A B EN VREG VDD VSS
XCA A X sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4  $ a quarter of a coarse step once the plate parasitics are counted
XCB B Y sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XS  X EN Y   VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDA X EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDB Y EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUA X EN VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUB Y EN VREG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ring_quarter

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
XT0  P1  N1  BT0  VREG VDD VSS ring_coarse
XT1  P2  N2  BT1  VREG VDD VSS ring_coarse
XT2  CKP CKN BT2  VREG VDD VSS ring_coarse
XT3  P1  N1  BT3  VREG VDD VSS ring_coarse
XT4  P2  N2  BT4  VREG VDD VSS ring_coarse
XT5  CKP CKN BT5  VREG VDD VSS ring_coarse
XT6  P1  N1  BT6  VREG VDD VSS ring_coarse
XT7  P2  N2  BT7  VREG VDD VSS ring_coarse
XT8  CKP CKN BT8  VREG VDD VSS ring_coarse
XT9  P1  N1  BT9  VREG VDD VSS ring_coarse
XT10 P2  N2  BT10 VREG VDD VSS ring_coarse
XT11 CKP CKN BT11 VREG VDD VSS ring_coarse
XT12 P1  N1  BT12 VREG VDD VSS ring_coarse
XT13 P2  N2  BT13 VREG VDD VSS ring_coarse
XT14 CKP CKN BT14 VREG VDD VSS ring_coarse

* quarter units
XF0 P1  N1  BF0 VREG VDD VSS ring_quarter
XF1 P2  N2  BF1 VREG VDD VSS ring_quarter
XF2 CKP CKN BF2 VREG VDD VSS ring_quarter

* wire loads
Cw_p1  P1  VSS 3f
Cw_p2  P2  VSS 3f
Cw_ckp CKP VSS 3f
Cw_n1  N1  VSS 3f
Cw_n2  N2  VSS 3f
Cw_ckn CKN VSS 3f
.ends ring

* ================================================================
* ldo.spice  PMOS-pass regulator for the ring supply
* ================================================================

.subckt ldo VCTRL EN IBN VREG VDD VSS

* ---------------------------------------------------------------- bias
XPB0 IBN   IBN   VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58  $ takes the 10 uA sink
XPB1 NB1   IBN   VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA
XPB2 NBIAS ENB   NB1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58  ps=4.58
XNB0 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58
XNB1 NBIAS ENB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---------------------------------------------------------------- error amplifier
* The feedback input sits on the diode side of the mirror, so that a
* rising VREG lifts the pass gate.
XNT TAIL NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=20 l=2   nf=4 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ 100 uA tail
XN1 D1   VREG  TAIL VSS sky130_fd_pr__nfet_01v8     w=80 l=2   nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ large area for flicker
XN2 GATE VCTRL TAIL VSS sky130_fd_pr__nfet_01v8     w=80 l=2   nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* Low-threshold mirror keeps D1 high enough that XN1 and XN2 see nearly the
* same drain voltage. With D1 near the tail their unequal output
* conductance turned supply ripple into offset and capped PSRR at 42 dB.
XP1 D1   D1    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9  as=2.9  pd=20.58  ps=20.58  $ short, mirror pole near 400 MHz
XP2 GATE D1    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9  as=2.9  pd=20.58  ps=20.58

* ---------------------------------------------------------------- compensation
* The gate is loaded to VDD, not to ground, so supply ripple moves gate and
* source of the pass device together.
XRZ GATE GZ VSS sky130_fd_pr__res_high_po w=1 l=0.5 $ zero near the output pole
XCC GZ   VDD ldo_cc

* ---------------------------------------------------------------- pass device
XPP VREG GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=96 ad=278.4 as=278.4 pd=1920.58 ps=1920.58 $ low Vsg for 300 mV dropout
XPQ VREG GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=96 ad=278.4 as=278.4 pd=1920.58 ps=1920.58 $ l=1 for output resistance

* ---------------------------------------------------------------- enable
XPI ENB  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15   ad=0.29  as=0.29  pd=2.58 ps=2.58
XNI ENB  EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPE GATE EN  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58  as=0.58  pd=4.58 ps=4.58 $ pass off
XNE VREG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15   ad=0.58  as=0.58  pd=4.58 ps=4.58 $ VREG pull-down

* ---------------------------------------------------------------- wire loads
Cw_gate  GATE  VSS 10f $ spans the pass array
Cw_vreg  VREG  VSS 10f
Cw_d1    D1    VSS 2f
Cw_tail  TAIL  VSS 2f
Cw_nbias NBIAS VSS 2f
Cw_enb   ENB   VSS 1f

.ends ldo

* four 1.8 pF MIM units in parallel
.subckt ldo_cc TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
.ends ldo_cc

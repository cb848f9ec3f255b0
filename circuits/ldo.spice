* ================================================================
* ldo.spice  PMOS-pass regulator for the ring supply
* ================================================================

.subckt ldo VCTRL EN IBN VREG VDD VSS

* ---------------------------------------------------------------- bias
XPB0 IBN   IBN   VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58  $ takes the 10 uA sink
XPB1 NB1   IBN   VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA
XPB2 NBIAS ENB   NB1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58  ps=4.58
XNB0 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1      ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB1 NBIAS ENB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15   ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---------------------------------------------------------------- error amplifier
* The feedback input sits on the diode side of the mirror, so that a
* rising VREG lifts the pass gate.
XNT TAIL NBIAS VSS  VSS sky130_fd_pr__nfet_01v8     w=160 l=1 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 400 uA, 20 times XNB0, for the crossover with a 6.5 mA ring
XN1 D1   VREG  TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=40 ad=116  as=116  pd=800.58 ps=800.58 $ weak inversion, 4.0 mS sets the thermal floor
XN2 GATE VCTRL TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=1 nf=40 ad=116  as=116  pd=800.58 ps=800.58 $ low-threshold NMOS, far less flicker than the standard device
* The mirror runs at about the pass device's current density, so D1 sits
* near the gate and XN1 and XN2 see nearly the same drain voltage at the
* top of the window, where supply ripple would otherwise turn into offset.
XP1 D1   D1    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ the pass device's density at 3 mA
XP2 GATE D1    VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=92.8 as=92.8 pd=640.58 ps=640.58

* ---------------------------------------------------------------- compensation
* The gate is the dominant pole and is loaded to VDD, not to ground, so
* supply ripple moves gate and source of the pass device together.
XRZ GATE GZ  VSS sky130_fd_pr__res_high_po w=9 l=1 $ 83 Ohm, zero near the output pole at light load
XCC1 GZ  VDD ldo_cap4
XCC2 GZ  VDD ldo_cap4
XCC3 GZ  VDD sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 16.2 pF in all, for the peaking of the wider pass device

* ---------------------------------------------------------------- pass device
* Five units keep the gate high enough at 6.5 mA that XN2 stays out of
* triode near VDD. Half the length would do it with less gate capacitance,
* but it lost 2 to 3 dB of rejection at full dropout.
XPP0 VREG GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=96 ad=278.4 as=278.4 pd=1920.58 ps=1920.58 $ low Vsg for the dropout
XPP1 VREG GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=96 ad=278.4 as=278.4 pd=1920.58 ps=1920.58 $ l=1 for output resistance
XPP2 VREG GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=96 ad=278.4 as=278.4 pd=1920.58 ps=1920.58
XPP3 VREG GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=96 ad=278.4 as=278.4 pd=1920.58 ps=1920.58
XPP4 VREG GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=960 l=1 nf=96 ad=278.4 as=278.4 pd=1920.58 ps=1920.58

* ---------------------------------------------------------------- output damping
* Above a few MHz this network holds the output resistance near 350 Ohm,
* so a light ring cannot pull the output pole below crossover. A plain
* capacitor would move that pole down instead.
XRS  VREG SN VSS sky130_fd_pr__res_high_po w=2 l=0.9 $ 347 Ohm, with 43 pF for the wider pass device's drain
XCS1 SN   VSS ldo_cap4
XCS2 SN   VSS ldo_cap4
XCS3 SN   VSS ldo_cap4
XCS4 SN   VSS ldo_cap4
XCS5 SN   VSS ldo_cap4
XCS6 SN   VSS ldo_cap4

* ---------------------------------------------------------------- enable
XPI ENB  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15   ad=0.29  as=0.29  pd=2.58 ps=2.58
XNI ENB  EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPE GATE EN  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58  as=0.58  pd=4.58 ps=4.58 $ pass off
XNE VREG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15   ad=0.58  as=0.58  pd=4.58 ps=4.58 $ VREG pull-down

* ---------------------------------------------------------------- wire loads
Cw_gate  GATE  VSS 25f $ spans the five pass units
Cw_vreg  VREG  VSS 25f
Cw_sn    SN    VSS 5f
Cw_d1    D1    VSS 3f
Cw_tail  TAIL  VSS 3f
Cw_nbias NBIAS VSS 2f
Cw_enb   ENB   VSS 1f

.ends ldo

* four 1.8 pF MIM units in parallel
.subckt ldo_cap4 TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
.ends ldo_cap4

* ================================================================
* lf.spice  second-order loop filter with preset gate
* ================================================================

.subckt lf VCTRL VPRESET PRESET VDD VSS

* zero resistor, 3.3 kOhm
XR1 VCTRL VZ VSS sky130_fd_pr__res_high_po w=1 l=9 $ 325 ohm/sq body plus head

* integrating capacitor C1, 180 pF
X100 VZ VSS lf_mim10
X101 VZ VSS lf_mim10
X102 VZ VSS lf_mim10
X103 VZ VSS lf_mim10
X104 VZ VSS lf_mim10
X105 VZ VSS lf_mim10
X106 VZ VSS lf_mim10
X107 VZ VSS lf_mim10
X108 VZ VSS lf_mim10
X109 VZ VSS lf_mim10

* ripple capacitor C2, 9 pF
XC200 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF unit
XC201 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC202 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC203 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC204 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* preset gate
* Long channels keep the gate's leakage into VCTRL in the pA range at 105 C.
XPI PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNG VCTRL PRESET VPRESET VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1 kOhm, far under the ladder
XPG VCTRL PRESETB VPRESET VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ covers the top of the window

* wire loads
Cw_vctrl VCTRL VSS 20f $ runs to cp, ldo and vwin
Cw_vz    VZ    VSS 5f
Cw_presetb PRESETB VSS 1f

.ends lf

* ten 1.8 pF MIM units in parallel
.subckt lf_mim10 TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 30 um square, 1.8 pF
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
.ends lf_mim10

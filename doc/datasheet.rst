=====================================
towrel datasheet
=====================================

1. Description
==============

towrel is an integer-N charge-pump PLL with half-step division on SKY130
(sky130A). A tristate PFD and a current-steering charge pump drive a
second-order filter, whose voltage VCTRL sets a PMOS-pass regulator. The
regulator supplies a pseudo-differential three-stage ring with a switched
capacitor band bank, and ckgen turns the ring's two phases into full-swing
CK and CKB. A balanced double-data-rate (B-DDR) divide-by-1.5/2 prescaler,
TSPC swallow and program counters and a double-edge retimer divide by
N = 1.5 P + 0.5 S (P = 10, S = 2 to 10), so a 50 MHz reference gives
800 to 1000 MHz in 25 MHz steps.

Every figure below is from a schematic simulation in ngspice with the kit's
models, junction areas and estimated wire loads, unless it says it comes
from the model. Nothing is extracted yet. The bench and corner that made
each figure are named with it. The corners are tt (1.8 V, 27 C),
slow (ss, 1.71 V, 105 C, high R and C) and fast (ff, 1.89 V, -40 C, low R
and C).

2. Closed loop
==============

The transistor loop runs at N = 19.5 (S = 9, 975 MHz). It starts from
preset band codes with VCTRL preset near its lock value and REF 2 ns ahead
of FB, and runs with trap integration at 20 ps steps (50 a VCO cycle).
The table gives the results of the loop bench (model/loop_bench.py).

.. list-table::
   :header-rows: 1

   * - Corner
     - Run
     - Largest REF to FB error, last 20 cycles (ps)
     - Mean offset (ps)
     - Supply power (mW)
     - CPU (min)
   * - tt
     - whole transistor loop, 3.1 us after the enable
     - 6.1
     - 5.9
     - 3.41
     - 45.5
   * - slow
     - settling run with the behavioural oscillator and divider
     - 5.7
     - 3.3
     - 2.71 (ten-cycle run)
     - 14.7 for both runs
   * - fast
     - settling run with the behavioural oscillator and divider
     - 1.2
     - 1.2
     - 3.69 (ten-cycle run)
     - 15.2 for both runs

At tt the error falls below 100 ps about 0.3 us after the enable, undershoots
to -83 ps and settles to a static offset of about 6 ps (doc/lock_tt.png).
In the ten-cycle runs on transistors alone, every FB interval lay within
18 ps (slow) and 19 ps (fast) of 20 ns, so the divider counts 19.5, and the
error fell from 257 to 147 ps (slow) and from 392 to 303 ps (fast) while
VCTRL rose by 0.6 and 1.1 mV, which is the right sign for REF ahead of FB.

The band codes stand in for the band search, which towrel_ctrl will make.
They are the codes that put 975 MHz inside the control window at each
corner on the regulator, ring and ckgen.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse units
     - Quarter units
     - VCTRL at 975 MHz (V)
     - KVCO there (GHz/V)
     - ICODE
   * - tt
     - 9
     - 2
     - 1.046
     - 2.05
     - 1
   * - slow
     - 1
     - 0
     - 1.006
     - 2.01
     - 1
   * - fast
     - 15
     - 0
     - 0.987
     - 2.46
     - 0

The whole transistor loop takes about 45 minutes of CPU a corner on one
thread, so only the typical corner settles on transistors alone in CI. At
slow and fast the settling run replaces the oscillator and divider with the
behavioural model of circuits/behavioural/vco.spice, fitted to the values
above, and a run of ten reference cycles on transistors alone, started in
lock with REF 300 ps early, shows the divider's count and the sign of the
correction.

3. Loop dynamics
================

The loop equations of model/pll.py (third-order type II with the
regulator's pole at 20 MHz and half a reference period of sampling delay)
give the following at N = 19.5 with R 3.3 kOhm, C1 180 pF and C2 9 pF.
These are model figures from the measured KVCO, not the model bench that
the specification asks for, which is not built yet.

.. list-table::
   :header-rows: 1

   * - KVCO (GHz/V)
     - ICODE (Icp)
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Over the spread of loop gain, R and C
   * - 2.05 (tt)
     - 1 (20.6 uA)
     - 1.87
     - 58.2
     - 1.25 to 2.54 MHz, 53.6 deg or more
   * - 1.2 (plan)
     - 4 (33 uA)
     - 1.73
     - 58.4
     - 1.16 to 2.36 MHz, 52.9 deg or more

The spread takes the loop gain from 0.7 to 1.3 of nominal, R from 0.8 to
1.2 and both capacitors from 0.85 to 1.15, and holds Icp R constant, because
the pump current is a fraction of VDD across a res_high_po resistor.

4. Blocks
=========

Each block has its own bench in benches/, run with
``signoff sim signoff/towrel.toml BENCH --corner CORNER``. The table gives
what each bench printed against the plan's budget. A figure marked unmet
is open.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt
     - slow
     - fast
     - Budget
     - Status
   * - pfd
     - reset pulse width (ps)
     - 352.8
     - 454.8
     - 292.0
     - about 300
     - 
   * - pfd
     - width(UP) - width(DN) at 10 ps error (ps)
     - 10.07
     - 10.04
     - 10.29
     - 10, no dead zone
     - met
   * - pfd
     - UP to UPB skew (ps)
     - 1.35
     - 6.45
     - 6.71
     - low
     - 
   * - pfd
     - largest UP or DN with EN low (V)
     - 1.2e-5
     - 1.2e-5
     - 1.1e-5
     - 0
     - met
   * - cp
     - Iup, Idn at ICODE 4 (uA)
     - 33.21, 33.21
     - 32.30, 32.74
     - 34.62, 34.04
     - 33
     - met
   * - cp
     - up/down mismatch over 0.7 to 1.3 V (%)
     - 0.002
     - 1.34
     - 1.71
     - 2
     - met
   * - cp
     - Icp at ICODE 0 and 7 (uA)
     - 16.63, 45.61
     - 16.19, 44.34
     - 17.34, 47.58
     - 16.5, 45.4
     - met
   * - cp
     - dump node error from VCTRL (mV)
     - 6.8
     - 9.9
     - 4.4
     - none
     - 
   * - cp
     - leakage into VCTRL (nA)
     - 0.0003
     - 0.0017
     - 0.0002
     - 10 with lf and ldo
     - met
   * - lf
     - R, C1, C2 (kOhm, pF, pF)
     - 3.30, 180.0, 9.02
     - 
     - 
     - 3.3, 180, 9
     - met
   * - lf
     - leakage of the preset gate (nA)
     - 0.001
     - 
     - 
     - 10 with cp and ldo
     - met
   * - ldo
     - VREG - VCTRL at 1.5 mA (mV)
     - 1.93
     - 2.67
     - 1.41
     - none
     - 
   * - ldo
     - PSRR at 1 MHz (dB)
     - 49.7
     - 46.1
     - 52.7
     - 46 at slow
     - met, 0.1 dB margin
   * - ldo
     - bandwidth VREG/VCTRL (MHz)
     - 145
     - 118
     - 175
     - 20
     - met
   * - ldo
     - dropout (mV)
     - 82
     - 96
     - 67
     - 300 at 1.71 V
     - met
   * - ldo
     - largest output noise 0.1 to 25 MHz (nV/rtHz)
     - 19.4
     - 21.8
     - 17.9
     - 8
     - unmet
   * - ring
     - band 0 at VREG 1.386 V (MHz)
     - 2254
     - 1784
     - 2867
     - 
     - 
   * - ring
     - band 15 at VREG 0.72 V (MHz)
     - 262
     - 219
     - 321
     - 
     - 
   * - ring
     - largest coarse step (%)
     - 3.99
     - 4.59
     - 3.41
     - 7
     - met
   * - ring
     - quarter step (%)
     - 0.80
     - 0.91
     - 0.67
     - about 1.75
     - 
   * - ring
     - KVCO, band 8 at 1.053 V (GHz/V)
     - 2.14
     - 1.57
     - 2.91
     - 0.8 to 1.6
     - unmet
   * - ring
     - ring power at 1 GHz (mW)
     - 1.69
     - 2.06
     - 1.42
     - 3.2 with ldo
     - met
   * - ckgen
     - CK to CKB skew (ps)
     - 1.23
     - 1.22
     - 6.00
     - 8 with mismatch at slow
     - met without mismatch
   * - ckgen
     - CK duty cycle (%)
     - 50.1
     - 49.9
     - 50.6
     - 
     - 
   * - ckgen
     - power at 1 GHz (mW)
     - 0.76
     - 0.69
     - 0.85
     - 1.5
     - met
   * - bddr
     - both moduli right at 1 GHz
     - yes
     - yes
     - yes
     - 
     - 
   * - bddr
     - top speed (GHz)
     - 2.0
     - 2.0
     - 2.0
     - 1.2
     - met
   * - bddr
     - period modulation at divide-by-1.5, no mismatch (ps)
     - 0.002
     - 0.001
     - 0.004
     - 20 with mismatch, extracted
     - 
   * - bddr
     - CK edge to PCK (ps)
     - 127
     - 166
     - 99
     - 
     - 
   * - bddr
     - latest MC change after PCK (ps)
     - 813
     - 766
     - 837
     - 1000
     - unmet
   * - bddr
     - power at 1 GHz (uW)
     - 337
     - 288
     - 381
     - 500
     - met
   * - swallow, program
     - every S from 2 to 10 right at 667 and 800 MHz
     - yes
     - yes
     - yes
     - 
     - 
   * - swallow
     - PCK to MC valid (ps)
     - 142
     - 192
     - 108
     - 1000 at slow
     - met
   * - swallow, program
     - power at 667 MHz (uW)
     - 154
     - 143
     - 167
     - 1000 with retime
     - met
   * - retime
     - data margin before, after at 975 MHz (ps)
     - 254, 248
     - 214, 274
     - 282, 230
     - 100
     - met
   * - divider
     - wrong FB intervals over S = 2 to 10
     - 0
     - 0
     - 0
     - 0
     - met
   * - divider
     - least retime margin over S = 2 to 10 (ps)
     - 217
     - 131
     - 212
     - 100
     - met
   * - bias
     - IBCP, IBLDO (uA)
     - 10.00
     - 8.13
     - 12.45
     - 10
     - 
   * - bias
     - VPRESET, VWH, VWL over VDD
     - 0.5853, 0.7702, 0.4005
     - 0.5854, 0.7702, 0.4007
     - 0.5852, 0.7701, 0.4003
     - 0.585, 0.77, 0.40
     - met
   * - bias
     - start-up from a 10 us ramp (us)
     - 9.5
     - 9.5
     - 9.5
     - 
     - 

5. Power
========

Power is budgeted at tt and 1000 MHz against the specification's 15 mW.
The block figures are from the block benches at tt; the total is the
loop bench's supply power in lock at 975 MHz.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (mW)
     - Bench figure at tt (mW)
   * - ring and ldo
     - 3.2
     - 1.69 (ring at 1 GHz, VREG current times VDD) and 0.23 (ldo's own)
   * - ckgen
     - 1.5
     - 0.76
   * - bddr
     - 0.5
     - 0.34
   * - swallow, program and retime
     - 1.0
     - 0.15 (counters at 667 MHz; retime not measured alone)
   * - pfd, cp, lf, bias and vwin
     - 0.5
     - 0.26 (pfd 0.03, cp 0.18, bias 0.05; vwin not built)
   * - obuf into 1 pF
     - 5.0
     - not built
   * - towrel_ctrl
     - 0.5
     - not built
   * - whole loop in lock at 975 MHz
     - 15 (the specification's limit)
     - 3.41 (loop bench, without obuf and towrel_ctrl)

6. Known limitations
====================

- The ring's KVCO is 2.0 to 2.5 GHz/V at 975 MHz, against the plan's 0.8 to
  1.6 GHz/V. The pump current is set low (ICODE 1 or 0) to hold the loop's
  bandwidth, but the band bank no longer keeps VCTRL near VPRESET over the
  corners: the lock point is band 1 at slow and band 15 at fast. The
  temperature-ramp rows will need a ring with a lower gain.
- At the slow corner 975 MHz needs band 1 of 16, so the extracted ring
  (0.45 to 0.8 of the schematic's frequency) will not reach 1000 MHz there.
- The regulator's output noise is 17.9 to 21.8 nV/rtHz against the
  8 nV/rtHz budget.
- The latest MC change that the prescaler accepts is 0.77 ns after PCK's
  rising edge at slow, shorter than the 1.0 ns in the plan. The swallow
  counter sets MC within 0.19 ns, so the divider works at every S.
- vwin and obuf are not built, and towrel_ctrl, the model and the layout
  are not built.

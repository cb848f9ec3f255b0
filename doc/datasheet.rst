=====================================
towrel datasheet
=====================================

1. Description
==============

towrel is an integer-N charge-pump PLL with half-step division on SKY130
(sky130A). A tristate PFD and a current-steering charge pump drive a
second-order filter, whose voltage VCTRL sets a PMOS-pass regulator. The
regulator supplies a pseudo-differential three-stage ring with a switched
capacitor band bank of 15 coarse and 3 quarter-band units, and ckgen turns
the ring's two phases into full-swing CK and CKB. A balanced double-data-rate
(B-DDR) divide-by-1.5/2 prescaler, TSPC swallow and program counters and a
double-edge retimer divide by N = 1.5 P + 0.5 S (P = 10, S = 2 to 10), so a
50 MHz reference gives 800 to 1000 MHz in 25 MHz steps. The output buffer
obuf is set by CK's rising edge and reset by CKB's, and drives the PHY
clock tree's input of 1 pF on CLKOUT. towrel_ctrl, the control logic on
sky130_fd_sc_hd, powers the loop up, searches the band, declares lock,
tracks drift over temperature and holds the registers.

Every figure below is from a simulation in ngspice with the kit's models,
in which bddr is its extracted layout and every other block its schematic
with junction areas and estimated wire loads, from the phase-domain model
of model/ on block simulations made at the same corner, from the control
logic's RTL in Icarus Verilog around the plants committed in tests/cases,
or from the OpenROAD flow of the logic, and says which. Each committed
plant is written by ``make cases`` at the commit that it names, so the
logic's figures come from that commit's plants and not from the model
bench of the run that reports them.
The corners are tt (tt, 1.8 V, 27 C),
slow (ss, 1.71 V, 105 C, high R and C) and fast (ff, 1.89 V, -40 C, low R
and C). Rows marked for both temperature ends also run at -40 and 105 C at
each corner.

1.1 Block diagram
-----------------

The blocks and their main signals are shown below. Every block is one
subcircuit in circuits/, and circuits/towrel.spice connects them.

::

           +-----+  UP, DN  +----+ VCTRL +-----+ VREG +------------+ CKP, CKN +-------+  CK, CKB  +------+
   REF --->| pfd |--------->| cp |---+-->| ldo |----->| ring+bands |--------->| ckgen |----+----->| obuf |---> CLKOUT
           +-----+          +----+   |   +-----+      +------------+          +-------+    |      +------+
              ^ FB                +----+                                                   |         ^ OUTEN
              |                   | lf |     bias: IBCP, IBLDO, VPRESET, VWH, VWL          |
           +--------+   TC   +---------+   PCK   +------+                                  |
           | retime |<-------| program |<---+----| bddr |<---------------------------------+
           +--------+        +---------+    |    +------+
               ^ CK, CKB     +---------+    |       ^ MC
               +-------------| swallow |<---+-------+
                             +---------+

     VCTRL --> vwin --> WHI, WLO --> towrel_ctrl (on REF, FB counted) --> EN, PFDEN, PRESET, VWCLK,
                                                                         BT, BF, S, ICODE

1.2 Pins
--------

The macro (circuits/towrel.spice) has the pins below. Every control input
but OUTEN comes from a flop of towrel_ctrl on the reference clock, and
WHI, WLO and FB go back to it.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - REF
     - in
     - 50 MHz reference
   * - EN
     - in
     - bias and regulator enable
   * - PFDEN
     - in
     - PFD enable; low holds the PFD in reset
   * - PRESET
     - in
     - high ties VCTRL to VPRESET through the preset gate
   * - VWCLK
     - in
     - window comparators' clock, REF inverted
   * - BT0 to BT14
     - in
     - coarse band units, thermometer code
   * - BF0 to BF2
     - in
     - quarter-band units, thermometer code
   * - S0 to S3
     - in
     - swallow count S, N = 15 + S/2
   * - ICODE0 to ICODE2
     - in
     - pump current code
   * - FB
     - out
     - divided clock to the PFD and the logic
   * - WHI, WLO
     - out
     - VCTRL above VWH, below VWL, held from one decision to the next
   * - CK, CKB
     - out
     - full-swing complementary clock, 800 to 1000 MHz in lock
   * - OUTEN
     - in
     - output enable; low holds CLKOUT low
   * - CLKOUT
     - out
     - output clock to the PHY clock tree (1 pF), set by CK's rise and reset by CKB's
   * - VDD, VSS
     - supply
     - 1.8 V plus or minus 5 percent

1.3 Operating conditions
------------------------

The design is simulated over the conditions below. The corners combine
them as given in section 1, and rows marked for both temperature ends run
at -40 and 105 C at each corner.

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - supply VDD (V)
     - 1.71
     - 1.8
     - 1.89
   * - junction temperature (C)
     - -40
     - 27
     - 105
   * - reference frequency (MHz)
     -
     - 50
     -
   * - output frequency in lock (MHz)
     - 800
     -
     - 1000
   * - divide ratio N = 15 + S/2
     - 16.0
     -
     - 20.0
   * - load on CLKOUT, the PHY clock tree's input (pF)
     -
     - 1
     -
   * - supply ripple at 1 MHz, peak-to-peak (mV)
     -
     -
     - 10

1.4 Architecture and budgets
----------------------------

1.4.1 Loop
~~~~~~~~~~

The loop's values follow from the simulated gain of the regulated ring
rather than from a chosen gain. Near 1 V, an inverter ring that draws its
own supply changes its frequency by about 2.1 times itself per volt of
VREG, and VREG follows VCTRL, so KVCO rises almost in step with the output
frequency. Icp KVCO / N is then nearly the same for every N and band, and
a single pump current serves them all. What moves the loop gain is the
spread of KVCO over frequency, which the design took as 2.0 to 2.5 per
volt at the lock points. The simulated ring spreads further (section 8).
The bias block forces 0.15 VDD across a res_high_po resistor to make the
pump's reference current, so Icp R depends on the supply and not on the
resistor corner, and neither does the bandwidth. The design values of the
third-order type II loop, with the regulator's pole and half a reference
period of sampling delay, are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Design value
   * - pump current
     - 20.6 uA, (4 + ICODE) x 4.125 uA at the reset value ICODE = 1
   * - filter
     - R 3.3 kOhm, C1 180 pF, C2 9 pF (res_high_po and MIM)
   * - closed-loop -3 dB bandwidth of the phase transfer
     - 1.4 to 2.6 MHz
   * - phase margin
     - 55 degrees or more
   * - spread of the loop gain over corners, bands and N
     - within 30 percent either way

FB is retimed on an edge of either ring phase. With one phase only,
N = 16.5 would come out as 16 and 17 ring periods in alternate reference
cycles. VWL, VPRESET and VWH are
0.40, 0.585 and 0.77 of VDD from one ladder, so VPRESET is the centre of
the window and the pump keeps 0.39 V of headroom above VWH at 1.71 V.

1.4.2 Power
~~~~~~~~~~~

Power is budgeted at tt and 1000 MHz against the specification's 15 mW.
The shares are listed below. Two of them were raised during the design,
and towrel_ctrl's share is judged from the flow's power report.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Block
     - Budget (mW)
     - Note
   * - ring and regulator
     - 4.5
     - raised from 3.2 mW, because the ring was made twice as wide to hold
       its phase skew at slow and -40 C (section 4.9) and draws twice the
       current
   * - ckgen
     - 2.0
     - raised from 1.5 mW, because the real load on CK and CKB alone took
       the block past 1.5 mW and the skew with mismatch needs faster
       comparators (row ck_power)
   * - bddr
     - 0.5
     -
   * - swallow, program and retime
     - 1.0
     -
   * - pfd, cp, lf, bias and vwin
     - 0.5
     -
   * - obuf into the PHY tree's 1 pF
     - 5.0
     -
   * - towrel_ctrl
     - 0.5
     -
   * - total
     - 14.0
     - 12.2 mW before the two raises

1.4.3 Jitter
~~~~~~~~~~~~

The integrated jitter from 10 kHz to 25 MHz is budgeted at the measured
KVCO and at the N where it is worst, against the specification's 12 ps rms
(9 ps stretch). The lines add as a root sum of squares. Each is an
estimate from .noise and simulated sensitivities (section 4.3), because
ngspice has no periodic noise analysis. VREG follows VCTRL one to one, so
noise on either node modulates the ring with the whole KVCO, and the
regulator's and the filter resistor's lines are large. The budget by
source is given in the following table.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (ps rms)
   * - ring devices, thermal and flicker, through the impulse sensitivity
     - 4.0
   * - regulator
     - 3.6
   * - filter resistor
     - 3.0
   * - charge pump and its bias
     - 1.5
   * - ckgen, prescaler, counters and retimer
     - 2.0
   * - obuf
     - 1.0
   * - root sum of squares
     - 6.7

The supply-ripple row is budgeted at 26 ps against its 40 ps. A rejection
of 46 dB turns 10 mV of 1 MHz ripple into 0.05 mV on VREG. The loop
removes little of it, since its error transfer at 1 MHz is 0.8 to 0.97,
and about 16 ps peak-to-peak is left at 975 MHz. The delays of ckgen, the
retimer, the PFD and obuf move with VDD and may add 10 ps.

1.4.4 Window and band bank
~~~~~~~~~~~~~~~~~~~~~~~~~~

Window and bank are dimensioned as one, so that no temperature ramp after
a search calls for a hop. A search that starts with VCTRL at VPRESET and
finds the target inside the bank ends with VCTRL a few millivolts from
VPRESET. At an end of the bank, VCTRL settles away from VPRESET by the
frequency still missing divided by KVCO, and this offset uses up part of
the window. At every corner and both temperature ends the bank and window
must therefore meet two rules:

- the codes nearest 800 and 1000 MHz lock within 100 mV of VPRESET (rows
  lock_offset_800 and lock_offset_1000);
- after that offset, the ring's drift at fixed VCTRL from -40 to 105 C
  and 15 mV of comparator offset, at least 50 mV must remain to each edge
  of the window.

The rules assume that the search starts with VCTRL at VPRESET.

Half the window is narrowest at the slow corner and 1.71 V, 316 mV. ckgen
must switch over the whole window, down to VWL at the slow
corner and -40 C (row ck_low_end). A one-band hop is split into four
quarter steps 32 reference cycles apart, so that no hop slips a cycle at
N = 16 (row hop_slips).

1.4.5 Block limits
~~~~~~~~~~~~~~~~~~

The remaining budgets are limits on single blocks. Each is judged by the
row named in the table, and section 3 gives the corners and temperatures
at which it runs.

.. list-table::
   :header-rows: 1
   :widths: 36 20 20 24

   * - Item
     - Limit
     - Row
     - Reason
   * - regulator supply rejection at 1 MHz
     - at least 46 dB
     - ldo_psrr
     - keeps the supply-ripple row inside its budget (section 1.4.3)
   * - regulator output noise on VREG
     - at most 8 nV/rtHz at 1 MHz, 12 nV/rtHz at 100 kHz
     - ldo_noise_1mhz, ldo_noise_100khz
     - the regulator's jitter line of 3.6 ps
   * - regulator bandwidth
     - at least 20 MHz
     - ldo_bandwidth
     - its pole costs loop phase margin
   * - regulator dropout at 1.71 V and full ring current
     - at most 300 mV
     - ldo_dropout
     - VREG must reach VWH (1.32 V) at the slow corner
   * - pump up and down mismatch over the window
     - at most 2 percent
     - pump_mismatch
     - reference spur and static phase offset
   * - leakage into VCTRL at 105 C, pump, preset gate and regulator input
     - at most 10 nA
     - vctrl_leakage
     - VCTRL must hold while the PFD is off
   * - CK to CKB skew with mismatch at the slow corner, ring and ckgen
       together at CK's real load, at 800 and 1000 MHz
     - at most 8 ps
     - ring_ck_skew
     - the divide-by-1.5 period modulation is about twice this skew
   * - the ring's share, its CKP to CKN crossing skew, in the same runs
     - at most 4 ps
     - ring_phase_skew
     -
   * - ckgen alone on its testbench, with mismatch at the slow corner
     - at most 8 ps
     - ck_skew, ck_cross_skew
     -
   * - window comparator offset
     - at most 15 mV
     - vwin_offset, vwin_offset_cold
     - the window's edges (section 1.4.4)
   * - comparator kickback on VCTRL
     - at most 0.1 mV
     - vwin_kickback
     - a 1 mV kick each reference cycle is a spur near -38 dBc
   * - swallow counter's PCK to MC delay over the time after PCK's rise in
       which bddr still accepts an MC change, both temperature ends
     - at most 0.5
     - mc_timing
     - the counter must settle MC well inside bddr's acceptance time
   * - retimer data margin before and after the sampling ring edge
     - at least 100 ps
     - retime_margin, retime_sample_margin
     - a TC change inside a latch's aperture moves FB by half a ring period
   * - prescaler speed, both moduli, both temperature ends
     - at least 1.2 GHz
     - prescaler_speed
     - 1.2 times the highest output frequency
   * - PFD reset delay
     - about 300 ps
     - pfd_reset (150 to 600 ps)
     -
   * - KVCO from VCTRL through the regulator, at the lock points
     - 1.6 to 3.0 GHz/V
     - none (ring bench figures)
     - the range that the loop of section 1.4.1 is designed for, listed
       in signoff/pending (ring-kvco)

1.4.6 Later steps
~~~~~~~~~~~~~~~~~

Five steps follow once every row of the specification is built and met.
Each keeps every row met and adds rows of its own. They come in this
order:

1. The ring, with its band bank, and ckgen are drawn, each with a sign-off
   configuration of its own. An extracted ring runs at 0.45 to 0.8 of its
   schematic's frequency, so the ring stage is first made faster until
   band 0 of the extracted ring still puts 1000 MHz within 100 mV of
   VPRESET at slow and 105 C.
2. The oscillator gain is halved and the pump current doubled. The
   regulator takes a second input pair on a filtered copy of VPRESET, so
   that VREG follows the mean of VCTRL and VPRESET.
3. towrel_ctrl keeps four frequency set points, each with its divider value
   and band code, and relocks onto one without a search.
4. A master-slave DLL makes a quarter-cycle strobe delay from CK.
5. The loop bench runs from a package supply (1 nH and 0.5 Ohm) with
   on-chip decoupling, and the reference spur is taken from CK's own edges.

Findings 30 to 34 of the design review (section 9.6) concern steps 1, 2
and 4.

2. Operation
============

2.1 Control sequence
--------------------

towrel_ctrl (rtl/, SystemVerilog for sky130_fd_sc_hd) runs the macro at the
reference rate. It has five parts, one module a file: seq (start-up, closing
the loop and the relock rule), search (the band search), lock (the FB count,
the window comparators and lock detection), drift (the band code and its
hops) and regs (the registers), with the FB-domain count and the REF-loss
detector in towrel_ctrl_fbcount.sv. Every output to the macro comes from a
flop, so the band code moves one thermometer unit, or one coarse unit and
every quarter unit together, on one REF edge.

.. list-table::
   :header-rows: 1

   * - Step
     - What happens
     - Constant
   * - preset
     - en rises, VCTRL is held at VPRESET, the PFD is off and the band code
       is 32 (mid-range). After power-up at -40 C, VCTRL can still lie above
       VPRESET when the wait ends (section 8).
     - 1500 reference cycles (30 us)
   * - band search
     - binary over the 16 coarse bands from code 32, then quarter steps toward
       slower codes while the count is high; each trial is held 160 cycles
       before its FB edges are counted over 256, and the code whose count is
       nearest 256 wins
     - 160 and 256 cycles
   * - close
     - preset falls and pfd_en rises on the nearest code; at an end code
       whose count is still off target the end-of-bank bit is set, and
       cal_fail only when it misses by more than 51 counts of 256 (about
       100 mV of VCTRL)
     - 51 counts
   * - lock
     - four 32-cycle windows in a row whose FB count equals 32 and in which
       neither WHI nor WLO was seen; a window off by two counts or more
       raises lol and clears locked
     - registers LOCK
   * - drift tracking
     - when locked, WHI or WLO held for 16 cycles starts a hop of one band
       toward the window's centre, made as four quarter steps 32 cycles
       apart, then a hold-off
     - registers DRIFT and HOLDOFF
   * - relock
     - no lock within the relock time after closing or after lol starts the
       preset and a new search, once, also when RELOCK is lowered below the
       time already spent unlocked; the allowance returns when lock is
       declared. A search that set cal_fail gets no restart. Afterwards the
       loop stays closed on the nearest code with cal_fail set until a
       register write
     - register RELOCK
   * - lost reference
     - an FB-clocked counter, cleared by each REF edge through a two-flop
       synchroniser, pulls pfd_en low and shows lol after four FB periods
       with no REF edge; the REF domain acknowledges it when REF returns
     - 4 FB periods
   * - write of N
     - a legal write of DIVIDER, or of CTRL with bit 1 set, clears the
       status and starts the preset wait and a new search; a rejected write
       starts nothing (section 2.2)
     -

FB is counted in its own domain in 10-bit Gray code. The Gray count and
the comparators' WHI and WLO are sampled on REF's falling edge, because in
lock FB's rising edge falls within picoseconds of REF's. WHI and WLO pass a
second flop on the falling edge, and the count a second flop on the rising
edge, so that its decode and the search's arithmetic have a whole period
(doc/failures/ctrl-fb-count-half-period.md).
vwin_clk is REF inverted, so vwin decides on REF's falling edge and the
logic reads its decision a cycle later. The reset (rst_n) is asynchronous
and released on two REF edges, and on two FB edges in the FB domain.

2.2 Registers
-------------

A write takes reg_sel and reg_write high with reg_addr and reg_wdata on a
REF rising edge. A read takes reg_sel high with reg_write low, and
reg_rdata holds the value from the next rising edge on. The reset values
serve every corner, N and band. The registers, their reset values and the
values that a write may carry are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 10 16 8 14 44

   * - Address
     - Name
     - Bits
     - Reset
     - Legal writes
     - Function
   * - 0x0
     - CTRL
     - [0] enable, [1] search
     - 0x01
     - 0x00 to 0x03
     - enable low holds en and pfd_en low and VCTRL preset; a write with
       bit 1 set starts a new search (bit 1 reads 0)
   * - 0x1
     - DIVIDER
     - [3:0] S
     - 0x09
     - 0x02 to 0x0A
     - swallow count, N = 15 + S/2 for S = 2 to 10; a write that is taken
       starts a new search
   * - 0x2
     - PUMP
     - [2:0] ICODE
     - 0x01
     - 0x00 to 0x07
     - pump current (4 + ICODE) x 4.125 uA, 20.6 uA at reset
   * - 0x3
     - LOCK
     - [3:0] windows, [7:4] lol counts
     - 0x24
     - both fields 1 to 15
     - clean windows for lock (4), and the count difference in a window
       that raises lol (2)
   * - 0x4
     - DRIFT
     - [7:0]
     - 0x10
     - 0x01 to 0xFF
     - cycles of WHI or WLO before a hop (16)
   * - 0x5
     - HOLDOFF
     - [7:0]
     - 0x10
     - 0x01 to 0xFF
     - hold-off after a hop in units of 32 cycles (512 cycles, 10.24 us)
   * - 0x6
     - RELOCK
     - [7:0]
     - 0x14
     - 0x01 to 0xFF
     - time without lock before the one automatic restart, in units of 256
       cycles (5120 cycles, 102.4 us)
   * - 0x7
     - STATUS
     - read only
     -
     - none
     - [0] locked, [1] lol, [2] cal_fail, [3] end of bank, [4] restarted,
       [5] REF lost, [7:6] state (0 off, 1 preset wait, 2 search, 3 closed)
   * - 0x8
     - CODE
     - read only
     -
     - none
     - [5:0] band code, four times the coarse units plus the quarter units
   * - 0x9
     - ERROR
     - read only
     - 0x00
     - none
     - [0] write rejected, set by a write that was not taken and cleared by
       the read that returns it

A write is taken only when its whole byte is a legal value of the register,
so the bits above a field must be zero. S outside 2 to 10 cannot be counted
by the swallow counter or lies outside 800 to 1000 MHz, and a zero count
would declare lock, raise lol, hop or restart at once. Any other write, and
a write to a read-only or unused address (0x7 to 0xF), leaves every register
as it was, starts no search and sets ERROR bit 0. The bit stays set through
later writes until ERROR is read, so it reports any rejected write since the
last read. It has an address of its own because every bit of STATUS is in
use. The counts need no upper limit, because every counter in the logic
holds its field's largest value (255 relock units are 65280 cycles of a
16-bit counter).

The model's sequencer (model/control.py) follows the same rules and reset
values, and runs them around the plant in the model bench. It rejects a
write of N outside 16 to 20 in half steps in the same way, and sets its
write_error flag.

2.3 Logic bench
---------------

The logic bench (``python3 tb/logic_bench.py``, bench logic, ``make logic``)
first runs the reset test in Icarus Verilog (tb/reset_tb.sv). It holds
rst_n low with unknown and then random inputs, releases it for 4000 random
cycles with register traffic, and asserts it again with unknown inputs,
and counts the output bits that were ever unknown. Then cocotb runs
towrel_ctrl (through tb/ctrl_top.sv) around the plant of each corner
committed in tests/cases/, a reference cycle at a time. ``make cases``
writes each plant from the plant bench at its corner (section 4.1), with
the commit that it was made from and the SHA-256 digest of every project
file that its characterisation read, and tests/test_cases.py fails,
naming each file, once one of them has changed. The plant reads the
band code, pfd_en, preset, S and ICODE from the logic at each REF edge,
and gives back FB edges and the comparators' decisions at REF's falling
edge. Power-up starts from VCTRL at 0 V, so the preset's settling through the
preset gate's 27 to 36 kOhm (time constants of 4.5 to 7.7 us) is in every
search. In the long loss of REF the
plant advances a microsecond at a time and FB comes from a clock of the
plant's rate. Each case saves its checks, and the bench prints the failed
checks and the cases that ran. Every figure below is from the logic bench
run on the RTL and the committed plants.

The plants of tests/cases were written by ``make cases`` from the plant
bench at commit 1b21470, and again at fbc32d8 with the same values after a
change to the plant bench's code. In the logic bench of ``bash .ci/run`` on
a clean clone of commit 7ff5a4c, on the plants of 1b21470, the reset test
found no unknown
output bit, and all 20 cases passed every check (failures = 0, cases = 20,
rows logic_bench, logic_cases and reset_test). The table gives what each
case showed in that run.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Case
     - What it runs
     - What it showed
   * - search_lock_tt_16, _tt_20
     - power-up, search and lock at N = 16 and 20 on the tt plant at 27 C
     - codes 32 and 14, each the code whose count at VPRESET is nearest;
       lock at +1.8 and -1.3 mV from VPRESET, declared at 107.8 and
       100.1 us; 1000 more cycles in lock with no slip and no code change
   * - search_lock_slow_16, _slow_20
     - the same on the slow plant at 105 C
     - codes 6 and 0 (the bank's fast end), lock at +2.5 and +72.5 mV,
       declared at 91.8 and 75.8 us
   * - search_lock_fast_16, _fast_20
     - the same on the fast plant at -40 C
     - codes 63 (the slow end) and 47, lock at -31.9 and -2.1 mV, declared
       at 100.1 and 108.4 us
   * - cannot_succeed
     - slow plant at 105 C, N = 20, the ring at 0.45 of its tuning
     - the search ends on code 0 with the end-of-bank bit and cal_fail, the
       loop closes on it, and in 0.5 ms (five relock times) no lock and no
       restart follow; VCTRL is at 1.710 V at the end
   * - outside_window
     - tt plant with the window's upper edge 50 mV below VPRESET, so the
       loop settles outside the window
     - lock is never declared, one restart is made, and cal_fail is set at
       381.6 us; no further restart in 0.5 ms, and the loop stays closed on
       code 16
   * - end_of_bank_locks
     - slow plant at 105 C, N = 20, the ring at 0.93 of its tuning
     - code 0 counts 207.7 of 256 at VPRESET; the end-of-bank bit is set,
       cal_fail is not, and the loop locks 116.0 mV above VPRESET
   * - relock_lowered
     - tt plant at N = 19.5 with VWH 50 mV below VPRESET, so the loop never
       locks; RELOCK written to 4 (1024 cycles) 3000 cycles after closing
     - the restart comes 3 cycles after the write; before the repair it
       waited for the 16-bit count to wrap
   * - slow_band
     - tt plant at N = 20 with band switches settling in 0.5 us
     - the same code (14) as with the ring's settling, with lock declared
       at 99.5 us against 100.1 us, one 32-cycle window earlier
   * - aligned_fb
     - tt plant at N = 16, each FB edge seen by the logic moved at random
       by up to 30 ps about the plant's
     - lock declared 1.25 windows after FB settles within 50 ps of REF
   * - ref_stop_return
     - tt plant at N = 19.5, REF absent for 20 us in lock
     - pfd_en falls 7.76 FB periods after the last REF edge; locked is
       clear and lol set throughout; no code change; relock 2.6 us after
       REF returns, on the same code (16) and with no restart
   * - ref_lost_5ms
     - slow plant at 105 C, N = 19.5, 10 nA onto VCTRL and a divider that
       drops every other cycle above 1.2 GHz; REF lost for 5 ms in lock
     - the ring reaches 1.36 GHz, so FB looks slow on REF's return, and
       VCTRL rises to 1.622 V; one restart by preset and search, lock on
       code 0 (+58.0 mV) 178.0 us after REF returns
   * - drift_up, drift_down
     - tt plant at N = 19.5 in lock, the ring's tuning drifted over 100 us
       (to 0.595 and 2.869 of itself) so that VCTRL settles 0.4 of a band
       (24.0 and 25.1 mV) beyond VWH or VWL
     - one hop each way of four single quarter steps 32 cycles apart, each
       on one REF rising edge with each code bit toggling once; no slip,
       lock held, VCTRL back inside the window (1.350 and 0.725 V)
   * - write_n_locked
     - tt plant locked at N = 19.5, then a write of N = 16
     - locked clears, one preset and search, lock at N = 16 on code 32,
       +1.8 mV from VPRESET
   * - write_n_searching
     - tt plant at N = 19.5, a write of N = 20 at 60 us, in the search
     - the search is dropped, the code is 32 through the whole preset wait,
       and the new search locks at N = 20 on code 14 at 151.7 us
   * - rejected_writes_locked
     - tt plant locked at N = 19.5, then every value outside the legal
       writes of CTRL, DIVIDER, PUMP, LOCK, DRIFT, HOLDOFF and RELOCK (781
       writes) and 0x00 and 0xFF at each read-only and unused address, each
       followed by a read of ERROR and, at a writable address, of the
       register; then 16 legal writes, each end of the counts' and PUMP's
       ranges and back to reset
     - ERROR read 1 after each of the 799 writes and 0 on the read after
       each register's group; every register read back its value; lock, the
       code, S, ICODE, en, preset and pfd_en held for the 2434 cycles, with
       no slip; the legal writes were taken, left ERROR clear and kept lock
   * - rejected_writes_searching
     - tt plant at N = 19.5, a power-up search without writes, then from a
       new reset the same 799 writes in the search (cycles 1515 to 3168),
       each followed by a read of ERROR, with the register read after its
       group
     - ERROR set by every write and cleared by its read; every register
       read back its value and STATUS read state 2 (search) after every
       group; the codes, cycle by cycle, and the lock at cycle 5417 on code
       16 (the nearest, +0.6 mV from VPRESET) match the search without
       writes

The bench's fault (tests/faults/hop_quarter_units_late.patch) registers the
quarter units from the present code, one cycle behind the coarse units. In
the fault run of the same CI run the borrow moves the code by -4 and +3 on
two successive edges in drift_up, and by +4 and -3 in drift_down, so each
case fails two checks (failures = 4).

2.4 Ramp bench
--------------

The ramp bench (``python3 -m tb.ramp_bench``, bench ramp, ``make ramp``)
runs the specification's temperature ramps with towrel_ctrl's RTL in
Icarus Verilog around the committed plants of tests/cases/, through the logic bench's harness
(tb/harness.py) and top level (tb/ctrl_top.sv). Each ramp starts from
power-up at its start temperature, where the RTL searches and locks. From
the cycle in which locked is set, the plant's temperature moves linearly
to the other end over 1 ms (50,000 reference cycles), and every cycle
records VCTRL at REF's falling edge, the band code in force and the PFD's
cycle slips. The window margin is the least distance of VCTRL from VWL and
VWH over the ramp. A hop is a run of up to four single quarter steps of the
code in one direction, and any other code change counts as a hop of its
own.

The ramps run at N = 16 and 20, heating from -40 C and cooling from 105 C.
Each runs on the plant of tests/cases/ with the least static margin for
it. The static margin is the least distance from the window edges of the
lock point of the code that the model's search finds at the start
temperature, taken at 30 temperatures along the ramp. The loop follows a
1 ms ramp to within microvolts, and the static margin of each chosen plant
equalled the margin of its ramp to 0.1 mV.

The nominal ramps keep VCTRL at least 211 mV inside the window, where
drift tracking idles. Two more ramps therefore run on plants whose drift
takes VCTRL to a window edge halfway through the ramp, heating at N = 16
toward VWH and cooling at N = 20 toward VWL. Each is the plant of the
specification's ramp with the same N and direction, with every ring
frequency at the end temperature multiplied by a factor that is found by
bisection. The ring thereby gains a drift that is the same at every code
and VCTRL, and the lock point of the start code reaches the edge at the
middle of the ramp. The same search and ramp then run on the model's
sequencer (model/control.py, through model/scenarios.py) on the same
plant, and the bench pairs the hops in order. A pair differs when its
quarter steps differ in number or direction, or when a step of the RTL lies
more than one cycle from the model's step plus two cycles. The two cycles
are the RTL's two-flop synchronizer on WHI and WLO, because the model's
sequencer acts on the comparators in the cycle of their decision.

In the drift ramps at least 1,235 cycles pass from the last quarter step
of one hop to the first of the next, long after the 512 cycles of hold-off
that follow a hop's last step, so two hold-off ramps make VCTRL pass the
edge again within the hold-off. Each takes the plant and direction
of the drift ramp with the same N, crosses the temperature range in 6,000
reference cycles (120 us) and then holds the end temperature for 2,000
more. Its drift factor is found by bisection so that the start code's lock
point reaches the edge at 80 percent of the ramp. The drift per cycle is
then four to six times that of the drift ramps, and every hop after the
first waits for the hold-off. A hop counts as held back when VCTRL was
beyond the edge that the hop corrects in each of the 16 cycles (DRIFT)
before the hold-off after the previous hop ran out, since without the
hold-off the drift count would have started it there. For the RTL these
cycles are taken two cycles earlier because of its synchronizer. The gap
between hops runs from the last quarter step of one hop to the first of the
next, and a held hop follows at 512 + 16 + 32 = 560 cycles. The hops are
compared with the model's sequencer by the rule of the drift ramps. Each
held hop starts from the end of the hold-off after the one before, so a
hold-off one cycle longer or shorter in one of the two would move the
second, third and fourth hops by one, two and three cycles, and the last
two beyond the one-cycle tolerance.

In ``bash .ci/run`` on a clean clone of commit 7ff5a4c, with the RTL around
the plants that ``make cases`` wrote from the plant bench at commit
1b21470, the eight ramps gave the results of the following table. Rows
rtl_ramp_window, rtl_ramp_hops and rtl_ramp_slips read 211.1 mV, 0 and 0,
rows rtl_drift_match, rtl_drift_hops and rtl_drift_slips read 0, 9 and 0,
and rows rtl_holdoff_match, rtl_holdoff_gap and rtl_holdoff_held read 0,
560 cycles and 3, all met. The bench took 3.34 CPU minutes in that run.
The RTL's least margin is that of spec_n20_up on the fast plant, and the
model bench of the same run gave ramp_window 211.2 mV at the fast corner
(section 3).

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Ramp
     - Plant and search
     - What it showed
   * - spec_n16_up
     - tt plant (static margins of tt, slow and fast 261.2, 299.8 and
       270.9 mV), -40 to 105 C, code 36
     - VCTRL 1.052 to 1.125 V, margin 261.2 mV, no hop, no slip
   * - spec_n16_down
     - fast plant (280.3, 304.7 and 263.4 mV), 105 to -40 C, code 51
     - VCTRL 1.020 to 1.105 V, margin 263.4 mV, no hop, no slip
   * - spec_n20_up
     - fast plant (245.2, 243.5 and 211.1 mV), -40 to 105 C, code 47
     - VCTRL 1.104 to 1.244 V, margin 211.1 mV, no hop, no slip
   * - spec_n20_down
     - slow plant (265.8, 243.5 and 248.0 mV), 105 to -40 C, code 0
     - VCTRL 1.025 to 1.074 V, margin 243.5 mV, no hop, no slip
   * - drift_n16_up
     - tt plant with the ring at 105 C times exp(-0.897), toward VWH
       (1.386 V), code 36
     - nine hops toward faster codes from cycle 25,051 of the ramp, with
       gaps of 1,967 to 2,028 cycles, the last one onto code 0, after which
       VCTRL leaves the window (up to 1.538 V); every step two cycles after
       the model's; lock held, no slip
   * - drift_n20_down
     - slow plant with the ring at -40 C times exp(+2.780), toward VWL
       (0.685 V), code 0
     - sixteen hops toward slower codes from cycle 25,051, with gaps of
       1,235 to 1,516 cycles, the last one of three steps onto code 63,
       after which VCTRL leaves the window (down to 0.670 V); every step
       two cycles after the model's; lock held, no slip
   * - holdoff_n16_up
     - tt plant with the ring at 105 C times exp(-0.468), toward VWH
       (1.386 V), 6,000-cycle ramp and 2,000 cycles at 105 C, code 36
     - four hops toward faster codes from cycle 4,851, onto code 20, the
       last three held back by the hold-off and 560 cycles after the hop
       before; VCTRL above VWH at times between cycles 4,801 and 6,826, by
       up to 54 mV, and 1.347 V at the end; every step two cycles after the
       model's; lock held, no slip
   * - holdoff_n20_down
     - slow plant with the ring at -40 C times exp(+1.994), toward VWL
       (0.685 V), 6,000-cycle ramp and 2,000 cycles at -40 C, code 0
     - four hops toward slower codes from cycle 4,851, onto code 16, the
       last three held back by the hold-off and 560 cycles after the hop
       before; VCTRL below VWL at times between cycles 4,801 and 6,885, by
       up to 18 mV, and 0.689 V at the end; every step two cycles after the
       model's; lock held, no slip

3. Results
==========

.. include:: results.rst

The tables above are generated from the run folders of the sign-off run by
``make report``. signoff/pending lists every open item.

4. Method
=========

4.1 The phase-domain model
--------------------------

The model bench (``python3 model/loop_bench.py model``, bench model) first
measures at its corner, on the block netlists that signoff hands it: the
tuning of the regulated ring through ckgen at both temperature ends (the
two end bands, the bands within two of those nearest 800 and 1000 MHz at
VPRESET, with the others interpolated in log f between them, and the quarter
step and the curve's shape over the window at the band nearest 894 MHz),
the pump's up and down currents, offset charge and reset width at the reset
ICODE with FB from the retimer (its delay taken between the VDD/2 crossings
at the PFD's inputs, doc/failures/model-static-offset.md), the filter's R,
C1 and C2 from an AC run of lf, the regulator's pole with the ring's current
as load, the settling of the ring period after a band switch, and the
prescaler's retimed period modulation. From these it builds the plant of
model/plant.py, which advances the loop a reference cycle at a time in
closed form between pump events (codes in, FB edges and VCTRL out). The
model's sequencer (model/control.py), which follows towrel_ctrl's rules,
runs around it for the band search, the temperature ramps, the hops, the
cold start and the relocks. Bandwidth and phase margin
come from the linear loop of model/pll.py (third-order type II with the
regulator's pole and half a reference period of sampling delay) at the
searched code and lock voltage of each N from 16 to 20 in half steps.
The plant bench (signoff/cases.toml, model/characterise.py) runs the
model bench's characterisation alone and records every project file that
it reads. ``make cases`` runs it at tt, slow and fast outside CI and writes
each corner's plant to tests/cases/plant_CORNER.json, the input of the
plant's tests and of the logic and ramp benches. Each plant names the
commit that it was made from and carries the SHA-256 digest of every file
that its characterisation read, and tests/test_cases.py fails, naming the
files, once one of them differs from its digest.

The margin bench (``python3 model/loop_bench.py margin``, bench margin)
builds the same plant at tt and gives the bandwidth and phase margin alone,
at the corner's temperature and at both ends, for the rows phase_margin_cold
and phase_margin_hot. It leaves out the model bench's scenarios and noise
runs, so that the zero-resistor fault, which fails phase_margin_hot, reruns
a bench of 3.6 CPU minutes (its fault run in ``bash .ci/run`` on a clean
clone of commit 7ff5a4c).

4.2 The whole transistor loop
-----------------------------

The loop bench (``python3 model/loop_bench.py loop``, bench loop) measures
only what the search and the comparison need at its corner: the two end
bands, the five bands around the target and the quarter step and shape of
the nearest, with the other bands interpolated between them, and the pump,
filter and regulator. It runs the model's band search for N = 19.5 and
starts the whole macro (circuits/towrel.spice) from the searched code with
VCTRL and C1 at the model's lock voltage. A probe run up to the PFD's enable
at 100 ns gives FB's frequency from its last period before the enable (the
regulator is still settling from its start-up, so the last period is the
nearest to the frequency that the loop starts with), which the block runs'
stand-in loads miss by a few tenths of a percent, and VCTRL is trimmed by
that error over the model's KVCO. A second probe from the trimmed voltage
times FB up to the enable, and REF is placed so that its first compared edge
leads FB's by the model's static phase offset plus 0.3 ns (REF's driver
takes some 70 to 90 ps of that, so the step is about 0.2 ns). The whole loop
then starts from the trimmed voltage with REF and the window clock at that
phase from the first time point; the PFD is held reset until the enable at
100 ns, so REF's edges before it change nothing. Every node of vwin starts
from its periodic state at the run's clock phase, read from one run of vwin
alone for 250 reference cycles at the same VCTRL, as the 30 us preset leaves
it in the chip (doc/failures/vwin-loop-start.md). The run goes on to 0.9 us
at 20 ps steps (50 a VCO cycle), with trapezoidal integration and KLU. Every
node is shunted by 100 pS so that the operating point converges under KLU,
which moves the static offset by about 0.1 ps. The model is then run from
the transistor loop's own start (its frequency over FB's last period before
the enable and its first error), and model_agreement is the largest
difference of the two error sequences over the settling, in percent of the
step. A step of 0.73 ns, as used before, left the loop settling along the
zero's slow tail (R C1 = 0.45 to 0.8 us) for the whole run; with the step
near the static offset the loop is within a few tens of picoseconds of it
after 0.5 us.

The loop bench also times the rising edges of CK and of CLKOUT (obuf into
the PHY tree's 1 pF) over the same last 20 reference cycles, some 390
periods, and gives the largest change from one period to the next and the
rms of the periods about their mean, the rows ck_c2c, ck_period_rms,
clkout_c2c and clkout_period_rms. The run is noiseless, so these are the
periods' deterministic pattern (bddr's load on ckgen, which changes with
the prescaler's state, and the pump's correction once a reference cycle),
and random jitter is the estimate of section 4.3. CK's figures hold at the
lock run's 20 ps step, within 0.03 ps rms of a 5 ps step in an open-loop
deck of the ring, ckgen and the shared loads. CLKOUT's do not: at 20 ps
obuf's set and reset pulses are resolved by one or two points, and its
periods scatter some 1.4 ps rms more than at 5 ps, where they exceed CK's
by 0.16 ps rms (doc/failures/clkout-period-step.md). The two CLKOUT rows
are therefore listed in signoff/pending with the loop's figures. The
following table gives the figures beside the transistor loop's mean error
in lock (FB's edge less REF's over the last 20 reference cycles) and the
model's static phase offset, from the loop bench in ``bash .ci/run`` on a
clean clone of commit 7ff5a4c (schematic, bddr extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean error in lock (ps)
     - Model's static offset (ps)
     - CK, largest change (ps)
     - CK, rms (ps)
     - CLKOUT, largest change (ps)
     - CLKOUT, rms (ps)
   * - tt
     - -26.15
     - +6.40
     - 2.73
     - 0.83
     - 10.78
     - 2.66
   * - slow
     - -22.41
     - +10.82
     - 3.17
     - 0.77
     - 5.81
     - 1.56
   * - fast
     - -34.68
     - +20.58
     - 4.74
     - 0.86
     - 8.07
     - 1.03

The limits are 5 ps for the largest change and 2 ps for the rms.

4.3 Jitter
----------

The jitter is an estimate, because ngspice has no periodic noise analysis.
The ring's phase noise comes from its impulse sensitivity, measured with 66
small charge kicks in three transients of 20 to 26 kicks (20 phases on each
of the three nodes of one ring, one transient a node, with two doubled
kicks that check linearity and four on the other ring that check the
symmetry in the first),
and from .noise of the ring frozen at 32 points of its cycle. The regulator, the filter resistor and the pump (with the bias
that its mirrors carry) come from .noise. Each source passes its own loop
transfer at the searched code of N = 16 and N = 20, and the lines add as a
root sum of squares from 10 kHz to 25 MHz. The pump's line takes its noise
at the conducting fraction of the cycle for every offset, which overstates
its slow part and is kept as margin.

ckgen, the retimer and the PFD are driven blocks, whose device noise moves
an edge without piling up from cycle to cycle (model/edge_noise.py). For
each, kicked transients give the shift of its timing quantity per charge
into each node at points about the edge and over the rest of the event
(every node and point kicked with +q and -q, q half a percent of the
node's C VDD, one kick every other event, the event after each showing
what the kick left behind), and .noise of the block frozen at the same
points gives each node's noise current. White noise makes each event's
error independent, so its variance spreads evenly from 0 to half the event
rate; flicker is taken as one slow process a device, as for the ring.
ckgen's quantity is CK's rising edge after the ring's CKP rise, with ckgen
clocked by the ring at the searched code; its bias node, whose kicks
outlast a cycle, is taken by a steady current instead. ckgen's edges are
the clock and clock the divider, so the loop treats its noise as the
ring's. The retimer's quantity is FB's rise after CK's (CK and CKB through
kit drivers at the ring's period), the PFD's UP's width less DN's with REF
and FB together (the DN half is the UP half's mirror and counts twice; the
reset path ends both pulses alike and is not kicked). Both come once a
reference cycle, so their whole band folds below 25 MHz, and the loop
follows them in band as it follows the reference. bddr's and the counters'
timing reaches FB only through the retimer, which takes FB from a ring
edge with the retimed TC settled at least retime_margin before it; a
charge on the retimer's Q1 moves FB at most 1.3 percent as far as the same
charge on FB (44 against 3578 s/C at N = 20, model bench at tt in
``bash .ci/run`` on a clean clone of commit c941dce).

obuf's quantity is CLKOUT's rise after CK's, with CK and CKB through kit
drivers at the ring's period, EN high and the PHY tree's 1 pF and route
on CLKOUT. Its set path and driver are kicked, and the reset path, which
times CLKOUT's fall, is not. obuf is outside the loop, so its line is its
edge noise at CLKOUT with no loop transfer, one event a carrier period, and
its white part folds below half the carrier. The reference's own noise is
outside the estimate.

The PFD's, the retimer's and obuf's timing noise is taken once and serves
both N. The PFD's events do not depend on N. The retimer and obuf are
clocked through kit drivers whose edges do not change with the period,
and a kick on either leaves the next event untouched (below 0.1 percent
of its own shift), so their noise per event is taken at the shorter ring
period, that of N = 20, and obuf's white part is folded at each N's own
carrier. ckgen is clocked by the ring at each N's own code and VCTRL, and
is kicked at both.

4.4 Block benches for the loop's rows
-------------------------------------

The spur bench (model/spur_bench.py) runs the PFD, pump, bias, filter,
window comparators and regulator from REF and a delayed FB, with vwin
clocked from the inverted REF through a kit inverter as in the loop, finds the FB delay at which the pump's
net charge per cycle is zero, as in lock, and turns VCTRL's ripple at
50 MHz and 100 MHz into sidebands with the KVCO that it measures on the
regulated ring at the searched band. The prescaler bench
(model/prescaler_bench.py) runs one of two decks. On a nominal run,
benches/prescaler.spice drives ckgen from two inverter chains with the
ring's swing and edges, clocks bddr and the counters with their real loads,
and finds the top speed at both moduli and both temperature ends in steps
of 0.4 GHz from 1.2 GHz and the latest MC change that bddr still accepts.
On a mismatch run, benches/prescaler_ring.spice clocks ckgen from the ring
itself, repeats towrel_ctrl's band search at VPRESET for the codes nearest
800 and 1000 MHz, trims VREG until the ring is within 0.1 percent of each,
and takes the divide-by-1.5 period modulation untrimmed, the CK to CKB skew
and the ring's own crossing skew, with mismatch in ring, ckgen and bddr.
The two chains sit in separate decks because ngspice evaluates an idle
chain at every time step (doc/failures/prescaler-bench-run-time.md).

The ripple bench (model/ripple_bench.py) works at N = 20. An AC run gives
the regulator's transfer from VDD to VREG and to VCTRL at 1 MHz, with the
pump and filter on VCTRL and the ring's current as load, and two short
transients of the regulated ring, ckgen and the divider at VDD and
VDD + 5 mV give their sensitivities. Everything but the regulator is far faster
than 1 MHz, so its static sensitivity holds at 1 MHz. The oscillator's part
passes the loop's error transfer, the divider's the closed-loop transfer,
and ckgen's counts in full; the three amplitudes add whatever their phases.

4.5 The window comparators
--------------------------

vwin (circuits/vwin.spice) holds two StrongARM comparators, each with a
set-reset latch that keeps its decision through the precharge. They are
clocked by vwin_clk, the inverted reference, so they decide on REF's
falling edge. Every comparator input, VCTRL and the ladder taps VWH and VWL
alike, passes through two RC sections of res_high_po and MIM capacitors
(200 kOhm and 0.5 pF, then 200 kOhm and 1 pF at the gate), so the kick of
each input pair is held at the gate and the offset of the filters is common
to both inputs. The vwin bench (benches/vwin.spice) ramps VCTRL on the real
loop filter through VWH at one vwin and VWL at another with a constant pump
current of 1 mV a cycle, with VWH and VWL from the bias block. It reads
each trip point as the mean difference of the two gates over the cycle
before the decision flipped, with signoff's fixed-seed mismatch, and the
peak-to-peak of VCTRL about its ramp over ten cycles around each trip in
the nominal run (row vwin_kickback, both temperature ends). Row vwin_offset
takes ten mismatch samples at each corner. The input pairs have the least
overdrive with ss devices at -40 C, which neither the slow nor the fast
corner gives, so row vwin_offset_cold takes ten more with the slow corner's
devices and supply at -40 C. The table gives the largest offset of the ten
samples in ``bash .ci/run`` on a clean clone of commit 7ff5a4c (schematic).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - slow, -40 C
     - fast
   * - vwin_offset, vwin_offset_cold (mV)
     - at most 15
     - 5.08
     - 5.13
     - 4.47
     - 5.58

vwin is placed in the top level on VCTRL, VWH and VWL, with its clock
VWCLK and its outputs WHI and WLO as ports of the macro, and the whole
transistor loop and the spur bench clock it from the inverted REF through
a kit inverter pair, as the logic does. The design failures met on the way
are in ``doc/failures/vwin-*.md``.

4.6 Detector, divider and bias benches
--------------------------------------

The pfd, bddr, counters, retime and bias benches (benches/BENCH.spice) run
each block alone, with kit-inverter drivers and the loads that it sees in
the top level, at every corner and at -40 and 105 C. The pfd bench reads
the reset pulse on UP and DN at zero phase error, the width of UP less DN
for REF leading or lagging FB by 10 and 50 ps and leading by 200 ps, and
all four outputs while EN is low and REF and FB toggle 2 ns apart. The
bddr bench loads PCK, CK and CKB with the swallow and program counters and
the retimer, sets its two registers to each of their four states by initial
conditions on the nodes that hold them, since the operating point leaves
those dynamic nodes near mid-rail, and runs bddr at 1 GHz at each modulus
for nine PCK periods after eight CK periods of settling, and once across a
change of modulus. Its top speed and latest MC change are judged on the
prescaler bench. The counters bench runs
program and swallow from PCK at 667 and 800 MHz for every S from 2 to 10,
from pseudo-random start states, and checks that TC rises on every tenth
PCK cycle for one cycle and that MC is high for exactly S cycles after it.
The retime bench clocks the retimer at 975 MHz with PCK dividing by 1.5
and TC every 11 PCK periods, with fixed delays from its clocks to PCK and
TC. The bias bench ramps the supply over 10 us
with EN high, reads the sinks and the ladder taps from 35 to 40 us, holds
EN low from 40 to 60 us, and times the sinks' settling after the ramp and
after EN rises again. These times are the bias's alone. In the macro after
power-up, the filter has been charged to VDD while EN was low, and the sinks
start only once the ladder has pulled it down.

Where section 1.4 sets no number, the limits are the project's own. The
reset pulse must stay within a factor of two of the 300 ps in section
1.4.5. The transfer limit of 5 percent at a 10 ps error catches a dead zone
or a reset path that delays one output. With EN low, all four outputs must
stay within 0.1 V of their off levels, far below the pump switches'
thresholds. The ladder limit of 0.5 percent of VDD (9 mV at 1.8 V) keeps
the window edges near the fractions of VDD at which the pump, regulator and
ckgen benches are judged. The sinks must settle within 3 us of the end of
the supply's ramp (bias_startup, counted from the start of the ramp) or of
EN's rise (bias_enable), a tenth of the 30 us preset wait.

The table gives each row's figure at each corner, the worst of -40 and
105 C (both ends for pfd_reset), from ``bash .ci/run`` on a clean clone of
commit 7ff5a4c (schematic, with bddr extracted in the bddr bench).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - pfd_reset (ps)
     - 150 to 600
     - 352, 365
     - 455, 497
     - 285, 292
   * - pfd_transfer (%)
     - at most 5
     - 1.88
     - 1.47
     - 2.88
   * - pfd_hold (mV)
     - at most 100
     - 0.11
     - 0.11
     - 0.14
   * - bddr_moduli (failed runs of 8)
     - 0
     - 0
     - 0
     - 0
   * - counter_counts (failed runs of 18)
     - 0
     - 0
     - 0
     - 0
   * - retime_sample_margin (ps)
     - at least 100
     - 196
     - 211
     - 185
   * - retime_interval (ps)
     - at most 5
     - 0.04
     - 0.03
     - 0.03
   * - bias_ladder (% of VDD)
     - at most 0.5
     - 0.060
     - 0.066
     - 0.062
   * - bias_startup (us)
     - at most 13
     - 9.55
     - 9.88
     - 9.49
   * - bias_enable (us)
     - at most 3
     - 0.34
     - 0.56
     - 0.22

The divider bench (model/divider_bench.py) runs bddr, the counters and
the retimer together in two decks, each with one clock chain.
benches/divider.spice clocks them from pulse sources through kit drivers
with 20 fF on CK and CKB, and runs every S from 2 to 10 at its own output
frequency in one transient. Its first count starts after 22 CK periods,
by which the counters have entered their cycle from any state. For each
later S the clock's period changes at a rising edge, and the count starts
at the first FB rise 4 ns after the change. benches/divider_ring.spice
clocks the same blocks from ckgen and the ring without mismatch, with the
top level's routes, obuf on CK and CKB and the PFD on FB
(benches/loads.spice). For S = 2, 9 and 10 its control script runs towrel_ctrl's band search
at VPRESET for 800, 975 and 1000 MHz, trims VREG until the ring is within
0.2 percent of the target, and counts one FB interval, two at S = 9, where
FB alternates between CK and CKB edges. Each interval is held against N
times the mean CK period measured over it, so ckgen's rising-edge spacing
enters the 5 ps tolerance at odd S. divider_count counts the intervals of
both decks that miss by more than 5 ps, and retime_margin is the least
time in both decks between a change of the retimed TC (Q1) and a ring edge,
at every corner and at -40 and 105 C.

At slow and -40 C the ring's clocks first showed the retimer's first latch
resolving slowly, with FB's edge moving by hundreds of picoseconds between
reference cycles. After a first mend, ``signoff sim signoff/towrel.toml
divider --corner slow`` on commit b3179f7 showed the same on the stand-in
clocks at a margin of 108.5 ps. The retimer now has wider latches and a
PCK flop that drives them directly (doc/failures/retime-latch-aperture.md).

The following table gives the divider bench's figures in ``bash .ci/run``
on a clean clone of commit 7ff5a4c at each corner and temperature end
(schematic, bddr extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt, -40 C
     - tt, 105 C
     - slow, -40 C
     - slow, 105 C
     - fast, -40 C
     - fast, 105 C
   * - divider_count (missed intervals of 13)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - retime_margin (ps)
     - at least 100
     - 207.2
     - 217.7
     - 150.8
     - 169.4
     - 168.9
     - 179.0
   * - stand-in clocks, least margin (ps)
     -
     - 230.8
     - 236.3
     - 150.8
     - 169.4
     - 183.4
     - 192.2
   * - ring's clocks, margin at S = 2, 9, 10 (ps)
     -
     - 208, 207, 210
     - 218, 218, 218
     - 273, 209, 189
     - 276, 220, 197
     - 169, 169, 169
     - 180, 179, 180
   * - ring's clocks, largest interval error (ps)
     - at most 5
     - 1.1
     - 0.3
     - 1.2
     - 0.9
     - 1.2
     - 0.3
   * - codes at S = 2, 9, 10
     -
     - 36, 21, 19
     - 26, 9, 7
     - 8, 0, 0
     - 5, 0, 0
     - 63, 49, 47
     - 51, 30, 27
   * - VREG from VPRESET at S = 2, 9, 10 (mV)
     -
     - 0.3, 0.4, -0.5
     - 0.8, 2.0, 2.8
     - 1.6, 17.8, 25.6
     - -2.7, 61.4, 76.5
     - -30.1, 0.4, -0.3
     - -0.3, 1.4, -2.1

4.7 The drawn prescaler
-----------------------

bddr is the one block drawn so far. layout/bddr.py draws it with the klayout
module, and ``make layout`` writes the GDS to build/layout/bddr.gds. The two
halves, register A with merge path A and register B with merge path B, are
mirror images about the output driver, which sits on the axis with each of
its devices as two fingers around PCK. The NMOS devices stand in one row on
the VSS rail and the PMOS devices hang from the VDD rail, with substrate
and n-well taps along both rails. MC, CK, A, B and CKB cross the block on
met2 tracks in an order that the mirror maps onto itself, so CK couples to
A as CKB does to B. The contact pitch is 0.70 um rather than the minimum
0.48 um, so that li and met1 can run both on a contact column and on the
gate beside it. The diffusion between stacked devices is therefore about
0.57 um long, where the schematic's junction areas assumed 0.29 um, and the
extraction carries the drawn values. The schematic has lost its estimated
wire loads, so every bench and the whole loop simulate the extracted
netlist (capacitance only).

.. image:: bddr_layout.png

signoff/prescaler.toml signs the layout off as an analog block, with the
specification's row prescaler_speed_drawn on the extracted netlist at every
corner and both temperature ends. Its results in ``bash .ci/run`` on a
clean clone of commit 7ff5a4c are given in the following table. The
clean-clone CI run of commit e906520 gave the same.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Check or figure
     - Result
   * - DRC (the kit's KLayout deck and Magic's full rules)
     - 0 errors
   * - LVS (Magic's extraction against circuits/bddr.spice in Netgen)
     - match
   * - size (bddr.area_um2)
     - 18.36 um by 10.12 um, 185.7 um2
   * - wiring capacitance (bddr.wiring_fF)
     - 34.24 fF
   * - layout fault tests/faults/bddr_y_branch_shifted.patch
     - caught by lvs
   * - prescaler_speed_drawn, least over corners and temperature ends
     - 1.6 GHz (at least 1.2)

The extracted netlist of the run of 7ff5a4c puts the following capacitance
on each net, to ground and to other nets. The halves match within 0.1 fF,
against the schematic's estimates of 3 fF on A, B, CK, CKB and MC, 2 fF on
PCKB and PCK, and 1 fF on each register's X and Y.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15

   * - Nets
     - Half A (fF)
     - Half B (fF)
   * - A, B
     - 4.17
     - 4.25
   * - CK, CKB
     - 3.73
     - 3.68
   * - register X
     - 2.07
     - 2.01
   * - register Y
     - 2.10
     - 2.10

PCKB carries 3.77 fF, MC 1.94 fF, PCK 1.29 fF and VDD 14.43 fF. The
following table sets the figures with the extracted bddr against those with
its schematic and estimated wire loads, as compared when the layout joined
the benches. The extracted figures of that comparison are from the
clean-clone CI run of commit e906520, the schematic's top speed, MC timing
and lock figures from the clean-clone CI run of commit e76faca, and its
period modulation with the ring's clocks from ``signoff sim
signoff/towrel.toml prescaler --corner slow --samples 10`` on commit
2444e0e. The modulation was then sampled at slow and 105 C alone. The last
row of each figure is the present design in ``bash .ci/run`` on a clean
clone of commit 7ff5a4c, after the ckgen and ring mends of sections 4.8 and
4.9, with the modulation over ten samples at each temperature end. Each
cell gives the figure furthest toward its limit over both temperature ends
or the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - top speed (GHz), schematic
     - 2.4
     - 2.0
     - 2.8
   * - top speed (GHz), extracted
     - 2.0
     - 1.6
     - 2.4
   * - top speed (GHz), extracted, 7ff5a4c
     - 2.0
     - 1.6
     - 2.4
   * - period modulation with mismatch (ps), schematic
     -
     - 0.39 to 12.4
     -
   * - period modulation with mismatch (ps), extracted
     -
     - 1.42 to 15.43
     -
   * - period modulation with mismatch (ps), extracted, 7ff5a4c
     -
     - 1.23 to 11.83
     -
   * - mc_timing, schematic
     - 0.2089
     - 0.3165
     - 0.1546
   * - mc_timing, extracted
     - 0.2144
     - 0.3251
     - 0.1591
   * - mc_timing, extracted, 7ff5a4c
     - 0.2091
     - 0.3272
     - 0.1532
   * - loop lock error (ps), schematic
     - 28.82
     - 30.22
     - 47.26
   * - loop lock error (ps), extracted bddr
     - 29.22
     - 30.51
     - 42.66
   * - loop lock error (ps), extracted bddr, 7ff5a4c
     - 30.77
     - 25.59
     - 41.26

4.8 The clock generator
-----------------------

ckgen switches two PMOS comparators at the crossings of CKP and CKN and
merges their outputs, so that a rise and a fall of the comparators meet in
every edge of CK and CKB. Its testbench (benches/ckgen.spice) feeds it from
two inverter chains with the ring stage's devices on VREG and loads CK and
CKB as the top level does. Each clock carries the extracted bddr, the
retimer, the 10 fF route and obuf, whose input stage on each clock is a
kit inverter of 6 and 14 um (about 25 fF at tt), driving the PHY tree's
1 pF and route (section 4.10). The same loads
(benches/loads.spice) hang on CK and CKB in the bddr, prescaler and
ring-clocked divider decks. The retimer's TC comes from the
program counter, and bddr divides by 1.5 from a driven MC. The load on each
clock is about 60 fF. The same ckgen runs at VPRESET and 1 GHz for the
skew, duty and power, at VWL and 100 MHz and at VWH and 3.5 GHz for the
toggle counts. The earlier testbench put 35 fF on each clock and held
three copies of ckgen.

The comparators' tails carry twelve times the reference, and their 7 um
input devices load CKP and CKN with about 16 fF at tt. Mismatch in the
input devices and the mirrors moves the rising and the falling crossing in
opposite directions, so it appears as CK to CKB skew
(doc/failures/ckgen-ring-skew.md). The table gives the figures of the
ckgen bench in ``bash .ci/run`` on a clean clone of commit 7ff5a4c, with
ten mismatch samples at slow at each temperature end (schematic, bddr
extracted), and the figures of ``signoff sim signoff/towrel.toml ckgen``
on commit f32b180 with the earlier ckgen at slow and 105 C, before the
ring's mend of section 4.9 and before obuf replaced its stand-in. Power,
delay and input load at slow and fast are taken at each corner's own
temperature (105 and -40 C). The testbench's stand-in phases took the
wider ring's devices with twice their node load along with the ring's
mend. ck_high_end is judged at every corner, although the ring's band 0
at VWH runs at only about half of 3.5 GHz at the slow corner.

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - tt
     - slow
     - fast
     - slow, earlier ckgen
   * - ck_skew, ten samples at -40 C (ps)
     - at most 8
     -
     - 0.08 to 5.91
     -
     -
   * - ck_skew, ten samples at 105 C (ps)
     - at most 8
     -
     - 0.05 to 4.93
     -
     - 0.10 to 7.29
   * - ck_cross_skew, ten samples at -40 C (ps)
     - at most 8
     -
     - 2.19 to 4.48
     -
     -
   * - ck_cross_skew, ten samples at 105 C (ps)
     - at most 8
     -
     - 0.42 to 2.47
     -
     - 0.90 to 4.00
   * - ck_low_end at -40 and 105 C
     - CK toggles
     - yes
     - yes
     - yes
     - yes
   * - ck_high_end at -40 and 105 C
     - CK toggles at 3.5 GHz
     - yes
     - yes
     - yes
     - missed at -40 C
   * - ck_power (mW)
     - at most 2.0
     - 1.84
     - 1.64
     - 2.10
     - 1.38 (1.54 at tt)
   * - delay from CKP to CK (ps)
     - reported
     - 282
     - 358
     - 220
     - 408
   * - input load on CKP (fF)
     - reported
     - 16.3
     - 14.6
     - 17.2
     - 7.4

The skew of CK and CKB with ckgen clocked by the ring itself is in section
4.9.

4.9 The ring's phase skew
-------------------------

A divide-by-1.5 output takes alternate edges from CK and CKB, so its period
modulation is about twice the spacing error of their rising edges. Part of
that error is the ring's own: the threshold mismatch of its inverters
changes the two rings' duty cycles, and the rising and falling crossings of
CKP and CKN move apart by their difference. The low-threshold devices lose
overdrive at the slow corner in the cold (at VREG 1.0 V, about 0.4 V for
both types at -40 C against 0.7 V for the PMOS and 0.5 V for the NMOS at
105 C), so the same mismatch gives nearly twice the skew at -40 C. The ring's
inverters are therefore 40 and 20 um wide, its keepers a fifth of them, and
its band units twice the capacitor area of the first ring, which had skews
of up to 5.66 ps at the ring and 9.59 ps at CK at slow and -40 C
(doc/failures/ring-phase-skew-cold.md). The wider ring draws about 1.9 mA
at tt and VPRESET, and the regulator was mended for its current
(doc/failures/ldo-ring-current-doubled.md).

The prescaler bench's mismatch runs (benches/prescaler_ring.spice) clock
ckgen from the ring at the codes that towrel_ctrl's search finds for 800
and 1000 MHz, with VREG trimmed onto each, and take ten fixed-seed samples
at slow at -40 C and ten at 105 C. The table gives the range over the ten
samples at each end, the larger of the two codes in each, from ``bash
.ci/run`` on a clean clone of commit 7ff5a4c (schematic, bddr extracted),
with the same figures before the ring's mend from ``signoff sim
signoff/towrel.toml prescaler --corner slow --at temp=-40`` on commit
d447417. Each sample took 0.91 to 1.31 minutes of CPU in the run of
7ff5a4c.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - -40 C
     - 105 C
     - -40 C, earlier ring
   * - period_modulation (ps)
     - at most 20
     - 1.32 to 11.83
     - 1.23 to 8.79
     - 1.71 to 17.73
   * - ring_ck_skew, CK to CKB (ps)
     - at most 8
     - 0.68 to 7.18
     - 0.14 to 6.30
     - 0.53 to 9.59
   * - ring_phase_skew, CKP to CKN crossings (ps)
     - at most 4
     - 0.21 to 3.45
     - 0.24 to 1.85
     - 0.41 to 5.66

4.10 The output buffer
----------------------

4.10.1 Operation
~~~~~~~~~~~~~~~~

obuf drives the PHY clock tree's input from CK and CKB. CLKOUT rises a fixed
delay after each rise of CK and falls a matching delay after each rise of
CKB, so its duty cycle follows the spacing of the two rising edges, as the
prescaler does, and never a falling edge.

Each clock enters through the same inverter of 6 and 14 um, so CK and CKB
carry equal loads, close to the first stage that ckgen's output drivers were
sized for. Behind each input an edge detector makes a pulse of three gate
delays on the clock's rise, S from CK and R from CKB, which lasts 100 to 260
ps over the corners. S pulls the node G low through XMS into the output of
S's own inverter, and R's inverter pulls G high through XMR. Each edge of G
therefore comes one inverter after its pulse, and a weak keeper holds G
between the pulses. Three inverters drive CLKOUT from G, and the last of
them has a low-threshold NMOS.

A rise of CLKOUT takes an even number of inversions after the rise of CK and
a fall an odd number after the rise of CKB, so the two paths cannot be
copies of each other. They are kept the same length instead. Past the
identical pulses, the set path takes its PMOS edges in XD1 and XD3 and the
reset path in XMR and XD2, so both slow alike when the PMOS weakens against
the NMOS at cold and slow corners. The ratio of XD1 trims the remainder.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CK
     - in
     - sets CLKOUT on its rising edge
   * - CKB
     - in
     - resets CLKOUT on its rising edge
   * - EN
     - in
     - high enables the set pulses, low holds CLKOUT low
   * - CLKOUT
     - out
     - the PHY clock tree's input, 1 pF with its route
   * - VDD, VSS
     - supply
     - 1.8 V


4.10.2 Enable
~~~~~~~~~~~~~

EN gates the set pulses only. When EN falls, the high phase in progress ends
at CKB's next rise and CLKOUT stays low, with no device of the driver
fighting another. When EN rises, the first high phase starts at the next
rise of CK. EN must not change from a rise of CK until 0.4 ns after it,
because it would then cut a set pulse short. CLKOUT is held low by the reset
pulses, so the clocks must run for a cycle after EN falls.

4.10.3 Sizes
~~~~~~~~~~~~

The devices and their reasons are given in the table. Every length is 0.15
um except in the keeper.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS, PMOS (um)
     - Reason
   * - XIS, XIR
     - 6, 14
     - equal loads on CK and CKB, near the stage that ckgen's drivers were sized for
   * - XSD1, XSD2, XRD1, XRD2
     - 0.42, 0.84
     - minimum, the pulse width is three gate delays
   * - XSDN, XRDN
     - 0.84, 0.84
     - the enable gate and its copy on the reset side, held open
   * - XSP, XRP
     - 1.2, 4.8
     - NOR with four to one for the series PMOS
   * - XSI, XRI
     - 3, 2.4
     - wide NMOS that sinks G's charge through XMS, copied on R so that both pulses carry the same load
   * - XMS, XMR
     - 2.2, 3.5
     - set against each other for equal set and reset delays
   * - XKA, XKB
     - 0.42, 0.42 at 0.3 um
     - keeper, weak against XMS and XMR
   * - XD1
     - 2.2, 5
     - its ratio trims the duty cycle to 50 percent at slow
   * - XD2
     - 7.5, 19
     - fanout of about five into XD3
   * - XD3
     - 28 (low threshold), 100
     - 1 pF and its route in 120 ps at slow, within 5 mW at tt


4.10.4 Figures
~~~~~~~~~~~~~~

The buffer bench runs benches/prescaler_ring.spice, in which ckgen is
clocked by the ring at the band codes nearest 800 and 1000 MHz with VREG
trimmed onto the target, and the top level's loads include obuf with 50 fF
of route and 1 pF on CLKOUT. After eight ring periods it takes eight cycles
of CLKOUT. The duty cycle is the mean of each high time at half VDD over its
period, the rise and fall are the slowest 20 to 80 percent edges, and the
power is obuf's own supply current over the same cycles.

The figures below are from the buffer bench in ``bash .ci/run`` on a
clean clone of commit 7ff5a4c, at tt, slow and fast and in ten mismatch
samples at slow (schematic, bddr extracted).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ring frequency at the 800 MHz code (MHz)
     - 800.9
     - 801.5
     - 800.3
   * - ring frequency at the 1000 MHz code (MHz)
     - 1001.7
     - 1001.3
     - 1001.0
   * - rise, 20 to 80 percent, 800 / 1000 MHz (ps)
     - 91.2 / 91.0
     - 106.9 / 106.7
     - 76.2 / 75.8
   * - fall, 20 to 80 percent, 800 / 1000 MHz (ps)
     - 92.0 / 91.9
     - 120.0 / 119.9
     - 72.9 / 72.5
   * - slew_ps, limit 150
     - 92.0
     - 120.0
     - 76.2
   * - duty cycle, 800 / 1000 MHz (%)
     - 50.09 / 50.05
     - 50.24 / 50.20
     - 50.69 / 50.84
   * - duty_pct
     - 50.09
     - 50.24
     - 50.84
   * - power at 800 / 1000 MHz (mW)
     - 3.97 / 4.98
     - 3.64 / 4.54
     - 4.33 / 5.42


The 1 pF and its route alone take 3.40 mW at 1.8 V and 1 GHz. The duty cycle
with device mismatch at slow, untrimmed, is given for each of the ten
fixed-seed samples below. The row figure is the target farther from 50
percent.

.. list-table::
   :header-rows: 1

   * - Sample
     - 800 MHz (%)
     - 1000 MHz (%)
     - duty_pct
     - slew_ps
   * - 1
     - 49.76
     - 49.64
     - 49.64
     - 119.5
   * - 2
     - 50.09
     - 49.95
     - 50.09
     - 120.7
   * - 3
     - 50.65
     - 50.65
     - 50.65
     - 120.2
   * - 4
     - 50.64
     - 50.63
     - 50.64
     - 119.8
   * - 5
     - 50.15
     - 50.07
     - 50.15
     - 120.2
   * - 6
     - 50.34
     - 50.28
     - 50.34
     - 119.8
   * - 7
     - 50.47
     - 50.52
     - 50.52
     - 120.3
   * - 8
     - 50.03
     - 49.99
     - 50.03
     - 120.1
   * - 9
     - 50.47
     - 50.39
     - 50.47
     - 120.2
   * - 10
     - 50.38
     - 50.34
     - 50.38
     - 120.4


The duty cycle therefore stays within 49.64 and 50.65 percent against the
stretch row's 48 to 52, and the transition time within 120.7 ps against 150.
The runs at tt, slow and fast took 1.06 to 1.48 CPU minutes in that run.
The mismatch samples read the logs of the prescaler bench's runs at slow
and 105 C (section 4.9), which use the same deck, header and cells.

4.10.5 Load on CK and CKB
~~~~~~~~~~~~~~~~~~~~~~~~~

obuf replaces the stand-in of its first stage in the top level's loads
(benches/loads.spice), so the ckgen, bddr, prescaler and divider decks all
carry it. Its input stages are the stand-in's inverter, so the load on each
clock is nearly unchanged. Every figure of the run of commit 7ff5a4c in
sections 4.6 to 4.9 is taken with obuf in place.

4.10.6 Jitter and the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~

obuf's own device noise is a line of the jitter estimate (section 4.3). obuf
is outside the loop, so its edge noise reaches CLKOUT unshaped. The
transistor loop's top level holds obuf with the PHY tree's 1 pF on CLKOUT,
so row power includes it (section 6). obuf is not drawn.

4.11 The control logic in the OpenROAD flow
--------------------------------------------

4.11.1 Configuration
~~~~~~~~~~~~~~~~~~~~

towrel_ctrl is taken from its RTL to GDS by the OpenROAD flow scripts under
``$FLOW_HOME``, on the platform sky130hd, with no change to the flow or the
platform. flow/config.mk and flow/towrel_ctrl.sdc hold the design's
settings, and flow/run_flow.py runs ``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk finish drc``, times the result and prints
``setup_slack_ns``, ``hold_slack_ns`` and ``violations``. It works in
``$SIGNOFF_DIR`` when signoff runs it as the bench ``flow`` (``make flow``),
else in build/flow. The table gives the settings that differ from the
platform's.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - SYNTH_ARGS
     - -noabc
     - abc maps adders on sky130hd to slow ripple chains
   * - CORNERS
     - slow fast
     - the flow repairs timing at both corners
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_n40C_1v60
     - the ss view nearest below the supply's 1.71 V; at 1.60 V the -40 C view is slower than the 100 C one
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95
     - the ff view at the highest supply, above the supply's 1.89 V, and -40 C
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.60
     -
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns, 0.1 ns
     -
   * - TNS_END_PERCENT
     - 100
     - repair works on every failing endpoint
   * - OR_SEED
     - 20261221
     - fixed, so a run repeats
   * - NUM_CORES, TMPDIR
     - 2, /tmp
     - set by the script; Yosys's abc hangs on a long TMPDIR


4.11.2 Constraints
~~~~~~~~~~~~~~~~~~

Cell and net delays are derated by 0.95 on early paths and 1.05 on late
paths. Every input is driven by a sky130_fd_sc_hd__buf_2 and every output
carries 20 fF. The table gives the clocks and port delays of
flow/towrel_ctrl.sdc.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - clk
     - clock, 20 ns
     - the 50 MHz reference
   * - fb
     - clock, 4.5 ns
     - the ring's band 0 reaches 3.5 GHz at the fast corner, and the least N is 16, so FB runs at 219 MHz at most
   * - vwin_clk
     - clock generated from clk, inverted
     - REF inverted for the window comparators, so it carries no output delay
   * - reg_sel, reg_write, reg_addr, reg_wdata
     - input, 0 to 4 ns after clk rises
     - the SoC's register port, 20 % of the period
   * - whi, wlo
     - input, 0 to 4 ns after clk falls
     - the comparators decide as vwin_clk rises, and two flops sample them on REF's falling edge
   * - rst_n
     - false path
     - cleared at once and released through a synchroniser in each clock domain
   * - en, pfd_en, preset, bt, bf, s, icode, locked, lol, cal_fail, reg_rdata
     - output, 0 to 4 ns before clk rises
     - registered outputs to the macro and the SoC


FB and REF are asynchronous. Every path between them is held to one FB
period (4.5 ns) by ``set_max_delay -ignore_clock_latency``, with no hold
check, so that the bits of the Gray count reach the REF sampler within one
count of each other and each handshake toggle is seen before the next. A
lost reference clears pfd_en and locked and sets lol from the FB domain
while REF is missing, so these three ports get 24 ns from the FB register,
one REF period beside their output delay.

4.11.3 How the result is judged
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the flow, the script opens the final database three times in OpenROAD,
each time with one Liberty view, the SDC, propagated clocks and the flow's
OpenRCX extraction of the routed design (6_final.spef, from the platform's
one nominal rule set). The slow and fast sessions give the worst setup and
hold slack, with recovery and removal checks and the crossings' bounds
included, and the figures are the worst of the two corners. The typical
session gives the power, vectorless at OpenSTA's default activity, with FB
redefined at REF's rate because the loop runs locked.

The violations are the detailed router's DRC count and the final antenna
check's violating nets, both from the flow's metrics (5_2_route.json), and
the items of KLayout's DRC of the final GDS (6_drc.lyrdb). The platform's
deck checks li, mcon, the metals and vias up to met5 and the manufacturing
grid. Its front-end rules are switched off in the deck, so diffusion, poly
and the wells are not checked there. A missing or unreadable report, or a
slack with no constrained path behind it, makes the script exit non-zero.
LVS of the logic is not run and not claimed, because the flow's ``make lvs``
fails as installed.

4.11.4 Results
~~~~~~~~~~~~~~

The figures below come from the flow bench in ``bash .ci/run`` on a clean
clone of commit 7ff5a4c (2 cores), on the routed and extracted layout.
The table gives the worst slack at each corner with the path that sets it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Worst setup path
     - Hold slack (ns)
     - Worst hold path
   * - slow (ss, 1.60 V, -40 C)
     - 0.695
     - fbcount.lost to reg_rdata[1], held to 4.5 ns
     - 0.086
     - removal, REF's reset synchroniser to search.best_magnitude[8]
   * - fast (ff, 1.95 V, -40 C)
     - 3.434
     - FB's counter to its Gray register, in 4.5 ns
     - 0.096
     - the same removal path


Within the REF domain the worst setup slack is 1.66 ns at the slow corner,
from the count's second stage through the Gray decode to the search's best
magnitude, and within the FB domain it is 0.89 ns. The table gives the
violations by kind.

.. list-table::
   :header-rows: 1

   * - Kind
     - Count
   * - detailed routing DRC
     - 0
   * - KLayout DRC of the final GDS
     - 0
   * - antenna (violating nets, and pins)
     - 0
   * - total, ``violations``
     - 0


The table gives the size, the power and the run time.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - cells, without taps and fill
     - 1771, 283 of them flops
   * - area of those cells
     - 18055 um2
   * - die
     - 199.9 by 199.9 um, 40 % utilisation
   * - power at typical (tt, 1.80 V, 25 C), FB at 50 MHz
     - 1.35 mW, of which 0.68 mW in the clock tree
   * - power in the flow's own report, FB at 219 MHz
     - 1.66 mW at slow, 2.47 mW at fast
   * - flow run (make), wall and CPU
     - 294 s and 396 s


The power budget of section 1.4.2 gives towrel_ctrl 0.5 mW. The
vectorless estimate of 1.35 mW is over that line, mostly in the clock tree
and the flops' internal power at 50 MHz. With it, the macro and the logic
together stay under the specification's 15 mW at typical (section 6).

The first run failed setup at the slow corner by 4.54 ns, because the FB
count was decoded in half a REF period
(doc/failures/ctrl-fb-count-half-period.md). The count's second flop now
takes REF's rising edge.

The read port's STATUS bits take ``lost`` from the FB domain into reg_rdata
through no second flop. That path is held only by the 4.5 ns bound of the
crossings, and it sets the worst setup slack at the slow corner.

5. Crossings
============

``make crossings`` runs each block's shortest bench once, outside CI, at
the crossings that the specification's ranges allow: cold_slow (ss,
1.71 V, -40 C, low R and C) and hot_fast (ff, 1.71 V, 105 C, high R and C).
A row that names its temperatures keeps them there, so the rows sampled at
-40 and 105 C take ten samples at each end of each crossing, and
vctrl_leakage stays at 105 C. The target runs every bench at both crossings
and then exits non-zero, naming each, if a run failed, printed no row or
left a row unmet.

The table gives each row's figure at the two crossings from ``make
crossings`` on a clean clone of commit 8a1f5af, which finished every run
with every row met in 22 minutes (schematic, with the extracted bddr in the
ckgen, bddr, divider and prescaler benches). obuf and the buffer bench
joined the target after that run, and no run of the buffer bench at the
crossings is recorded. The retimer's margin at a
crossing is the divider bench's retime_margin, which times the retimed TC
against ckgen's edges from the ring and against the stand-in clocks at
every S. The retime bench's retime_sample_margin takes fixed delays from
its clocks to PCK and TC, so it shows the retimer alone and not its margin
in the divider.

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - cold_slow
     - hot_fast
   * - ldo_psrr (dB)
     - at least 46
     - 56.1
     - 52.2
   * - ldo_noise_1mhz, ldo_noise_100khz (nV/rtHz)
     - at most 8, 12
     - 3.40, 4.00
     - 5.21, 5.69
   * - ldo_dropout (mV)
     - at most 300
     - 226
     - 116
   * - ldo_bandwidth (MHz)
     - at least 20
     - 66.8
     - 29.1
   * - pump_mismatch (%)
     - at most 2
     - 1.72
     - 1.31
   * - vctrl_leakage at 105 C (nA)
     - at most 10
     - 0.0076
     - 0.0076
   * - ck_skew, ten samples at -40 C and ten at 105 C (ps)
     - at most 8
     - 0.02 to 5.68, 0.00 to 4.98
     - 0.23 to 4.48, 0.17 to 3.73
   * - ck_cross_skew, ten samples at -40 C and ten at 105 C (ps)
     - at most 8
     - 2.66 to 4.99, 0.49 to 2.57
     - 0.90 to 2.51, 1.18 to 2.54
   * - ck_low_end at -40 and 105 C
     - CK toggles
     - yes
     - yes
   * - ck_high_end at -40 and 105 C
     - CK toggles at 3.5 GHz
     - yes
     - yes
   * - ck_power (mW)
     - at most 2.0
     - 1.42
     - 1.81
   * - lock_offset_800, lock_offset_1000, worse of -40 and 105 C (mV)
     - within 100
     - -1.2, 71.8
     - -0.6, 1.5
   * - band_settle (ns)
     - at most 10
     - 5.07
     - 0.47
   * - bddr_moduli (failed runs of 8)
     - 0
     - 0
     - 0
   * - prescaler_speed at -40 and 105 C (GHz)
     - at least 1.2
     - 1.6, 1.6
     - 1.6, 2.0
   * - mc_timing at -40 and 105 C
     - at most 0.5
     - 0.327, 0.298
     - 0.195, 0.179
   * - period_modulation, ten samples at -40 C and ten at 105 C (ps)
     - at most 20
     - 0.80 to 11.97, 0.81 to 8.86
     - 0.93 to 9.26, 1.15 to 8.56
   * - ring_ck_skew, the same samples (ps)
     - at most 8
     - 0.21 to 7.29, 0.20 to 5.95
     - 1.04 to 6.20, 0.35 to 5.99
   * - ring_phase_skew, the same samples (ps)
     - at most 4
     - 0.22 to 3.35, 0.10 to 2.00
     - 0.12 to 2.29, 0.08 to 2.05
   * - counter_counts (failed runs of 18)
     - 0
     - 0
     - 0
   * - counters: PCK to MC (ps)
     -
     - 200
     - 132
   * - retime_margin, divider bench (ps)
     - at least 100
     - 150.5
     - 202.1
   * - divider_count, divider bench (missed intervals of 13)
     - 0
     - 0
     - 0
   * - retime_sample_margin, fixed delays (ps)
     - at least 100
     - 210.5
     - 192.3
   * - retime_interval (ps)
     - at most 5
     - 0.03
     - 0.04
   * - pfd_reset (ps)
     - 150 to 600
     - 497
     - 328
   * - pfd_transfer (%)
     - at most 5
     - 1.47
     - 2.79
   * - pfd_hold (mV)
     - at most 100
     - 0.11
     - 0.12
   * - bias_ladder (% of VDD)
     - at most 0.5
     - 0.102
     - 0.042
   * - bias_startup, bias_enable (us)
     - at most 13, 3
     - 9.91, 0.59
     - 9.96, 0.59
   * - vwin_offset, ten samples (mV)
     - at most 15
     - 4.89
     - 5.51
   * - vwin_kickback at -40 and 105 C (mV)
     - at most 0.1
     - 0.013
     - 0.0036

At commit eb7673f, before the ring's mend of section 4.9, ``signoff sim
signoff/crossings.toml prescaler --corner cold_slow`` had given up to
9.98 ps of CK to CKB skew and 5.86 ps of ring crossing skew in its ten
samples. With the present target on the tree of commit da60091, ``make
crossings CROSSING_BENCHES=prescaler CROSSING_CORNERS=cold_slow`` (twenty
samples) named ring_ck_skew at 9.83 ps and ring_phase_skew at 5.85 ps and
exited non-zero. The wider ring's bank settles more slowly after a code
change, 5.07 ns at cold_slow against the row's 10 ns.

6. Power
========

The specification bounds power at tt. The loop bench's supply power in lock
at N = 19.5 (975 MHz) is row power in section 3. It covers every block of
the macro, obuf driving the PHY tree's 1 pF and its 50 fF route included.
towrel_ctrl is outside the transistor loop, so its share comes from the
flow's vectorless estimate. The table gives the total and the shares that
the block benches and the flow measure at tt.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (mW)
     - Source
   * - macro in lock at 975 MHz, obuf included (row power)
     - 11.81
     - loop bench in ``bash .ci/run`` on a clean clone of commit 7ff5a4c (schematic, bddr extracted)
   * - of which obuf into 1 pF and its route at 1000 MHz
     - 4.98
     - buffer bench at tt, same run (schematic, bddr extracted)
   * - of which ckgen at 1 GHz with the top level's load (row ck_power)
     - 1.84
     - ckgen bench, same run (schematic, bddr extracted)
   * - towrel_ctrl at 50 MHz, FB at 50 MHz
     - 1.35
     - flow bench, same run, OpenSTA's vectorless estimate on the routed layout
   * - macro and towrel_ctrl together
     - 13.16
     - sum of the first and last lines

Without obuf the loop drew 6.78 mW in ``bash .ci/run`` on a clean clone of
commit c941dce, so obuf's share in the loop is about 5.0 mW, its budget in
section 1.4.2. Its 1 pF and route at 1.8 V and 975 MHz alone take 3.32 mW.
The ring and regulator take about 4.2 mW of the rest
(doc/failures/ldo-ring-current-doubled.md). towrel_ctrl's estimate is over
its 0.5 mW in section 1.4.2, mostly in its clock tree and the flops'
internal power, and the total stays under the specification's 15 mW.

7. Plots
========

.. image:: tuning_curves.png

The model's tuning curves at each corner, every fourth code, inside the
window, at -40 C (solid) and 105 C (dashed), from the model bench.

.. image:: lock_transients.png

The REF to FB error of the whole transistor loop after a step of about
0.2 ns from the model's static offset at each corner, with the model's
response from the same start (loop bench).

.. image:: phase_noise.png

Output phase noise at tt by source, N = 20, estimated (model bench), obuf's
unshaped line included. The three plots are those that ``make plots``
draws from ``bash .ci/run`` on a clean clone of commit 7ff5a4c.
The layout of bddr is in section 4.7 (doc/bddr_layout.png, drawn by
``make layout-plot``).

8. Known limitations
====================

- The ring's KVCO at the codes nearest 800 and 1000 MHz spans 1.20 to
  2.90 GHz/V over the corners and temperature ends, below the design range
  of 1.6 to 3.0 GHz/V (section 1.4.5) at its low end (1.20 GHz/V at fast,
  105 C and 800 MHz). The band bank places 800 MHz between -30.8 mV (fast,
  -40 C) and +0.3 mV (tt, 105 C) of VPRESET, and 1000 MHz between -3.4 mV
  (fast, 105 C) and +75.3 mV (slow, 105 C), rows lock_offset_800 and
  lock_offset_1000. Both are from the ring bench in ``bash .ci/run`` on a
  clean clone of commit 7ff5a4c (schematic). The model's bandwidth and
  phase margin hold at both temperature ends (section 3).
- The model's static phase offset comes from the pump deck with FB from
  the retimer. In the loop bench of ``bash .ci/run`` on a clean clone of
  commit 7ff5a4c (schematic, bddr extracted) the transistor loop's mean
  error in lock, FB's edge less REF's, was -26.1, -22.4 and -34.7 ps at
  tt, slow and fast, against the model's static offsets of +6.4, +10.8 and
  +20.6 ps.
  The REF side of the PFD is driven by a kit inverter pair in the benches,
  not by the chip's reference input, which is outside this macro.
- The divider's counters hold their state through an operating point, so
  every transistor run starts the divider from the state that the operating
  point gives rather than from a power-up sequence.
- In the ckgen bench bddr divides by 1.5 from a driven MC, without the
  swallow counter.
- bddr is the only block drawn. Every other block is simulated from its
  schematic with estimated wire loads, and towrel_ctrl is placed and routed
  by the flow but its LVS is not run (section 4.11).
- OUTEN is a static enable. A change within 0.4 ns after a rise of CK can
  cut one set pulse short, and CLKOUT is brought low by CKB's rise, so the
  clocks must run for a cycle after OUTEN falls (section 4.10.2).
- The logic bench closes its loops around the committed plants, a reference
  cycle at a time, so the plant reads the logic's codes and enables at
  each REF edge; pfd_en's fall on a lost REF reaches the plant at the next
  cycle boundary. vwin's isolating filters load VCTRL by about 3 pF
  below 0.5 MHz, which the model's filter, taken from lf alone, leaves
  out, and they make WHI and WLO lag VCTRL by about 0.5 us, which the
  model's sequencer and plant treat as instant.
- After power-up the preset gate charges the filter to VDD while EN is
  low. At -40 C the gate conducts weakly near VPRESET, so VCTRL is still
  above VPRESET when the 30 us preset wait ends, most at the slow corner.
  The search then ends on a slower code and the loop locks further above
  VPRESET, beyond the 100 mV of rows lock_offset_800 and lock_offset_1000
  at the slow corner and -40 C. No row of the specification fails, but
  less of the window is left for the temperature ramp than section 2.4
  gives.

9. Design review
================

The architecture and budgets of section 1.4 were reviewed before design
work, and each later step that changed them was reviewed again. Each finding below gives its failing
case, its severity, the fix and the test or run that covers it.

.. include:: design_review.rst
   :start-line: 7

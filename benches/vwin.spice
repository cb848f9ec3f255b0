vwin: trip points against the ladder taps, kickback on VCTRL, power
* ================================================================
* vwin.spice  window comparator testbench
* ================================================================
.include stimulus.spice

* ----------------------------------------------------------------
* settings
* ----------------------------------------------------------------
* The pump current moves VCTRL on the filter's 189 pF by 1 mV a cycle.
.param tref  = 20n
.param first = 5n
.param start = 0.025
.param pump  = {189p*1m/tref}
.csparam mismatch = {MC_MM_SWITCH}
.csparam period   = {tref}
.csparam begin    = {first}

* ----------------------------------------------------------------
* supplies
* ----------------------------------------------------------------
* VDDH carries the pair at the top edge alone, for its power.
VDD  vdd  0 {vdd}
VDDH vddh 0 {vdd}
VDRV vdrv 0 {vdd}

* ----------------------------------------------------------------
* clock, the inverted reference at 50 MHz, enable and preset
* ----------------------------------------------------------------
VCK  ck_in 0 pulse(0 {vdd} {first} 30p 30p {tref/2-30p} {tref})
XDCK ck_in clk vdrv 0 drive
VEN  en_in 0 {vdd}
XDEN en_in en vdrv 0 drive
VPR  pr_in 0 0
XDPR pr_in preset vdrv 0 drive

* ----------------------------------------------------------------
* references from the ladder of the bias block
* ----------------------------------------------------------------
XBIAS en ibcp ibldo vpreset vwh vwl vdd 0 bias

* sinks into the supply
VSCP  vdd ibcp  0
VSLDO vdd ibldo 0

* ----------------------------------------------------------------
* VCTRL on the loop filter, driven out of the window at each edge
* ----------------------------------------------------------------
* VCTRL starts 25 mV inside the window, held only by 10 MOhm, and a
* constant pump current then ramps it through VWH at one pair and VWL
* at the other. The kickback is read at both edges, where the decision
* changes from cycle to cycle. It grows with VCTRL, whose gates hold more
* channel charge higher up, and a pair at VPRESET read between the two
* edges at tt and at fast and -40 C.
VSH  levh 0 {0.77*vdd-start}
RSH  levh vch 10meg
ISH  0 vch pwl(0 0 {first} 0 {first+50p} {pump})
XLFH vch vpreset preset vdd 0 lf
XWH  vch vwh vwl clk whih wloh vddh 0 vwin

VSL  levl 0 {0.40*vdd+start}
RSL  levl vcl 10meg
ISL  vcl 0 pwl(0 0 {first} 0 {first+50p} {pump})
XLFL vcl vpreset preset vdd 0 lf
XWL  vcl vwh vwl clk whil wlol vdd 0 vwin

* flop inputs of the logic
Cl_whih whih 0 5f
Cl_wloh wloh 0 5f
Cl_whil whil 0 5f
Cl_wlol wlol 0 5f

.options method=trap

.control
set num_threads=1

* The kickback is microvolts on a volt, so the nominal run is solved a
* hundred times tighter than the default. The mismatch runs serve the
* trip points alone, and stop at 0.9 us, which still takes in a trip point
* 19 mV past its tap.
set stop = 1.205u
if mismatch lt 0.5
  option reltol=1e-5
else
  set stop = 0.9u
end
tran 0.1n $stop
let half   = 0.5*v(vdd)[0]
let settle = begin + 3*period

* ================================================================
* trip points
* ================================================================
* The mean of an isolated gate over a whole cycle is its port's voltage
* in a steady state. Each trip is therefore read as the difference of
* the two gates, averaged over the cycle before the edge that flipped the
* output, which leaves out the isolating filter's lag behind the ramp.
meas tran t_hi when v(whih)=$&half rise=1 td=$&settle
let edge_hi = floor((t_hi - begin)/period)
let ta = begin + (edge_hi - 1)*period
let tb = ta + period
meas tran in_hi  avg v(xwh.shc) from=$&ta to=$&tb
meas tran ref_hi avg v(xwh.shr) from=$&ta to=$&tb
let offset_hi_mv = 1e3*(in_hi - ref_hi)

meas tran t_lo when v(wlol)=$&half rise=1 td=$&settle
let edge_lo = floor((t_lo - begin)/period)
let ta = begin + (edge_lo - 1)*period
let tb = ta + period
meas tran in_lo  avg v(xwl.slc) from=$&ta to=$&tb
meas tran ref_lo avg v(xwl.slr) from=$&ta to=$&tb
let offset_lo_mv = 1e3*(in_lo - ref_lo)

let offset_mv = max(abs(offset_hi_mv), abs(offset_lo_mv))
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_mv = $&offset_mv"

if mismatch lt 0.5

* ================================================================
* kickback, ten cycles around each trip
* ================================================================
* VCTRL less the straight line through its values at the ends of the
* window, which lie a whole number of cycles apart
let ta = begin + (edge_hi - 5)*period
let tb = ta + 10*period
meas tran h0 find v(vch) at=$&ta
meas tran h1 find v(vch) at=$&tb
let rest_h = v(vch) - h0 - (h1 - h0)*(time - ta)/(tb - ta)
meas tran kick_h pp rest_h from=$&ta to=$&tb

let ta = begin + (edge_lo - 5)*period
let tb = ta + 10*period
meas tran l0 find v(vcl) at=$&ta
meas tran l1 find v(vcl) at=$&tb
let rest_l = v(vcl) - l0 - (l1 - l0)*(time - ta)/(tb - ta)
meas tran kick_l pp rest_l from=$&ta to=$&tb

let kick_high_uv = 1e6*kick_h
let kick_low_uv  = 1e6*kick_l
let kickback_mv  = 1e3*max(kick_h, kick_l)
echo "kick_high_uv = $&kick_high_uv"
echo "kick_low_uv = $&kick_low_uv"
echo "kickback_mv = $&kickback_mv"

* ================================================================
* power of the top pair, cycles 20 to 30
* ================================================================
let ta = begin + 20*period
let tb = ta + 10*period
meas tran ipair avg i(vddh) from=$&ta to=$&tb
let power_uw = -1e6*ipair*v(vdd)[0]
echo "power_uw = $&power_uw"
end
.endc

.end

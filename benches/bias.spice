bias testbench: sink currents, ladder ratios, start-up, power-down, power

* ================================================================
* bias.spice  testbench of the bias and reference block
* ================================================================

.include stimulus.spice

* ----------------------------------------------------------------
* supplies, 10 us ramp
* ----------------------------------------------------------------
Vbias VDD  0 pwl(0 0 10u {vdd})
Vload VDDL 0 pwl(0 0 10u {vdd})

* ----------------------------------------------------------------
* enable, low from 40 to 60 us
* ----------------------------------------------------------------
Ven ENI 0 pwl(0 {vdd} 40u {vdd} 40.01u 0 60u 0 60.01u {vdd})
Xden ENI EN VDDL 0 drive

* ----------------------------------------------------------------
* block and receiving mirrors
* ----------------------------------------------------------------
Xbias EN IBCP IBLDO VPRESET VWH VWL VDD 0 bias

Vmcp  DCP  IBCP  0
Vmldo DLDO IBLDO 0
XLCP  DCP  DCP  VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLLDO DLDO DLDO VDDL VDDL sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_cp   DCP     0 20f
Cw_ldo  DLDO    0 20f
Cw_vwh  VWH     0 10f
Cw_vwl  VWL     0 10f
Cw_vpre VPRESET 0 20f

* ----------------------------------------------------------------
* filter-type resistor, 3.3 kOhm, for the I x R product
* ----------------------------------------------------------------
Vrt RT 0 1
XRT RT 0 0 sky130_fd_pr__res_high_po w=0.69 l=5.89

.options method=trap

.control
set num_threads=1
tran 10n 80u

* ----------------------------------------------------------------
* running, 30 to 40 us
* ----------------------------------------------------------------
let vsup = v(vdd)[length(v(vdd))-1]
meas tran icp   avg i(vmcp)  from=35u to=40u
meas tran ildo  avg i(vmldo) from=35u to=40u
meas tran vpre  avg v(vpreset) from=35u to=40u
meas tran vh    avg v(vwh)   from=35u to=40u
meas tran vl    avg v(vwl)   from=35u to=40u
meas tran ion   avg i(vbias) from=35u to=40u
let ibcp_ua       = 1e6*icp
let ibldo_ua      = 1e6*ildo
let vpreset_ratio = vpre/vsup
let vwh_ratio     = vh/vsup
let vwl_ratio     = vl/vsup
let ladder_pct    = 100*max(abs(vpreset_ratio - 0.585), max(abs(vwh_ratio - 0.77), abs(vwl_ratio - 0.40)))
let power_uw      = -1e6*ion*vsup

* ----------------------------------------------------------------
* start-up, last time either sink is more than 5 percent off
* ----------------------------------------------------------------
let span  = time le 40u
let off1  = abs(i(vmcp)/icp - 1) gt 0.05
let off2  = abs(i(vmldo)/ildo - 1) gt 0.05
let late  = vecmax(time*span*(off1 + off2 gt 0))
let startup_us = 1e6*late

* ----------------------------------------------------------------
* EN low, 50 to 60 us
* ----------------------------------------------------------------
meas tran icp_off  avg i(vmcp)  from=55u to=60u
meas tran ildo_off avg i(vmldo) from=55u to=60u
meas tran ioff     avg i(vbias) from=55u to=60u
let en_off_na     = 1e9*max(abs(icp_off), abs(ildo_off))
let off_power_nw  = -1e9*ioff*vsup

* ----------------------------------------------------------------
* EN high again at 60 us, last time a sink is 5 percent off
* ----------------------------------------------------------------
meas tran icp_re avg i(vmcp) from=75u to=80u
let reenable_ua = 1e6*icp_re
let again       = time ge 60u
let enable_us   = 1e6*(vecmax(time*again*(off1 + off2 gt 0)) - 60u)

* ----------------------------------------------------------------
* pump current times filter resistor
* ----------------------------------------------------------------
let rfilter   = -1/i(vrt)[0]
let ixr_mv    = 1e3*icp*rfilter
let ixr_ratio = icp*rfilter/vsup

echo "ibcp_ua = $&ibcp_ua"
echo "ibldo_ua = $&ibldo_ua"
echo "vpreset_ratio = $&vpreset_ratio"
echo "vwh_ratio = $&vwh_ratio"
echo "vwl_ratio = $&vwl_ratio"
echo "ladder_error_pct = $&ladder_pct"
echo "startup_us = $&startup_us"
echo "enable_us = $&enable_us"
echo "en_off_na = $&en_off_na"
echo "power_uw = $&power_uw"
echo "off_power_nw = $&off_power_nw"
echo "reenable_ua = $&reenable_ua"
echo "ixr_mv = $&ixr_mv"
echo "ixr_ratio = $&ixr_ratio"
.endc

.end

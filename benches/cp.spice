cp testbench: currents, matching, code steps, dump node, leakage, reset-pulse charge, power
* ================================================================
* cp.spice  charge pump testbench
* ================================================================
.include stimulus.spice

* ----------------------------------------------------------------
* supplies
* ----------------------------------------------------------------
* The drivers have their own supply, so VDD1 and VDD2 carry the
* pump alone.
VDD1 vdd1 0 {vdd}
VDD2 vdd2 0 {vdd}
VDRV vddd 0 {vdd}

* ----------------------------------------------------------------
* DC pump, VCTRL held by a source
* ----------------------------------------------------------------
VUP   upin   0 0
VUPB  upbin  0 {vdd}
VDN   dnin   0 0
VDNB  dnbin  0 {vdd}
VC0   c0in   0 0
VC1   c1in   0 0
VC2   c2in   0 {vdd}
XUP   upin   up   vddd 0 drive
XUPB  upbin  upb  vddd 0 drive
XDN   dnin   dn   vddd 0 drive
XDNB  dnbin  dnb  vddd 0 drive
XC0   c0in   c0   vddd 0 drive
XC1   c1in   c1   vddd 0 drive
XC2   c2in   c2   vddd 0 drive
IB1   ibn1   0    10u
VCT   vct    0    1.05
X1    up upb dn dnb ibn1 c0 c1 c2 vct vdd1 0 cp

* ----------------------------------------------------------------
* pulsed pump into the loop filter
* ----------------------------------------------------------------
* UP and DN both high for 300 ps once a reference period, as in lock.
VUP2  upin2  0 PULSE(0 {vdd} 2n 50p 50p 250p 20n)
VUPB2 upbin2 0 PULSE({vdd} 0 2n 50p 50p 250p 20n)
VDN2  dnin2  0 PULSE(0 {vdd} 2n 50p 50p 250p 20n)
VDNB2 dnbin2 0 PULSE({vdd} 0 2n 50p 50p 250p 20n)
XUP2  upin2  up2  vddd 0 drive
XUPB2 upbin2 upb2 vddd 0 drive
XDN2  dnin2  dn2  vddd 0 drive
XDNB2 dnbin2 dnb2 vddd 0 drive
XC02  c0in   c02  vddd 0 drive
XC12  c1in   c12  vddd 0 drive
XC22  c2in   c22  vddd 0 drive
IB2   ibn2   0    10u
X2    up2 upb2 dn2 dnb2 ibn2 c02 c12 c22 vcp2 vdd2 0 cp
VAM   vcp2   vlf  0
C2    vlf    0    9p
RLF   vlf    vc1  3.3k
C1    vc1    0    180p
* 1 GOhm only gives the DC analyses a path to 1.05 V.
VHOLD vhold  0    1.05
RHOLD vhold  vlf  1g
.ic v(vlf)=1.05 v(vc1)=1.05 v(vcp2)=1.05

.options method=trap

.control
set num_threads=1
op
let vh = v(vdd1)
set vh = $&vh

* ---------------------------------------------------------------- up and down at 1.05 V, code 4
alter VUP  dc = $vh
alter VUPB dc = 0
op
let iup_ua = 1e6*i(VCT)
echo "iup_ua = $&iup_ua"
alter VUP  dc = 0
alter VUPB dc = $vh
alter VDN  dc = $vh
alter VDNB dc = 0
op
let idn_ua = -1e6*i(VCT)
echo "idn_ua = $&idn_ua"

* ---------------------------------------------------------------- matching over the window, codes 4 and 1
* The window runs from VWL to VWH, 0.40 to 0.77 of VDD. Every DC point
* of this deck falls back to gmin stepping, so each sweep has 13 points.
let level = 0.40*$vh
set vwl = $&level
let level = 0.77*$vh
set vwh = $&level
let level = ($vwh - $vwl)/12
set vstep = $&level
set worst = 0
foreach code 4 1
  let level = $vh*($code % 2)
  set v0 = $&level
  let level = $vh*floor($code/4)
  set v2 = $&level
  alter VC0 dc = $v0
  alter VC1 dc = 0
  alter VC2 dc = $v2
  alter VUP  dc = 0
  alter VUPB dc = $vh
  alter VDN  dc = $vh
  alter VDNB dc = 0
  dc VCT $vwl $vwh $vstep
  let idn_sweep = -i(VCT)
  set dnplot = $curplot
  alter VDN  dc = 0
  alter VDNB dc = $vh
  alter VUP  dc = $vh
  alter VUPB dc = 0
  dc VCT $vwl $vwh $vstep
  let iup_sweep = i(VCT)
  let mismatch = 200*abs(iup_sweep - {$dnplot}.idn_sweep)/(iup_sweep + {$dnplot}.idn_sweep)
  let mismatch_code = vecmax(mismatch)
  echo "mismatch_code{$code}_pct = $&mismatch_code"
  if mismatch_code gt $worst
    set worst = $&mismatch_code
  end
end
echo "mismatch_pct = $worst"

* ---------------------------------------------------------------- code steps, up and down
set codemm = 0
foreach code 0 1 2 3 4 5 6 7
  let level = $vh*($code % 2)
  set v0 = $&level
  let level = $vh*(floor($code/2) % 2)
  set v1 = $&level
  let level = $vh*floor($code/4)
  set v2 = $&level
  alter VC0 dc = $v0
  alter VC1 dc = $v1
  alter VC2 dc = $v2
  alter VDN  dc = 0
  alter VDNB dc = $vh
  alter VUP  dc = $vh
  alter VUPB dc = 0
  op
  let icode = 1e6*i(VCT)
  set name = cp.i_code$code
  echo "{$name}_ua = $&icode"
  set iup = $&icode
  alter VUP  dc = 0
  alter VUPB dc = $vh
  alter VDN  dc = $vh
  alter VDNB dc = 0
  op
  let idn = -1e6*i(VCT)
  let err = 200*abs($iup - idn)/($iup + idn)
  if err gt $codemm
    set codemm = $&err
  end
end
echo "code_mismatch_pct = $codemm"
alter VC0 dc = 0
alter VC1 dc = 0
alter VC2 dc = $vh

* ---------------------------------------------------------------- both off: dump node and leakage
alter VUP  dc = 0
alter VUPB dc = $vh
alter VDN  dc = 0
alter VDNB dc = $vh
dc VCT 0.7 1.3 0.05
let dump_err = abs(v(x1.dump) - v(vct))
let dump_err_mv = 1000*vecmax(dump_err)
echo "dump_err_mv = $&dump_err_mv"
op
let leak_na = 1e9*abs(i(VCT))
echo "leak_na = $&leak_na"

* ---------------------------------------------------------------- reset pulse into the filter
tran 10p 32.5n
meas tran q_fc integ i(VAM) from=12n to=32n
meas tran i_vdd avg i(VDD2) from=12n to=32n
let zero_err_fc = 1e15*q_fc
echo "zero_err_fc = $&zero_err_fc"
let power_uw = -1e6*i_vdd*$vh
echo "power_uw = $&power_uw"
.endc
.end

ckgen: skew, duty cycle, delay and power over the VREG range
* ================================================================
* ckgen.spice  clock generator testbench
* ================================================================
.include stimulus.spice

* ring phase driver for the bottom of the VREG range
* The kit's standard devices barely conduct at 0.72 V, so the driver in
* stimulus.spice does not toggle there. This copy has the same sizes on
* low-threshold devices and stands in for the ring's own output stage.
.subckt ckgen_drive_lvt IN OUT VDD VSS
XP1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ckgen_drive_lvt

* ================================================================
* nominal, VREG 1.05 V at 1 GHz
* ================================================================
VDD   vdd   0 {vdd}
VREG  vreg  0 1.05
VINP  inp   0 pulse(0    1.05 0.2n 40p 40p 460p  1000p)
VINN  inn   0 pulse(1.05 0    0.2n 40p 40p 460p  1000p)
XDP   inp   ckp_w vreg 0 drive
XDN   inn   ckn_w vreg 0 drive
Cw_p  ckp_w 0 3f
Cw_n  ckn_w 0 3f
VQP   ckp_w ckp   0
XCK   ckp   ckn_w ck ckb vdd 0 ckgen
Cw_ck  ck   0 35f
Cw_ckb ckb  0 35f

* ================================================================
* low end, VREG 0.72 V at 0.6 GHz
* ================================================================
VDDL  vddl  0 {vdd}
VREGL vregl 0 0.72
VINPL inpl  0 pulse(0    0.72 0.2n 40p 40p 793p  1666p)
VINNL innl  0 pulse(0.72 0    0.2n 40p 40p 793p  1666p)
XDPL  inpl  ckpl vregl 0 ckgen_drive_lvt
XDNL  innl  cknl vregl 0 ckgen_drive_lvt
Cw_pl ckpl  0 3f
Cw_nl cknl  0 3f
XCKL  ckpl  cknl ckl ckbl vddl 0 ckgen
Cw_ckl  ckl  0 35f
Cw_ckbl ckbl 0 35f

* ================================================================
* high end, VREG 1.39 V at 1.6 GHz
* ================================================================
VDDH  vddh  0 {vdd}
VREGH vregh 0 1.39
VINPH inph  0 pulse(0    1.39 0.2n 40p 40p 272.5p 625p)
VINNH innh  0 pulse(1.39 0    0.2n 40p 40p 272.5p 625p)
XDPH  inph  ckph vregh 0 drive
XDNH  innh  cknh vregh 0 drive
Cw_ph ckph  0 3f
Cw_nh cknh  0 3f
XCKH  ckph  cknh ckh ckbh vddh 0 ckgen
Cw_ckh  ckh  0 35f
Cw_ckbh ckbh 0 35f

* minbreak keeps the coincident edges of the two input sources from
* collapsing the time step
.options method=trap minbreak=1e-15
.tran 1p 12n

.control
set num_threads=1
run

meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2

* A failed measure keeps its old value, so every edge time starts at -1 and a
* figure is printed only when all of its edges were found.
let tp = -1
let tn = -1
let tckr = -1
let tckbf = -1
let tckf = -1
let tckbr = -1
let tpl = -1
let tnl = -1
let tckrl = -1
let tckbfl = -1
let tckfl = -1
let tckbrl = -1
let tph = -1
let tnh = -1
let tckrh = -1
let tckbfh = -1
let tckfh = -1
let tckbrh = -1

* ---------------------------------------------------------------- nominal
* Edge pairs start at a CKP rise and a CKN rise after the start-up.
let per = 1e-9
let vin = 1.05/2
meas tran tp    when v(ckp)=$&vin     rise=1 td=6n
meas tran tn    when v(ckn_w)=$&vin   rise=1 td=$&tp
meas tran tckr  when v(ck)=$&vhalf    rise=1 td=$&tp
meas tran tckbf when v(ckb)=$&vhalf   fall=1 td=$&tp
meas tran tckf  when v(ck)=$&vhalf    fall=1 td=$&tn
meas tran tckbr when v(ckb)=$&vhalf   rise=1 td=$&tn
meas tran iavg avg i(VDD) from=6n to=10n
let power = -1e3*iavg*vsup
echo "power_mw = $&power"
if (tp > 0) & (tn > 0) & (tckr > 0) & (tckbf > 0) & (tckf > 0) & (tckbr > 0)
  let skew = 1e12*max(abs(tckr - tckbf), abs(tckf - tckbr))
  let duty = 100*(tckf - tckr)/per
  let delay = 1e12*(tckr - tp)
  let qa = tp - 0.3*per
  let qb = tp + 0.2*per
  meas tran qin integ i(VQP) from=$&qa to=$&qb
  let cin = 1e15*qin/1.05
  echo "skew_ps = $&skew"
  echo "duty_pct = $&duty"
  echo "delay_ps = $&delay"
  echo "cin_ff = $&cin"
end

* ---------------------------------------------------------------- low end
let per = 1.666e-9
let vin = 0.72/2
meas tran tpl    when v(ckpl)=$&vin    rise=1 td=6n
meas tran tnl    when v(cknl)=$&vin    rise=1 td=$&tpl
meas tran tckrl  when v(ckl)=$&vhalf   rise=1 td=$&tpl
meas tran tckbfl when v(ckbl)=$&vhalf  fall=1 td=$&tpl
meas tran tckfl  when v(ckl)=$&vhalf   fall=1 td=$&tnl
meas tran tckbrl when v(ckbl)=$&vhalf  rise=1 td=$&tnl
if (tpl > 0) & (tnl > 0) & (tckrl > 0) & (tckbfl > 0) & (tckfl > 0) & (tckbrl > 0)
  let skewl = 1e12*max(abs(tckrl - tckbfl), abs(tckfl - tckbrl))
  let dutyl = 100*(tckfl - tckrl)/per
  echo "skew_lo_ps = $&skewl"
  echo "duty_lo_pct = $&dutyl"
end

* ---------------------------------------------------------------- high end
let per = 0.625e-9
let vin = 1.39/2
meas tran tph    when v(ckph)=$&vin    rise=1 td=6n
meas tran tnh    when v(cknh)=$&vin    rise=1 td=$&tph
meas tran tckrh  when v(ckh)=$&vhalf   rise=1 td=$&tph
meas tran tckbfh when v(ckbh)=$&vhalf  fall=1 td=$&tph
meas tran tckfh  when v(ckh)=$&vhalf   fall=1 td=$&tnh
meas tran tckbrh when v(ckbh)=$&vhalf  rise=1 td=$&tnh
if (tph > 0) & (tnh > 0) & (tckrh > 0) & (tckbfh > 0) & (tckfh > 0) & (tckbrh > 0)
  let skewh = 1e12*max(abs(tckrh - tckbfh), abs(tckfh - tckbrh))
  let dutyh = 100*(tckfh - tckrh)/per
  echo "skew_hi_ps = $&skewh"
  echo "duty_hi_pct = $&dutyh"
end
.endc
.end

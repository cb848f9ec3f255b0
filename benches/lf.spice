loop filter: element values, preset time and leakage
* ================================================================
* lf.spice  loop filter testbench
* ================================================================
.include stimulus.spice

VDD  vdd 0 {vdd}

* preset from a 40 kOhm ladder tap
VPS  vps 0 {0.585*vdd}
RPS  vps vpreset 40k
VPR  prin 0 pwl(0 0 100n 0 110n {vdd})
XDI  prin prin_b vdd 0 drive
XDP  prin_b preset vdd 0 drive
XLF1 vctrl vpreset preset vdd 0 lf
.ic v(vctrl)=0 v(xlf1.vz)=0

* impedance, biased through 1 GOhm
VB2  vb2 0 1.05
RB2  vb2 vctrl2 1g
IAC  0 vctrl2 dc 0 ac 1
XLF2 vctrl2 vb2 0 vdd 0 lf

* leakage with the gate off, window ends across it
VC3  vctrl3 0 {0.77*vdd}
VP3  vp3 0 {0.40*vdd}
XLF3 vctrl3 vp3 0 vdd 0 lf

* leakage into VCTRL, pump off, preset gate off, regulator input
* Each block reaches VCTRL through its own ammeter, so that no leakage
* hides another of opposite sign.
VON    onin   0 {vdd}
VOFF   offin  0 0
XDEN4  onin   en4    vdd 0 drive
XDUP4  offin  up4    vdd 0 drive
XDUPB4 onin   upb4   vdd 0 drive
XDDN4  offin  dn4    vdd 0 drive
XDDNB4 onin   dnb4   vdd 0 drive
XDC04  onin   c04    vdd 0 drive
XDC14  offin  c14    vdd 0 drive
XDC24  offin  c24    vdd 0 drive
XDPR4  offin  preset4 vdd 0 drive
XBIAS4 en4 ibcp4 ibldo4 vpreset4 vwh4 vwl4 vdd 0 bias
VCT4   vct4   0      {0.585*vdd}
VAMCP  vct4   vcp4   0
VAMLF  vct4   vlf4   0
VAMLDO vct4   vldo4  0
XCP4   up4 upb4 dn4 dnb4 ibcp4 c04 c14 c24 vcp4 vdd 0 cp
XLF4   vlf4 vpreset4 preset4 vdd 0 lf
XLDO4  vldo4 en4 ibldo4 vreg4 vdd 0 ldo
RRING4 vreg4  0      350  $ ring stand-in, 3 mA

.options method=trap

.control
set num_threads=1

op
let leak_na = -1e9*i(VC3)
echo "leak_na = $&leak_na"

* window ends, VWL and VWH, kept as variables that every plot sees
let level = 0.40*v(vdd)
set vwl = $&level
let level = 0.77*v(vdd)
set vwh = $&level
let level = ($vwh - $vwl)/12
set vstep = $&level

ac dec 1 100 1g
let y = 1/v(vctrl2)
let w = 2*pi*frequency
let ctot = imag(y[0])/real(w[0])
let c2 = imag(y[7])/real(w[7])
let yb = y[4] - j(1)*real(w[4])*c2
let r_kohm = real(1/yb)/1000
let c1_pf = 1e12*(ctot - c2)
let c2_pf = 1e12*c2
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"

tran 10n 35u
meas tran vsettled find v(vctrl) at=30u
meas tran vtarget find v(vps) at=30u
let err_mv = 1000*abs(vsettled - vtarget)
echo "preset_err_mv = $&err_mv"

* ---------------------------------------------------------------- leakage on VCTRL over the window
* The default gmin of 1 pS across every junction is as large as the
* leakage, so the sweep runs at 10 fS. The transient operating point is
* turned off first, because it gives no DC solution, so a sweep that does
* not converge fails the run instead.
optran 1 1 1 0 0 0
option gmin=1e-14
dc VCT4 $vwl $vwh $vstep
let cp_leak = 1e9*abs(i(VAMCP))
let gate_leak = 1e9*abs(i(VAMLF))
let ldo_leak = 1e9*abs(i(VAMLDO))
let total_leak = cp_leak + gate_leak + ldo_leak
let cp_leak_na = vecmax(cp_leak)
let gate_leak_na = vecmax(gate_leak)
let ldo_leak_na = vecmax(ldo_leak)
let vctrl_leak_na = vecmax(total_leak)
echo "cp_leak_na = $&cp_leak_na"
echo "gate_leak_na = $&gate_leak_na"
echo "ldo_leak_na = $&ldo_leak_na"
echo "vctrl_leak_na = $&vctrl_leak_na"
.endc
.end

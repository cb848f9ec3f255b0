loop filter: element values, preset time and leakage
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

.options method=trap

.control
set num_threads=1

op
let leak_na = -1e9*i(VC3)
echo "leak_na = $&leak_na"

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
.endc
.end

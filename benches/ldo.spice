ldo: tracking, bandwidth, PSRR, noise, dropout and ring load
.include stimulus.spice

* ---------------------------------------------------------------- supplies and enable
VDD   vdd   0 {vdd}
VDDA  vdda  0 {vdd}
VDDB  vddb  0 {vdd} ac 1
VENI  en_in 0 {vdd}
XDEN  en_in en vdd 0 drive

* ---------------------------------------------------------------- transfer, noise and power, window centre, 700 Ohm
VCA   vctrl_a 0 {0.585*vdd} ac 1
IBA   ibn_a   0 10u
XA    vctrl_a en ibn_a vreg_a vdda 0 ldo
RLA   vreg_a  0 700
CLA   vreg_a  0 2p

* ---------------------------------------------------------------- stability at 0.5 mA, bottom of the window
VCC   vctrl_c 0 {0.40*vdd} ac 1
IBC   ibn_c   0 10u
XC    vctrl_c en ibn_c vreg_c vdd 0 ldo
RLC   vreg_c  0 1.44k
CLC   vreg_c  0 2p

* ---------------------------------------------------------------- stability at full current, top of the window
VCD   vctrl_d 0 {0.77*vdd} ac 1
IBD   ibn_d   0 10u
XD    vctrl_d en ibn_d vreg_d vdd 0 ldo
RLD   vreg_d  0 700
CLD   vreg_d  0 2p

* ---------------------------------------------------------------- PSRR at full dropout
VCB   vctrl_b 0 {0.77*vdd}
IBB   ibn_b   0 10u
XB    vctrl_b en ibn_b vreg_b vddb 0 ldo
RLB   vreg_b  0 700
CLB   vreg_b  0 2p

* ---------------------------------------------------------------- tracking at 1.5 mA and dropout at 700 Ohm
VCE   vctrl_e 0 {0.585*vdd}
IBE   ibn_e   0 10u
XE    vctrl_e en ibn_e vreg_e vdd 0 ldo
ILE   vreg_e  0 1.5m
CLE   vreg_e  0 2p
IBF   ibn_f   0 10u
XF    vctrl_e en ibn_f vreg_f vdd 0 ldo
RLF   vreg_f  0 700
CLF   vreg_f  0 2p

* ---------------------------------------------------------------- enable and 1 GHz ring current
* The pulse load starts after the regulator is up, 3 mA for half of
* every cycle, so 1.5 mA on average.
VENT  ent_in  0 pwl(0 0 50n 0 50.1n {vdd})
XDET  ent_in ent vdd 0 drive
VCT   vctrl_t 0 {0.585*vdd}
IBT   ibn_t   0 10u
XT    vctrl_t ent ibn_t vreg_t vdd 0 ldo
ILT   vreg_t  0 pulse(0 3m 150n 50p 50p 450p 1n)
CLT   vreg_t  0 2p

.options method=trap

.control
set num_threads=1

* operating point and own current
op
let vddv  = v(vdd)
let iown  = -i(VDDA) - v(vreg_a)/700
let power_uw = 1e6*vddv*iown
echo "power_uw = $&power_uw"

* tracking over the window at 1.5 mA, dropout at 700 Ohm
dc VCE 0.6 1.9 0.002
let vsup = v(vdd)[0]
let vlo = 0.40*vsup
let vhi = 0.77*vsup
let vmid = 0.585*vsup
let aerr = abs(v(vreg_e) - v(vctrl_e))
meas dc track max aerr from=$&vlo to=$&vhi
let track_mv = 1000*track
echo "track_mv = $&track_mv"
let derr = v(vctrl_e) - v(vreg_f)
meas dc err_mid find derr at=$&vmid
let err_lim = err_mid + 0.01
meas dc vc_drop when derr=$&err_lim rise=1
meas dc vreg_drop find v(vreg_f) when derr=$&err_lim rise=1
let dropout_mv = 1000*(vsup - vreg_drop)
echo "dropout_mv = $&dropout_mv"

* closed-loop transfer and supply rejection
ac dec 40 10k 1g
let ga = db(v(vreg_a))
let gc = db(v(vreg_c))
let gd = db(v(vreg_d))
let ga0 = ga[0]
let gc0 = gc[0]
let gd0 = gd[0]
let lim_a = ga0 - 3
meas ac f3a when ga=$&lim_a fall=1
meas ac f3d when gd=$&lim_a fall=1
let bw_mhz = min(f3a, f3d)/1e6
echo "bw_mhz = $&bw_mhz"
let pka = vecmax(ga) - ga0
let pkc = vecmax(gc) - gc0
let pkd = vecmax(gd) - gd0
let peaking_db = max(max(pka, pkc), pkd)
echo "peaking_db = $&peaking_db"
let rej = -db(v(vreg_b))
meas ac psrr find rej at=1meg
let psrr_1mhz_db = psrr
echo "psrr_1mhz_db = $&psrr_1mhz_db"

* output noise, 0.1 to 25 MHz
noise v(vreg_a) VCA dec 20 100k 25meg
setplot noise1
let nv = 1e9*onoise_spectrum
let noise_max_nv = vecmax(nv)
let noise_1mhz_nv = nv[20]
echo "noise_max_nv = $&noise_max_nv"
echo "noise_1mhz_nv = $&noise_1mhz_nv"

* enable and ring current
tran 10p 220n
meas tran voff find v(vreg_t) at=45n
meas tran vmax max v(vreg_t) from=200n to=220n
meas tran vmin min v(vreg_t) from=200n to=220n
meas tran vavg avg v(vreg_t) from=200n to=220n
let vmid = 0.585*v(vdd)[0]
let off_mv = 1000*voff
let ripple_mv = 1000*(vmax - vmin)
let load_err_mv = 1000*(vavg - vmid)
echo "off_mv = $&off_mv"
echo "ripple_mv = $&ripple_mv"
echo "load_err_mv = $&load_err_mv"
.endc
.end

ldo: tracking, bandwidth, PSRR, noise, dropout and ring load
* ================================================================
* ldo.spice  regulator testbench
* ================================================================
.include stimulus.spice

* ----------------------------------------------------------------
* supplies and enable
* ----------------------------------------------------------------
VDD   vdd     0 {vdd}
VDDA  vdda    0 {vdd}
VDDB  vddb    0 {vdd} ac 1
VDDT  vddt    0 {vdd}
VENI  en_in   0 {vdd}
XDEN  en_in   en   vdd 0 drive
VENA  en_a_in 0 {vdd}
XDENA en_a_in en_a vdd 0 drive
VOFI  off_in  0 0
XDOF  off_in  off  vdd 0 drive

* ----------------------------------------------------------------
* transfer at the window centre, bottom and top
* ----------------------------------------------------------------
* Each output carries a resistor and a stand-in for the ring, and the
* control section switches between them. The ring's current grows about
* as VREG to the power 3.2, so the stand-in is its incremental
* resistance VREG/(3.2 I), returned to 0.69 VREG.
* Ideal 10 uA sinks stand in for the bias block, which gives 8.0 uA at
* slow and 12.3 uA at fast.
VCA  vctrl_a 0 {0.585*vdd} ac 1
IBA  ibn_a   0 10u
XA   vctrl_a en_a ibn_a vreg_a vdda 0 ldo
RSA  vreg_a  0      350
RRA  vreg_a  ring_a 1e12
VRA  ring_a  0      {0.69*0.585*vdd}
CLA  vreg_a  0      2p

VCC  vctrl_c 0 {0.40*vdd} ac 1
IBC  ibn_c   0 10u
XC   vctrl_c en ibn_c vreg_c vdd 0 ldo
RSC  vreg_c  0      720
RRC  vreg_c  ring_c 1e12
VRC  ring_c  0      {0.69*0.40*vdd}
CLC  vreg_c  0      2p

VCD  vctrl_d 0 {0.77*vdd} ac 1
IBD  ibn_d   0 10u
XD   vctrl_d en ibn_d vreg_d vdd 0 ldo
RSD  vreg_d  0      350
RRD  vreg_d  ring_d 1e12
VRD  ring_d  0      {0.69*0.77*vdd}
CLD  vreg_d  0      2p

* ----------------------------------------------------------------
* PSRR at full dropout
* ----------------------------------------------------------------
VCB  vctrl_b 0 {0.77*vdd}
IBB  ibn_b   0 10u
XB   vctrl_b en ibn_b vreg_b vddb 0 ldo
RSB  vreg_b  0 350
CLB  vreg_b  0 2p

* ----------------------------------------------------------------
* tracking at 3 mA, and dropout at 6.5 mA, the ring's current at VWH at fast and -40 C
* ----------------------------------------------------------------
VCE  vctrl_e 0 {0.585*vdd}
IBE  ibn_e   0 10u
XE   vctrl_e en ibn_e vreg_e vdd 0 ldo
ILE  vreg_e  0 3m
CLE  vreg_e  0 2p
VCF  vctrl_f 0 {0.77*vdd}
IBF  ibn_f   0 10u
XF   vctrl_f en ibn_f vreg_f vdd 0 ldo
ILF  vreg_f  0 6.5m
CLF  vreg_f  0 2p

* ----------------------------------------------------------------
* ring at band 4, about 1 GHz at the window centre
* ----------------------------------------------------------------
VCT  vctrl_t 0 {0.585*vdd}
IBT  ibn_t   0 10u
XT   vctrl_t en ibn_t vreg_t vddt 0 ldo
XR   vreg_t en en en en off off off off off off off off off off off off off off
+    ckp ckn vdd 0 ring
Cl_ckp ckp 0 11f $ ckgen input and wire
Cl_ckn ckn 0 11f

* The kick starts the ring in its antiphase mode.
.ic v(ckp)=0 v(ckn)=0.7

.options method=trap

.control
set num_threads=1

* Figures that span analyses live in the const plot, which every later
* plot can read, and are written there by index.
op
let tmp = v(vdd)
set vs = "$&tmp"
let tmp = 0.40*v(vdd)
set vlo = "$&tmp"
let tmp = 0.585*v(vdd)
set vmid = "$&tmp"
let tmp = 0.77*v(vdd)
set vhi = "$&tmp"
setplot const
let keep = 0*vector(16)
setplot op1

* own current at the window centre
let keep[1] = -i(VDDA) - v(vreg_a)/350
let power_uw = 1e6*$vs*keep[1]
echo "power_uw = $&power_uw"

* tracking at five points of the window, 3 mA
foreach ratio 0.40 0.4925 0.585 0.6775 0.77
  let vc = $ratio*$vs
  alter VCE dc = $&vc
  op
  let keep[0] = max(keep[0], abs(v(vreg_e) - v(vctrl_e)))
end
let track_mv = 1000*keep[0]
echo "track_mv = $&track_mv"

* dropout at 6.5 mA: the VCTRL at which the error has grown by 10 mV over
* its value at the window centre, by bisection above the window top
alter VCF dc = $vmid
op
let keep[2] = v(vctrl_f) - v(vreg_f) + 0.01
let keep[3] = $vhi
let keep[4] = $vs
repeat 8
  let keep[10] = (keep[3] + keep[4])/2
  let vc = keep[10]
  alter VCF dc = $&vc
  op
  if v(vctrl_f) - v(vreg_f) gt keep[2]
    let keep[4] = keep[10]
  else
    let keep[3] = keep[10]
  end
end
let vc = keep[3]
alter VCF dc = $&vc
op
let dropout_mv = 1000*($vs - v(vreg_f))
echo "dropout_mv = $&dropout_mv"

* transfer with the resistors, 3 mA at the centre and top and 1 mA
* at the bottom, and supply rejection
ac dec 40 10k 1g
let ga = db(v(vreg_a))
let gc = db(v(vreg_c))
let gd = db(v(vreg_d))
let lim_a = ga[0] - 3
let lim_d = gd[0] - 3
meas ac f3_res_a when ga=$&lim_a fall=1
meas ac f3_res_d when gd=$&lim_d fall=1
let keep[5] = min(f3_res_a, f3_res_d)
let keep[6] = max(max(vecmax(ga) - ga[0], vecmax(gc) - gc[0]), vecmax(gd) - gd[0])
let rej = -db(v(vreg_b))
meas ac psrr find rej at=1meg
let psrr_1mhz_db = psrr
echo "psrr_1mhz_db = $&psrr_1mhz_db"

* transfer with the ring, 2 mA at the centre, 6.5 mA at the top and
* 0.6 mA at the bottom
alter RSA = 1e12
alter RSC = 1e12
alter RSD = 1e12
let rr = $vmid/(3.2*2e-3)
alter RRA = $&rr
let rr = $vlo/(3.2*0.6e-3)
alter RRC = $&rr
let rr = $vhi/(3.2*6.5e-3)
alter RRD = $&rr
ac dec 40 10k 1g
let ga = db(v(vreg_a))
let gc = db(v(vreg_c))
let gd = db(v(vreg_d))
let lim_a = ga[0] - 3
let lim_c = gc[0] - 3
let lim_d = gd[0] - 3
meas ac f3_2ma when ga=$&lim_a fall=1
meas ac f3_bottom when gc=$&lim_c fall=1
meas ac f3_top when gd=$&lim_d fall=1
let keep[7] = min(f3_2ma, f3_top)
let keep[8] = f3_bottom
let keep[9] = max(max(vecmax(ga) - ga[0], vecmax(gc) - gc[0]), vecmax(gd) - gd[0])

* transfer with the ring, 6.5 mA at the centre and 0.2 mA at the bottom
let rr = $vmid/(3.2*6.5e-3)
alter RRA = $&rr
let rr = $vlo/(3.2*0.2e-3)
alter RRC = $&rr
ac dec 40 10k 1g
let ga = db(v(vreg_a))
let gc = db(v(vreg_c))
let lim_a = ga[0] - 3
meas ac f3_heavy when ga=$&lim_a fall=1
let bw_ring_mhz = min(keep[7], f3_heavy)/1e6
let bw_mhz = min(keep[5]/1e6, bw_ring_mhz)
let bw_bottom_mhz = keep[8]/1e6
let peaking_db = max(max(keep[6], keep[9]), vecmax(ga) - ga[0])
let peaking_light_db = vecmax(gc) - gc[0]
echo "bw_mhz = $&bw_mhz"
echo "bw_ring_mhz = $&bw_ring_mhz"
echo "bw_bottom_mhz = $&bw_bottom_mhz"
echo "peaking_db = $&peaking_db"
echo "peaking_light_db = $&peaking_light_db"

* output noise at the centre, 350 Ohm, 0.1 to 25 MHz
alter RRA = 1e12
alter RSA = 350
noise v(vreg_a) VCA dec 20 100k 25meg
setplot previous
let nv = 1e9*onoise_spectrum
let noise_100khz_nv = nv[0]
let noise_1mhz_nv = nv[20]
let noise_max_nv = vecmax(nv)
echo "noise_100khz_nv = $&noise_100khz_nv"
echo "noise_1mhz_nv = $&noise_1mhz_nv"
echo "noise_max_nv = $&noise_max_nv"

* ring load, from the operating point with the kick
tran 5p 36n 0 10p
let vhalf = 0.5*$vmid
meas tran ring_vmax max v(vreg_t) from=20n to=36n
meas tran ring_vmin min v(vreg_t) from=20n to=36n
meas tran ring_vavg avg v(vreg_t) from=20n to=36n
meas tran ring_itot avg i(VDDT) from=20n to=36n
meas tran ck_a when v(ckp)=$&vhalf td=20n rise=1
meas tran ck_b when v(ckp)=$&vhalf td=20n rise=5
let ring_mhz = 4/(ck_b - ck_a)/1e6
let ring_ma = -1000*(ring_itot + keep[1])
let ripple_mv = 1000*(ring_vmax - ring_vmin)
let ring_err_mv = 1000*(ring_vavg - $vmid)
echo "ring_mhz = $&ring_mhz"
echo "ring_ma = $&ring_ma"
echo "ripple_mv = $&ripple_mv"
echo "ring_err_mv = $&ring_err_mv"

* disabled regulator
alter VENA dc = 0
op
let off_mv = 1000*v(vreg_a)
echo "off_mv = $&off_mv"
.endc
.end

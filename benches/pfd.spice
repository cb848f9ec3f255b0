pfd testbench: reset width, phase transfer, EN hold, output skew, power

* ================================================================
* pfd.spice  testbench of the phase-frequency detector
* ================================================================

.include stimulus.spice

.param err=0 enable=1

* ----------------------------------------------------------------
* supplies
* ----------------------------------------------------------------
Vdd  VDD  0 {vdd}
Vdrv VDRV 0 {vdd}

* ----------------------------------------------------------------
* stimulus, 50 MHz, FB shifted by err
* ----------------------------------------------------------------
Vref REFI 0 pulse(0 {vdd} 5n       50p 50p 9.95n 20n)
Vfb  FBI  0 pulse(0 {vdd} {5n+err} 50p 50p 9.95n 20n)
Ven  ENI  0 {enable*vdd}
Xdref REFI REF VDRV 0 drive
Xdfb  FBI  FB  VDRV 0 drive
Xden  ENI  EN  VDRV 0 drive

* ----------------------------------------------------------------
* detector and pump switch loads
* ----------------------------------------------------------------
Xpfd REF FB EN UP UPB DN DNB VDD 0 pfd
Cw_up  UP  0 5f
Cw_upb UPB 0 5f
Cw_dn  DN  0 5f
Cw_dnb DNB 0 5f

.options method=trap

.control
set num_threads=1

* ----------------------------------------------------------------
* zero phase error: reset width, skew, power
* ----------------------------------------------------------------
alterparam err=0
alterparam enable=1
reset
tran 5p 42n
let half = 0.5*v(vdd)[0]
meas tran w0_up trig v(up) val=$&half rise=1 td=20n targ v(up) val=$&half fall=1 td=20n
meas tran w0_dn trig v(dn) val=$&half rise=1 td=20n targ v(dn) val=$&half fall=1 td=20n
meas tran i_avg avg i(vdd) from=20n to=40n
let reset_ps = 1e12*0.5*(w0_up + w0_dn)
let power_uw = -1e6*i_avg*v(vdd)[0]

meas tran t_upr  when v(up)=$&half  rise=1 td=20n
meas tran t_upbf when v(upb)=$&half fall=1 td=20n
meas tran t_upf  when v(up)=$&half  fall=1 td=20n
meas tran t_upbr when v(upb)=$&half rise=1 td=20n
meas tran t_dnr  when v(dn)=$&half  rise=1 td=20n
meas tran t_dnbf when v(dnb)=$&half fall=1 td=20n
meas tran t_dnf  when v(dn)=$&half  fall=1 td=20n
meas tran t_dnbr when v(dnb)=$&half rise=1 td=20n
let skew = vector(4)
let skew[0] = abs(t_upr - t_upbf)
let skew[1] = abs(t_upf - t_upbr)
let skew[2] = abs(t_dnr - t_dnbf)
let skew[3] = abs(t_dnf - t_dnbr)
let skew_ps = 1e12*vecmax(skew)

echo "reset_ps = $&reset_ps"
echo "skew_ps = $&skew_ps"
echo "power_uw = $&power_uw"

* ----------------------------------------------------------------
* phase transfer, FB delayed by err
* ----------------------------------------------------------------
set labels = ( p10 m10 p50 m50 p200 )
set errors = ( 10p -10p 50p -50p 200p )
set run = 1
set transfer = 0
repeat 5
  set label = $labels[$run]
  alterparam err = $errors[$run]
  reset
  tran 5p 42n
  let half = 0.5*v(vdd)[0]
  meas tran w_up trig v(up) val=$&half rise=1 td=20n targ v(up) val=$&half fall=1 td=20n
  meas tran w_dn trig v(dn) val=$&half rise=1 td=20n targ v(dn) val=$&half fall=1 td=20n
  let net_ps = 1e12*(w_up - w_dn)
  let error_ps = 1e12*$errors[$run]
  let transfer_pct = max($transfer, 100*abs(net_ps/error_ps - 1))
  set transfer = "$&transfer_pct"
  echo "net_{$label}_ps = $&net_ps"
  let next = $run + 1
  set run = "$&next"
end
echo "transfer_error_pct = $transfer"

* ----------------------------------------------------------------
* EN low, both inputs toggling
* ----------------------------------------------------------------
alterparam err=2n
alterparam enable=0
reset
tran 10p 42n
meas tran up_max  max v(up)  from=1n to=42n
meas tran dn_max  max v(dn)  from=1n to=42n
meas tran upb_min min v(upb) from=1n to=42n
meas tran dnb_min min v(dnb) from=1n to=42n
let supply = v(vdd)[0]
let en_low_max_v = max(max(up_max, dn_max), supply - min(upb_min, dnb_min))
echo "en_low_max_v = $&en_low_max_v"
.endc

.end

ckgen: rising-edge skew, duty and power at the preset, and toggling at both window ends
* ================================================================
* ckgen.spice  clock generator testbench
* ================================================================

* ring stand-in
* Each phase comes through two inverters with the ring stage's devices on the
* same VREG, so swing, edges and mismatch follow VREG and the corner as the
* ring's do.
.subckt ckgen_ring_stage IN OUT VREG VSS
XP OUT IN VREG VREG sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3  ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ckgen_ring_stage

* The load of a ring node gives the ring's edges at 1 GHz (about 110 to
* 190 ps from 20 to 80 percent).
* The stand-in's devices carry no mismatch. Its two chains are not tied
* together as the ring's are, and their own mismatch alone moved the
* spacing of the crossings by up to 9.5 ps over ten samples at the slow
* corner, which belongs to the ring and not to this block.
.subckt ckgen_phase IN OUT VREG VSS cload=90f
.param MC_MM_SWITCH=0
X1      IN  MID VREG VSS ckgen_ring_stage
X2      MID OUT VREG VSS ckgen_ring_stage
Cload_m MID VSS {cload}
Cload_o OUT VSS {cload}
.ends ckgen_phase

* ================================================================
* preset, VREG 0.585 VDD at 1 GHz
* ================================================================
VDDP   vddp  0 {vdd}
VREGP  vregp 0 {0.585*vdd}
VINPP  inpp  0 pulse(0             {0.585*vdd} 0.2n 40p 40p 460p 1000p)
VINNP  innp  0 pulse({0.585*vdd}   0           0.2n 40p 40p 460p 1000p)
XPPP   inpp  ckpp_s vregp 0 ckgen_phase
XPNP   innp  cknp   vregp 0 ckgen_phase
VQP    ckpp_s ckpp  0
XCKP   ckpp  cknp ckp ckbp vddp 0 ckgen
Cl_ckp  ckp  0 35f
Cl_ckbp ckbp 0 35f

* ================================================================
* low end, VREG 0.40 VDD at 100 MHz
* ================================================================
VDDL   vddl  0 {vdd}
VREGL  vregl 0 {0.40*vdd}
VINPL  inpl  0 pulse(0             {0.40*vdd}  0.2n 40p 40p 4960p 10000p)
VINNL  innl  0 pulse({0.40*vdd}    0           0.2n 40p 40p 4960p 10000p)
XPPL   inpl  ckpl vregl 0 ckgen_phase
XPNL   innl  cknl vregl 0 ckgen_phase
XCKL   ckpl  cknl ckl ckbl vddl 0 ckgen
Cl_ckl  ckl  0 35f
Cl_ckbl ckbl 0 35f

* ================================================================
* high end, VREG 0.77 VDD at 3.5 GHz
* ================================================================
* The stand-in runs lighter here, so that it swings fully at 3.5 GHz at
* every corner. The ring itself gets there only at the fast corner.
VDDH   vddh  0 {vdd}
VREGH  vregh 0 {0.77*vdd}
VINPH  inph  0 pulse(0             {0.77*vdd}  0.2n 20p 20p 122.857p 285.714p)
VINNH  innh  0 pulse({0.77*vdd}    0           0.2n 20p 20p 122.857p 285.714p)
XPPH   inph  ckph vregh 0 ckgen_phase cload=20f
XPNH   innh  cknh vregh 0 ckgen_phase cload=20f
XCKH   ckph  cknh ckh ckbh vddh 0 ckgen
Cl_ckh  ckh  0 35f
Cl_ckbh ckbh 0 35f

* minbreak keeps the coincident edges of the two input sources from
* collapsing the time step
.options method=trap minbreak=1e-15
.tran 5p 32n 0 5p

.control
set num_threads=1
run

meas tran vsup  find v(vddp)  at=1n
meas tran vpre  find v(vregp) at=1n
meas tran vlow  find v(vregl) at=1n
meas tran vhigh find v(vregh) at=1n
let vhalf = vsup/2
let n = length(time)

* ---------------------------------------------------------------- preset
* Edges are counted on sampled waveforms before any edge is measured, and a
* figure is printed only when every edge that it needs is there. The skew
* is the mean deviation of CKB's rise from half a period after CK's over
* eight cycles, since the prescaler and the output buffer take both clocks
* on their rising edges.
let per = 1e-9
let cycles = 8
let vin = vpre/2
let settled = (time ge 6n) and (time le 6n + (cycles + 1.5)*per)
let win = settled[1,n-1]
let d = v(ckpp) gt vin
let e = d[1,n-1] - d[0,n-2]
let s = (e gt 0.5)*win
let inputs = mean(s)*length(s)
let d = v(ckp) gt vhalf
let e = d[1,n-1] - d[0,n-2]
let s = (e gt 0.5)*win
let outputs = mean(s)*length(s)
let d = v(ckbp) gt vhalf
let e = d[1,n-1] - d[0,n-2]
let s = (e gt 0.5)*win
let outputs_b = mean(s)*length(s)
meas tran iavg avg i(VDDP) from=8n to=28n
let power = -1e3*iavg*vsup
echo "power_mw = $&power"
if (inputs gt cycles - 0.5) & (outputs gt cycles - 0.5) & (outputs_b gt cycles - 0.5)
  meas tran tp    when v(ckpp)=$&vin   rise=1 td=6n
  meas tran tckr  when v(ckp)=$&vhalf  rise=1 td=$&tp
  let tbr = tckr - per/2
  meas tran tckbf when v(ckbp)=$&vhalf fall=1 td=$&tbr
  meas tran tckf  when v(ckp)=$&vhalf  fall=1 td=$&tckr
  let tbf = tckf - per/2
  meas tran tckbr when v(ckbp)=$&vhalf rise=1 td=$&tbf

  * rising-edge spacing over eight cycles
  let spacing = 0
  let found = 0
  let k = 1
  while k le cycles
    let ta = -1
    let tb = -1
    meas tran ta when v(ckp)=$&vhalf rise=$&k td=$&tp
    if ta gt 0
      meas tran tb when v(ckbp)=$&vhalf rise=1 td=$&ta
    end
    if (ta gt 0) & (tb gt ta)
      let spacing = spacing + tb - ta - per/2
      let found = found + 1
    end
    let k = k + 1
  end
  let skew = 1e12*abs(spacing)/cycles
  let cross = 1e12*max(abs(tckr - tckbf), abs(tckf - tckbr))
  let duty = 100*(tckf - tckr)/per
  let delay = 1e12*(tckr - tp)
  let qa = tp - 0.3*per
  let qb = tp + 0.2*per
  meas tran qin integ i(VQP) from=$&qa to=$&qb
  let cin = 1e15*qin/vpre
  if found gt cycles - 0.5
    echo "skew_ps = $&skew"
  end
  echo "cross_skew_ps = $&cross"
  echo "duty_pct = $&duty"
  echo "delay_ps = $&delay"
  echo "cin_ff = $&cin"
end

* ---------------------------------------------------------------- low end
* A window of two periods, starting a quarter period before the first CK
* rise past 2 ns, must hold two rises and two falls on each output.
let per = 10e-9
let cycles = 2
let toggles = 0
let late = (time ge 2n)
let win = late[1,n-1]
let d = v(ckl) gt vhalf
let e = d[1,n-1] - d[0,n-2]
let s = (e gt 0.5)*win
let first = mean(s)*length(s)
if first gt 0.5
  meas tran tfirst when v(ckl)=$&vhalf rise=1 td=2n
  let ta = tfirst - per/4
  let tb = ta + cycles*per
  let span = (time ge ta) and (time le tb)
  let win = span[1,n-1]
  let count = 0
  let d = v(ckl) gt vhalf
  let e = d[1,n-1] - d[0,n-2]
  let s = (e gt 0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  let s = (e lt -0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  let d = v(ckbl) gt vhalf
  let e = d[1,n-1] - d[0,n-2]
  let s = (e gt 0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  let s = (e lt -0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  if count lt 0.5
    let toggles = 1
  end
end
echo "toggles_low = $&toggles"
if toggles gt 0.5
  meas tran tlr  when v(ckl)=$&vhalf  rise=1 td=$&ta
  meas tran tlf  when v(ckl)=$&vhalf  fall=1 td=$&tlr
  let tbr = tlr - per/2
  meas tran tlbf when v(ckbl)=$&vhalf fall=1 td=$&tbr
  let duty_low = 100*(tlf - tlr)/per
  let skew_low = 1e12*abs(tlr - tlbf)
  echo "duty_low_pct = $&duty_low"
  echo "skew_low_ps = $&skew_low"
end

* ---------------------------------------------------------------- high end
* The same count over 40 periods starts past 6 ns, after the start-up.
let per = 285.714e-12
let cycles = 40
let toggles = 0
let later = (time ge 6n)
let d = v(ckh) gt vhalf
let e = d[1,n-1] - d[0,n-2]
let win = later[1,n-1]
let s = (e gt 0.5)*win
let first = mean(s)*length(s)
if first gt 0.5
  meas tran tfirsth when v(ckh)=$&vhalf rise=1 td=6n
  let ta = tfirsth - per/4
  let tb = ta + cycles*per
  let span = (time ge ta) and (time le tb)
  let win = span[1,n-1]
  let count = 0
  let s = (e gt 0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  let s = (e lt -0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  let d = v(ckbh) gt vhalf
  let e = d[1,n-1] - d[0,n-2]
  let s = (e gt 0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  let s = (e lt -0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  if count lt 0.5
    let toggles = 1
  end
end
echo "toggles_high = $&toggles"
if toggles gt 0.5
  meas tran thr  when v(ckh)=$&vhalf  rise=1 td=$&ta
  meas tran thf  when v(ckh)=$&vhalf  fall=1 td=$&thr
  let tbr = thr - per/2
  meas tran thbf when v(ckbh)=$&vhalf fall=1 td=$&tbr
  let duty_high = 100*(thf - thr)/per
  let skew_high = 1e12*abs(thr - thbf)
  echo "duty_high_pct = $&duty_high"
  echo "skew_high_ps = $&skew_high"
end
.endc
.end

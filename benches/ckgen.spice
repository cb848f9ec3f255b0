ckgen: rising-edge skew, duty and power at the top level's load, and toggling at both window ends
* ================================================================
* ckgen.spice  clock generator testbench
* ================================================================
.include stimulus.spice
.include loads.spice

* ring stand-in
* Each phase comes through two inverters with the ring stage's devices on the
* same VREG, so swing, edges and mismatch follow VREG and the corner as the
* ring's do.
.subckt ckgen_ring_stage IN OUT VREG VSS
XP OUT IN VREG VREG sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN OUT IN VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3  ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends ckgen_ring_stage

* The load of a ring node gives the ring's edges at 1 GHz (about 110 to
* 190 ps from 20 to 80 percent).
* The stand-in's devices carry no mismatch. Its two chains are not tied
* together as the ring's are, and their own mismatch alone moved the
* spacing of the crossings by up to 9.5 ps over ten samples at the slow
* corner, which belongs to the ring and not to this block.
.subckt ckgen_phase IN OUT VREG VSS
.param MC_MM_SWITCH=0
X1      IN  MID VREG VSS ckgen_ring_stage
X2      MID OUT VREG VSS ckgen_ring_stage
Cload_m MID VSS 180f
Cload_o OUT VSS 180f
.ends ckgen_phase

* ================================================================
* ckgen and its load
* ================================================================
* ckgen has a supply of its own for its power, and the load's gates are
* charged from CK and CKB. VREG and the phases are set for each case below.
VCKG vckg 0 {vdd}
VDDL vddl 0 {vdd}
VREG vreg 0 {0.585*vdd}
VINP inp  0 pulse(0 {0.585*vdd} 0.2n 40p 40p 460p 1000p)
VINN inn  0 pulse({0.585*vdd} 0 0.2n 40p 40p 460p 1000p)
XPHP inp  ckp_s vreg 0 ckgen_phase
XPHN inn  ckn   vreg 0 ckgen_phase
VQP  ckp_s ckp  0
XCKG ckp  ckn   ck ckb vckg 0 ckgen

* divider and retimer as in the top level
* MC comes from a driver, so bddr divides by 1.5 throughout. The swallow
* counter hangs only on PCK, TC and MC, and with it in place a run took
* twice as long while power and skew at tt moved by about 0.001 mW and
* 0.03 ps.
VMC   mc_in 0 0
XDMC  mc_in mc vddl 0 drive
XBDDR ck  ckb mc pck vddl 0 bddr
XPROG pck tc  vddl 0 program
XRET  ck  ckb pck tc fb vddl 0 retime

* routes as in the top level, obuf, the swallow counter's TC input
* and the PFD on FB
XLOAD   ck ckb pck fb vddl 0 top_loads
Cw_ckp  ckp_s 0 3f
Cw_ckn  ckn   0 3f
Cswl_tc tc  0 2f

* One of bddr's four states seeds its operating point, which the extracted
* netlist does not find on its own at every corner.
.nodeset v(xbddr.a)=0 v(xbddr.b)={vdd}

* minbreak keeps the coincident edges of the two input sources from
* collapsing the time step
.options method=trap minbreak=1e-15
.csparam vsup = {vdd}

.control
set num_threads=1
let vhalf = vsup/2
let vpre  = 0.585*vsup
let vlow  = 0.40*vsup
let vhigh = 0.77*vsup
echo "vsup = $&vsup"
echo "vpre = $&vpre"
echo "vlow = $&vlow"
echo "vhigh = $&vhigh"

* ================================================================
* preset, VREG 0.585 VDD at 1 GHz
* ================================================================
* Edges are counted on sampled waveforms before any edge is measured, and a
* figure is printed only when every edge that it needs is there. The skew
* is the mean deviation of CKB's rise from half a period after CK's over
* eight cycles, since the prescaler and the output buffer take both clocks
* on their rising edges.
tran 5p 16.2n 0 5p
let n = length(time)
let per = 1e-9
let cycles = 8
let vin = vpre/2
let settled = (time ge 6n) and (time le 6n + (cycles + 1.5)*per)
let win = settled[1,n-1]
let d = v(ckp) gt vin
let e = d[1,n-1] - d[0,n-2]
let s = (e gt 0.5)*win
let inputs = mean(s)*length(s)
let d = v(ck) gt vhalf
let e = d[1,n-1] - d[0,n-2]
let s = (e gt 0.5)*win
let outputs = mean(s)*length(s)
let d = v(ckb) gt vhalf
let e = d[1,n-1] - d[0,n-2]
let s = (e gt 0.5)*win
let outputs_b = mean(s)*length(s)
meas tran iavg avg i(VCKG) from=6n to=16n
let power = -1e3*iavg*vsup
echo "power_mw = $&power"
if (inputs gt cycles - 0.5) & (outputs gt cycles - 0.5) & (outputs_b gt cycles - 0.5)
  meas tran tp    when v(ckp)=$&vin   rise=1 td=6n
  meas tran tckr  when v(ck)=$&vhalf  rise=1 td=$&tp
  let tbr = tckr - per/2
  meas tran tckbf when v(ckb)=$&vhalf fall=1 td=$&tbr
  meas tran tckf  when v(ck)=$&vhalf  fall=1 td=$&tckr
  let tbf = tckf - per/2
  meas tran tckbr when v(ckb)=$&vhalf rise=1 td=$&tbf

  * rising-edge spacing over eight cycles
  let spacing = 0
  let found = 0
  let k = 1
  while k le cycles
    let ta = -1
    let tb = -1
    meas tran ta when v(ck)=$&vhalf rise=$&k td=$&tp
    if ta gt 0
      meas tran tb when v(ckb)=$&vhalf rise=1 td=$&ta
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

* ================================================================
* low end, VREG 0.40 VDD at 100 MHz
* ================================================================
* A window of two periods, starting a quarter period before the first CK
* rise past 2 ns, must hold two rises and two falls on each output.
alter @vreg[dc] = $&vlow
alter @vinp[pulse] = [ 0 $&vlow 0.2n 40p 40p 4960p 10000p ]
alter @vinn[pulse] = [ $&vlow 0 0.2n 40p 40p 4960p 10000p ]
tran 5p 30n 0 20p
let n = length(time)
let per = 10e-9
let cycles = 2
let toggles = 0
let late = (time ge 2n)
let win = late[1,n-1]
let d = v(ck) gt vhalf
let e = d[1,n-1] - d[0,n-2]
let s = (e gt 0.5)*win
let first = mean(s)*length(s)
if first gt 0.5
  meas tran tfirst when v(ck)=$&vhalf rise=1 td=2n
  let ta = tfirst - per/4
  let tb = ta + cycles*per
  let span = (time ge ta) and (time le tb)
  let win = span[1,n-1]
  let count = 0
  let d = v(ck) gt vhalf
  let e = d[1,n-1] - d[0,n-2]
  let s = (e gt 0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  let s = (e lt -0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  let d = v(ckb) gt vhalf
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
  meas tran tlr  when v(ck)=$&vhalf  rise=1 td=$&ta
  meas tran tlf  when v(ck)=$&vhalf  fall=1 td=$&tlr
  let tbr = tlr - per/2
  meas tran tlbf when v(ckb)=$&vhalf fall=1 td=$&tbr
  let duty_low = 100*(tlf - tlr)/per
  let skew_low = 1e12*abs(tlr - tlbf)
  echo "duty_low_pct = $&duty_low"
  echo "skew_low_ps = $&skew_low"
end

* ================================================================
* high end, VREG 0.77 VDD at 3.5 GHz
* ================================================================
* The stand-in runs lighter here, so that it swings fully at 3.5 GHz at
* every corner. The ring itself gets there only at the fast corner.
* The same count over 40 periods starts past 6 ns, after the start-up.
alter @vreg[dc] = $&vhigh
alter @vinp[pulse] = [ 0 $&vhigh 0.2n 20p 20p 122.857p 285.714p ]
alter @vinn[pulse] = [ $&vhigh 0 0.2n 20p 20p 122.857p 285.714p ]
alter @c.xphp.cload_m[capacitance] = 40e-15
alter @c.xphp.cload_o[capacitance] = 40e-15
alter @c.xphn.cload_m[capacitance] = 40e-15
alter @c.xphn.cload_o[capacitance] = 40e-15
tran 5p 18n 0 5p
let n = length(time)
let per = 285.714e-12
let cycles = 40
let toggles = 0
let later = (time ge 6n)
let d = v(ck) gt vhalf
let e = d[1,n-1] - d[0,n-2]
let win = later[1,n-1]
let s = (e gt 0.5)*win
let first = mean(s)*length(s)
if first gt 0.5
  meas tran tfirsth when v(ck)=$&vhalf rise=1 td=6n
  let ta = tfirsth - per/4
  let tb = ta + cycles*per
  let span = (time ge ta) and (time le tb)
  let win = span[1,n-1]
  let count = 0
  let s = (e gt 0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  let s = (e lt -0.5)*win
  let count = count + abs(mean(s)*length(s) - cycles)
  let d = v(ckb) gt vhalf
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
  meas tran thr  when v(ck)=$&vhalf  rise=1 td=$&ta
  meas tran thf  when v(ck)=$&vhalf  fall=1 td=$&thr
  let tbr = thr - per/2
  meas tran thbf when v(ckb)=$&vhalf fall=1 td=$&tbr
  let duty_high = 100*(thf - thr)/per
  let skew_high = 1e12*abs(thr - thbf)
  echo "duty_high_pct = $&duty_high"
  echo "skew_high_ps = $&skew_high"
end
.endc
.end

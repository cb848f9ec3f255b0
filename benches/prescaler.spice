prescaler: bddr clocked by ckgen from stand-in ring phases, top speed and MC timing
* ================================================================
* prescaler.spice  prescaler top speed and MC timing
* ================================================================
.include stimulus.spice
.include loads.spice
.include ../circuits/ckgen.spice
.include ../circuits/swallow.spice
.include ../circuits/program.spice
.include ../circuits/retime.spice
.include ../circuits/obuf.spice

* ring phase stand-in
* Two ring inverters on VREG give CKP and CKN the ring's source impedance.
* The 240 fF node load stands for the ring node's own, and sets the 20 to
* 80 percent edges to 135 ps rising and 100 ps falling at 1 GHz, VPRESET
* and tt (the ring's phases: 134 and 114 ps).
* The stand-in's devices carry no mismatch, because its two chains are not
* tied together as the ring's are and their own mismatch moved the CKP to
* CKN crossings by up to 5 ps.
.subckt ring_phase IN OUT VREG VSS
.param MC_MM_SWITCH=0
XP1 MID IN  VREG VREG sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN1 MID IN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3  ad=5.8  as=5.8  pd=40.58 ps=40.58
XP2 OUT MID VREG VREG sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN2 OUT MID VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=20 l=0.3  ad=5.8  as=5.8  pd=40.58 ps=40.58
Cnode OUT VSS 240f
.ends ring_phase

* ----------------------------------------------------------------
* settings
* ----------------------------------------------------------------
.csparam vddc = {vdd}

* ----------------------------------------------------------------
* supplies
* ----------------------------------------------------------------
VDD  vdd  0 {vdd}
VDRV vdrv 0 {vdd}
VREG vreg 0 {0.585*vdd}

* ----------------------------------------------------------------
* swallow count, S = 5
* ----------------------------------------------------------------
VS0  s0in 0 {vdd}
VS1  s1in 0 0
VS2  s2in 0 {vdd}
VS3  s3in 0 0
XDS0 s0in s0 vdrv 0 drive
XDS1 s1in s1 vdrv 0 drive
XDS2 s2in s2 vdrv 0 drive
XDS3 s3in s3 vdrv 0 drive

* ----------------------------------------------------------------
* ring phases, ckgen, prescaler and loads
* ----------------------------------------------------------------
VINP inp 0 pulse(0 {0.585*vdd} 0.5n 0.15n 0.15n 0.35n 1n)
VINN inn 0 pulse({0.585*vdd} 0 0.5n 0.15n 0.15n 0.35n 1n)
XPHP inp ckp vreg 0 ring_phase
XPHN inn ckn vreg 0 ring_phase

VMC  mcin 0 pulse(0 0 1u 10p 10p 1u 2u)
XDMC mcin mc vdrv 0 drive

* The swallow counter's MC drives a copy of bddr's MC input, so that
* bddr's own MC can come from the driver whose change time is searched.
XCKG  ckp ckn ck ckb vdd 0 ckgen
XBDDR ck ckb mc pck vdd 0 bddr
XSWAL pck tc s0 s1 s2 s3 mcs vdd 0 swallow
XPROG pck tc vdd 0 program
XRET  ck ckb pck tc fb vdd 0 retime
XMCL  mcs 0 bddr_mc_load

* routes as in the top level, obuf and the PFD on FB
Cw_ckp    ckp 0 3f
Cw_ckn    ckn 0 3f
XLOAD     ck ckb pck fb vdd 0 top_loads

* minbreak keeps the coincident edges of the two phase sources from
* collapsing the time step
* KLU takes about a sixth less CPU than the default solver on this deck
.options method=trap minbreak=1e-15 klu

.control
set num_threads=1
let vh = 0.5*vddc

* ================================================================
* top speed at VWH
* ================================================================
* Each frequency is run at both moduli from a cold start, and the sweep
* stops at the first failure, so fmax is the top of an unbroken passing
* range. A frequency whose divide-by-1.5 run fails is not run at the
* other modulus. Four PCK periods, two whole divide-by-1.5 patterns, are
* checked after four input periods. Each must span its modulus in input
* periods to within a quarter period, and PCK must pass 20 and 80 percent
* of VDD in each. The sweep starts at the row's 1.2 GHz and steps by
* 0.4 GHz, which keeps the bench short.
compose freqs values 1.2 1.6 2.0 2.4 2.8 3.2
set nfreq = 6
set fi = 0
set fmax = 0
set sweep = 1
let va = 0.77*vddc
alter @vreg[dc] = $&va

while $sweep > 0
  let fghz = freqs[$fi]
  let pv = 1e-9/fghz
  set pnow = $&pv
  set mode = 0
  set bothok = 1

  while $mode < 2
    if $mode = 0
      let ratio = 1.5
      let mcv = 0
    else
      let ratio = 2
      let mcv = vddc
    end
    set rnow = $&ratio
    let td = $pnow/2
    let ed = 0.15*$pnow
    let pw = 0.35*$pnow
    alter @vinp[pulse] = [ 0 $&va $&td $&ed $&ed $&pw $pnow ]
    alter @vinn[pulse] = [ $&va 0 $&td $&ed $&ed $&pw $pnow ]
    alter @vmc[pulse] = [ $&mcv $&mcv 1u 10p 10p 1u 2u ]
    let tset = 4*$pnow
    let tmax = $pnow/50
    let tstep = tmax/4
    let tstop = tset + (5*$rnow + 0.5)*$pnow
    tran $&tstep $&tstop 0 $&tmax uic

    * PCK rising edges, counted from the samples first
    * A sample-counted edge lies wholly after tset, so the measures below
    * never ask for an edge that a failing divider did not make.
    let high = v(pck) gt vh
    let nlast = length(high) - 1
    let nprev = nlast - 1
    let up = high[1,$&nlast] - high[0,$&nprev]
    let tup = time[1,$&nlast]
    let nrise = floor(mean((up gt 0.5) and (tup gt tset + tmax))*nlast + 0.5)
    let tr = vector(5)
    let ok = 1
    if nrise < 5
      let ok = 0
    else
      let k = 0
      while k < 5
        let kk = k + 1
        let tx = -1
        meas tran tx when v(pck)=$&vh rise=$&kk td=$&tset
        if tx < 0
          let ok = 0
        else
          let tr[k] = tx
        end
        let k = k + 1
      end
    end

    * periods and swing
    if ok > 0
      let k = 0
      while k < 4
        if abs(tr[k+1] - tr[k] - $rnow*$pnow) > 0.25*$pnow
          let ok = 0
        end
        let ta = tr[k]
        let tb = tr[k+1]
        let vtop = -1
        let vbottom = 2*vddc
        meas tran vtop max v(pck) from=$&ta to=$&tb
        meas tran vbottom min v(pck) from=$&ta to=$&tb
        if vtop < 0.8*vddc or vbottom > 0.2*vddc
          let ok = 0
        end
        let k = k + 1
      end
    end
    if ok < 1
      set bothok = 0
    end
    echo "speed $&fghz GHz modulus $rnow pass $&ok"

    let next = $mode + 1
    if ok < 1
      let next = 2
    end
    set mode = $&next
    destroy all
  end

  if $bothok > 0
    set fmax = $&fghz
    let next = $fi + 1
    set fi = $&next
    if $fi >= $nfreq
      set sweep = 0
    end
  else
    set sweep = 0
  end
end

* ================================================================
* PCK edges and swallow counter delay at 1 GHz, divide-by-1.5
* ================================================================
* Twenty PCK periods, two whole cycles of the program counter, after five
* input periods, since the counter's first cycle from its initial state
* may miss an MC edge (it does at -40 C). The swallow counter runs on the
* same PCK, so its MC delay is taken here, and the first PCK edge starts
* the MC timing runs, at the same 50 steps an input period as those runs.
set pckmc = -1
set tstart = -1
let va = 0.585*vddc
alter @vreg[dc] = $&va
alter @vinp[pulse] = [ 0 $&va 0.5n 0.15n 0.15n 0.35n 1n ]
alter @vinn[pulse] = [ $&va 0 0.5n 0.15n 0.15n 0.35n 1n ]
alter @vmc[pulse] = [ 0 0 1u 10p 10p 1u 2u ]
let p = 1e-9
let tset = 5*p
tran 5p 37n 0 20p uic

let high = v(pck) gt vh
let nlast = length(high) - 1
let nprev = nlast - 1
let up = high[1,$&nlast] - high[0,$&nprev]
let tup = time[1,$&nlast]
let nrise = floor(mean((up gt 0.5) and (tup gt tset + 10e-12))*nlast + 0.5)
let tr = vector(21)
let ok = 1
if nrise < 21
  let ok = 0
else
  let k = 0
  while k < 21
    let kk = k + 1
    let tx = -1
    meas tran tx when v(pck)=$&vh rise=$&kk td=$&tset
    if tx < 0
      let ok = 0
    else
      let tr[k] = tx
    end
    let k = k + 1
  end
end

* swallow counter, PCK to MC
* Both a rise and a fall of MC must lie between the checked PCK edges.
if ok > 0
  let ta = tr[0]
  let tb = tr[20]
  let mhigh = v(mcs) gt vh
  let mstep = mhigh[1,$&nlast] - mhigh[0,$&nprev]
  let mrise = floor(mean((mstep gt 0.5) and (tup gt ta + 10e-12) and (tup lt tb))*nlast + 0.5)
  let mfall = floor(mean((mstep lt -0.5) and (tup gt ta + 10e-12) and (tup lt tb))*nlast + 0.5)
  if mrise > 0.5 and mfall > 0.5
    let dmax = 0
    let nmc = 0
    let j = 0
    while j < mrise + mfall
      let tm = -1
      if j < mrise
        let jj = j + 1
        meas tran tm when v(mcs)=$&vh rise=$&jj td=$&ta
      else
        let jj = j - mrise + 1
        meas tran tm when v(mcs)=$&vh fall=$&jj td=$&ta
      end
      if tm > 0
        let tlast = -1
        let k = 0
        while k < 21
          if tr[k] < tm
            let tlast = tr[k]
          end
          let k = k + 1
        end
        if tlast > 0
          let nmc = nmc + 1
          if tm - tlast > dmax
            let dmax = tm - tlast
          end
        end
      end
      let j = j + 1
    end
    if nmc = mrise + mfall
      let dps = 1e12*dmax
      set pckmc = $&dps
    end
  end
end

* PCK edge for the MC timing runs
if ok > 0
  let tk = tr[0]
  set tstart = $&tk
end
destroy all

* ================================================================
* latest MC change after PCK's rising edge, 1 GHz
* ================================================================
* MC starts low, rises a time d after the PCK edge found above and falls
* d after the second edge from there, so the expected periods are 2, 2,
* 1.5 and 1.5 input periods. Each is judged within a tenth of an input
* period, and the largest passing d is found by bisection to 19 ps, at
* 50 steps an input period, since no edge here is timed to a picosecond.
compose ratios values 2 2 1.5 1.5
set lo = 100e-12
set hi = 1300e-12
set late = -1
set iter = 0
set search = 0
if $tstart > 0
  set search = 1
end

while $search > 0
  if $iter = 0
    set dnow = $lo
  else
    let dmid = 0.5*($lo + $hi)
    set dnow = $&dmid
  end
  let p = 1e-9
  let t0 = $tstart + $dnow - 5e-12
  let wmc = 4*p - 10e-12
  let pmc = 7*p
  alter @vmc[pulse] = [ 0 $&vddc $&t0 10p 10p $&wmc $&pmc ]
  let tstop = $tstart + 7.6*p
  tran 5p $&tstop 0 20p uic

  let tbeg = $tstart - 0.2*p
  let high = v(pck) gt vh
  let nlast = length(high) - 1
  let nprev = nlast - 1
  let up = high[1,$&nlast] - high[0,$&nprev]
  let tup = time[1,$&nlast]
  let nrise = floor(mean((up gt 0.5) and (tup gt tbeg + 10e-12))*nlast + 0.5)
  let tr = vector(5)
  let ok = 1
  if nrise < 5
    let ok = 0
  else
    let k = 0
    while k < 5
      let kk = k + 1
      let tx = -1
      meas tran tx when v(pck)=$&vh rise=$&kk td=$&tbeg
      if tx < 0
        let ok = 0
      else
        let tr[k] = tx
      end
      let k = k + 1
    end
  end
  if ok > 0
    let k = 0
    while k < 4
      if abs(tr[k+1] - tr[k] - ratios[k]*p) > 0.1*p
        let ok = 0
      end
      let k = k + 1
    end
  end

  * MC at the block pin against the PCK edge it follows
  if ok > 0
    let mhigh = v(mc) gt vh
    let mstep = mhigh[1,$&nlast] - mhigh[0,$&nprev]
    let mrise = floor(mean((mstep gt 0.5) and (tup gt tbeg + 10e-12))*nlast + 0.5)
    let mfall = floor(mean((mstep lt -0.5) and (tup gt tbeg + 10e-12))*nlast + 0.5)
    if mrise > 0.5 and mfall > 0.5
      let tmr = -1
      let tmf = -1
      meas tran tmr when v(mc)=$&vh rise=1 td=$&tbeg
      meas tran tmf when v(mc)=$&vh fall=1 td=$&tbeg
      let lmin = tmr - tr[0]
      if tmf - tr[2] < lmin
        let lmin = tmf - tr[2]
      end
      let lateps = 1e12*lmin
      set late = $&lateps
    else
      let ok = 0
    end
  end
  echo "mc change $dnow s pass $&ok"

  if $iter = 0
    if ok < 1
      set search = 0
    end
  else
    if ok > 0
      set lo = $dnow
    else
      set hi = $dnow
    end
  end
  let next = $iter + 1
  set iter = $&next
  if $iter > 6
    set search = 0
  end
  destroy all
end

* ================================================================
* figures
* ================================================================
if $fmax > 0
  echo "fmax_ghz = $fmax"
else
  echo "no passing input frequency"
end
if $fi >= $nfreq
  echo "the sweep passed at its top frequency"
end
if $pckmc > 0
  echo "pck_to_mc_ps = $pckmc"
end
if $late > 0
  echo "mc_late_ps = $late"
end
if $pckmc > 0 and $late > 0
  let ratio = $pckmc/$late
  echo "mc_ratio = $&ratio"
end
.endc
.end

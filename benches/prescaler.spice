prescaler: bddr clocked by ckgen from the ring and from stand-in phases, modulation, speed and MC timing
* ================================================================
* prescaler.spice  prescaler modulation, speed and MC timing
* ================================================================
.include stimulus.spice
.include ../circuits/ring.spice
.include ../circuits/ckgen.spice
.include ../circuits/swallow.spice
.include ../circuits/program.spice
.include ../circuits/retime.spice

* ring phase stand-in
* Two ring inverters on VREG give CKP and CKN the ring's source impedance.
* The 110 fF node load stands for the ring node's own, and sets the 20 to
* 80 percent edges to 134 ps rising and 103 ps falling at 1 GHz, VPRESET
* and tt (the ring's phases: 135 and 111 ps).
* The stand-in's devices carry no mismatch, because its two chains are not
* tied together as the ring's are and their own mismatch moved the CKP to
* CKN crossings by up to 5 ps.
.subckt ring_phase IN OUT VREG VSS
.param MC_MM_SWITCH=0
XP1 MID IN  VREG VREG sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58
XN1 MID IN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3  ad=2.9  as=2.9  pd=20.58 ps=20.58
XP2 OUT MID VREG VREG sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58
XN2 OUT MID VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3  ad=2.9  as=2.9  pd=20.58 ps=20.58
Cnode OUT VSS 110f
.ends ring_phase

* MC input of bddr as a load
.subckt bddr_mc_load MC VSS
XN1 VSS MC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MC device of register A
XN2 VSS MC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MC device of register B
Cw_mc MC VSS 3f
.ends bddr_mc_load

* ----------------------------------------------------------------
* settings
* ----------------------------------------------------------------
* Mismatch runs clock one prescaler from the ring and nominal runs another
* from the stand-in phases. The chain not in use has no supply and stays at
* zero, but its devices are still evaluated at every time step.
.param ringon  = {MC_MM_SWITCH}
.param standon = {1 - MC_MM_SWITCH}
.param per     = 1n
.param swing   = 0.585
.param edge    = {0.15*per}
.csparam vddc  = {vdd}
.csparam mismatch = {MC_MM_SWITCH}

* ----------------------------------------------------------------
* supplies
* ----------------------------------------------------------------
VDD   vdd   0 {standon*vdd}
VDDR  vddr  0 {ringon*vdd}
VDRV  vdrv  0 {vdd}
VREG  vreg  0 {standon*swing*vdd}
VREGR vregr 0 {ringon*0.585*vdd}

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

* ================================================================
* stand-in chain, speed and MC timing
* ================================================================
VINP inp 0 pulse(0                   {standon*swing*vdd} {per/2} {edge} {edge} {per/2-edge} {per})
VINN inn 0 pulse({standon*swing*vdd} 0                   {per/2} {edge} {edge} {per/2-edge} {per})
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

* routes as in the top level, obuf inputs and the PFD on FB
Cw_ckp    ckp 0 3f
Cw_ckn    ckn 0 3f
Cw_ck     ck  0 10f
Cw_ckb    ckb 0 10f
Cw_pck    pck 0 5f
Cw_fb     fb  0 10f
Cobuf_ck  ck  0 25f
Cobuf_ckb ckb 0 25f
Cpfd_fb   fb  0 5f

* ================================================================
* ring chain, period modulation
* ================================================================
* band codes through kit drivers
VBT0   bt0_in   0 0
XDBT0  bt0_in   bt0   vdrv 0 drive
VBT1   bt1_in   0 0
XDBT1  bt1_in   bt1   vdrv 0 drive
VBT2   bt2_in   0 0
XDBT2  bt2_in   bt2   vdrv 0 drive
VBT3   bt3_in   0 0
XDBT3  bt3_in   bt3   vdrv 0 drive
VBT4   bt4_in   0 0
XDBT4  bt4_in   bt4   vdrv 0 drive
VBT5   bt5_in   0 0
XDBT5  bt5_in   bt5   vdrv 0 drive
VBT6   bt6_in   0 0
XDBT6  bt6_in   bt6   vdrv 0 drive
VBT7   bt7_in   0 0
XDBT7  bt7_in   bt7   vdrv 0 drive
VBT8   bt8_in   0 0
XDBT8  bt8_in   bt8   vdrv 0 drive
VBT9   bt9_in   0 0
XDBT9  bt9_in   bt9   vdrv 0 drive
VBT10  bt10_in  0 0
XDBT10 bt10_in  bt10  vdrv 0 drive
VBT11  bt11_in  0 0
XDBT11 bt11_in  bt11  vdrv 0 drive
VBT12  bt12_in  0 0
XDBT12 bt12_in  bt12  vdrv 0 drive
VBT13  bt13_in  0 0
XDBT13 bt13_in  bt13  vdrv 0 drive
VBT14  bt14_in  0 0
XDBT14 bt14_in  bt14  vdrv 0 drive
VBF0   bf0_in   0 0
XDBF0  bf0_in   bf0   vdrv 0 drive
VBF1   bf1_in   0 0
XDBF1  bf1_in   bf1   vdrv 0 drive
VBF2   bf2_in   0 0
XDBF2  bf2_in   bf2   vdrv 0 drive

* modulus control, divide-by-1.5
VMCR  mcrin 0 0
XDMCR mcrin mcr vdrv 0 drive

XRING  vregr bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bf0 bf1 bf2 ckpr cknr vddr 0 ring
XCKGR  ckpr cknr ckr ckbr vddr 0 ckgen
XBDDRR ckr ckbr mcr pckr vddr 0 bddr
XSWALR pckr tcr s0 s1 s2 s3 mcsr vddr 0 swallow
XPROGR pckr tcr vddr 0 program
XRETR  ckr ckbr pckr tcr fbr vddr 0 retime
XMCLR  mcsr 0 bddr_mc_load

* routes as in the top level, obuf inputs and the PFD on FB
Cw_ckpr    ckpr 0 3f
Cw_cknr    cknr 0 3f
Cw_ckr     ckr  0 10f
Cw_ckbr    ckbr 0 10f
Cw_pckr    pckr 0 5f
Cw_fbr     fbr  0 10f
Cobuf_ckr  ckr  0 25f
Cobuf_ckbr ckbr 0 25f
Cpfd_fbr   fbr  0 5f

* The kick starts the ring in its antiphase mode instead of leaving it at
* the point where all six nodes rise together.
.ic v(ckpr)=0 v(cknr)=0.7

* minbreak keeps the coincident edges of the two phase sources from
* collapsing the time step
.options method=trap minbreak=1e-15

.control
set num_threads=1
let vh = 0.5*vddc

* Nominal runs find the speed and MC timing on the stand-in chain, and
* mismatch runs the period modulation on the ring chain.
set nominal = 1
if mismatch > 0.5
  set nominal = 0
end

* ================================================================
* top speed at VWH
* ================================================================
* Each frequency is run at both moduli from a cold start, and the sweep
* stops at the first failure, so fmax is the top of an unbroken passing
* range. Six PCK periods are checked after four input periods. Each must
* span its modulus in input periods to within a quarter period, and PCK
* must pass 20 and 80 percent of VDD in each. The sweep starts at the
* row's 1.2 GHz and steps by 0.4 GHz, which keeps the bench short.
compose freqs values 1.2 1.6 2.0 2.4 2.8 3.2
set nfreq = 6
set fi = 0
set fmax = 0
set sweep = $nominal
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
    let tstop = tset + (7*$rnow + 0.5)*$pnow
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
    let tr = vector(7)
    let ok = 1
    if nrise < 7
      let ok = 0
    else
      let k = 0
      while k < 7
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
      while k < 6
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
* input periods. The swallow counter runs on the same PCK, so its MC delay
* is taken here, and the first PCK edge starts the MC timing runs.
set pckmc = -1
set tstart = -1
if $nominal > 0
  let va = 0.585*vddc
  alter @vreg[dc] = $&va
  alter @vinp[pulse] = [ 0 $&va 0.5n 0.15n 0.15n 0.35n 1n ]
  alter @vinn[pulse] = [ $&va 0 0.5n 0.15n 0.15n 0.35n 1n ]
  alter @vmc[pulse] = [ 0 0 1u 10p 10p 1u 2u ]
  let p = 1e-9
  let tset = 5*p
  tran 2.5p 37n 0 10p uic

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

end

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
  set search = $nominal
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
* ring at the codes nearest 800 and 1000 MHz, divide-by-1.5
* ================================================================
* Each target takes towrel_ctrl's band search at VPRESET: binary over the
* coarse units, then quarter steps toward slower codes while the ring is
* too fast, ending on the code nearest the target. VREG is then trimmed by
* secant steps until the ring is within 0.1 percent of the target, where
* the closed loop would hold it. A trial runs 10 ns at steps of at most
* 20 ps and is timed from the 4th to the last rising edge of CKP, so a code
* timed once at VPRESET serves both targets. A ring with fewer than six
* edges counts as too slow.
compose targets values 800e6 1000e6
let codes     = 0*vector(2) - 1
let vrings    = 0*vector(2)
let frings    = 0*vector(2)
let pms       = 0*vector(2) - 1
let ckskews   = 0*vector(2) - 1
let ringskews = 0*vector(2) - 1
let riseskews = 0*vector(2) - 1
let fcode     = 0*vector(64) - 1
let vpv = 0.585*vddc
set vp = "$&vpv"
if $nominal < 1

  * The unpowered stand-in's sources are moved out of the runs, so that
  * their edges set no time points.
  alter @vinp[pulse] = [ 0 0 1 10p 10p 1 2 ]
  alter @vinn[pulse] = [ 0 0 1 10p 10p 1 2 ]
  foreach t 0 1
    let ftv = targets[$t]
    set ft = "$&ftv"
    set phase = 0
    set base = 0
    set mask = 8
    set code = 32
    set best = -1
    set bestdev = 0
    set vnow = $vp
    set vlast = $vp
    set flast = 0
    set trims = 0
    set trimmed = 0

    * search and trim
    while $phase < 3
      let band = floor($code/4)
      let quarter = $code - 4*band
      foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
        if $i < band
          alter @vbt{$i}[dc] = $&vddc
        else
          alter @vbt{$i}[dc] = 0
        end
      end
      foreach i 0 1 2
        if $i < quarter
          alter @vbf{$i}[dc] = $&vddc
        else
          alter @vbf{$i}[dc] = 0
        end
      end
      alter @vregr[dc] = $vnow

      * Codes at VPRESET are timed once.
      let fnow = -1
      if $phase < 2
        let fnow = fcode[$code]
      end
      if fnow < 0
        tran 5p 10n 0 20p uic
        let vth = $vnow/2
        let high = v(ckpr) gt vth
        let nlast = length(high) - 1
        let nprev = nlast - 1
        let up = high[1,$&nlast] - high[0,$&nprev]
        let nrise = floor(mean(up gt 0.5)*nlast + 0.5)
        let fv = 0
        if nrise > 5
          meas tran ta when v(ckpr)=$&vth rise=4
          meas tran tb when v(ckpr)=$&vth rise=$&nrise
          let fv = (nrise - 4)/(tb - ta)
        end
        set fnew = "$&fv"
        destroy all
        let fnow = $fnew
        if $phase < 2
          let fcode[$code] = fnow
        end
        echo "trial code $code vreg $vnow f $fnew"
      end

      * coarse units, a ring at or over the target is too fast
      if $phase = 0
        if fnow >= $ft
          let next = $base + $mask
          set base = "$&next"
        end
        if $mask = 1
          set phase = 1
          let next = 4*$base
          set code = "$&next"
        else
          let next = $mask/2
          set mask = "$&next"
          let next = 4*($base + $mask)
          set code = "$&next"
        end

      * quarter steps, up to the next coarse unit
      else
        if $phase = 1
          let dev = abs(fnow - $ft)
          if $best < 0 or dev < $bestdev
            set best = $code
            set bestdev = "$&dev"
          end
          let top = 4*$base + 4
          if fnow > $ft and $code < 63 and $code < top
            let next = $code + 1
            set code = "$&next"
          else
            set phase = 2
            set code = $best
            let f0 = fcode[$best]
            if f0 < 1
              set phase = 3
            else
              let next = $vp + ln($ft/f0)/2.1
              set flast = "$&f0"
              set vnow = "$&next"
            end
          end

        * VREG trim
        else
          let next = $trims + 1
          set trims = "$&next"
          let miss = abs(fnow/$ft - 1)
          let slope = 0
          if fnow > 1
            let slope = (ln(fnow) - ln($flast))/($vnow - $vlast)
          end
          if miss < 1e-3
            set trimmed = 1
            set phase = 3
          else
            if $trims > 5 or slope <= 0
              set phase = 3
            else
              let next = $vnow + ln($ft/fnow)/slope
              if next > vddc
                let next = vddc
              end
              set vlast = $vnow
              set flast = "$&fnow"
              set vnow = "$&next"
            end
          end
        end
      end
    end

    * modulation and skews
    * Twenty PCK periods, two whole cycles of the program counter, after
    * eight ring periods. The modulation is the difference of the mean odd
    * and even periods. The ring's period is the mean over 24 of its cycles,
    * and the skews are taken against half of it over eight cycles.
    if $trimmed > 0
      let codes[$t] = $code
      let vrings[$t] = $vnow
      let tper = 1/$ft
      let tmax = tper/100
      let tstep = tmax/4
      let tset = 8*tper
      let tstop = tset + 33*tper
      tran $&tstep $&tstop 0 $&tmax uic

      let vth = $vnow/2
      let high = v(pckr) gt vh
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
          meas tran tx when v(pckr)=$&vh rise=$&kk td=$&tset
          if tx < 0
            let ok = 0
          else
            let tr[k] = tx
          end
          let k = k + 1
        end
      end

      * odd against even periods
      if ok > 0
        let podd = 0
        let peven = 0
        let k = 0
        while k < 20
          if k - 2*floor(k/2) > 0.5
            let podd = podd + tr[k+1] - tr[k]
          else
            let peven = peven + tr[k+1] - tr[k]
          end
          let k = k + 1
        end
        let pms[$t] = 1e12*abs(podd - peven)/10
      end

      * ring period and skews
      * ckgen's comparators switch where CKP and CKN cross, so the ring's
      * share is the spacing of its rising and falling crossings against
      * half a period. The spacing of CKP's and CKN's rising edges at half
      * VREG is printed too.
      let cup = v(ckr) gt vh
      let cstep = cup[1,$&nlast] - cup[0,$&nprev]
      let nck = floor(mean((cstep gt 0.5) and (tup gt tset + 10e-12))*nlast + 0.5)
      let rup = v(ckpr) gt vth
      let rstep = rup[1,$&nlast] - rup[0,$&nprev]
      let nckp = floor(mean((rstep gt 0.5) and (tup gt tset + 10e-12))*nlast + 0.5)
      let dif = v(ckpr) - v(cknr)
      let dup = dif gt 0
      let dstep = dup[1,$&nlast] - dup[0,$&nprev]
      let ncross = floor(mean((dstep gt 0.5) and (tup gt tset + 10e-12))*nlast + 0.5)
      if nck > 9 and nckp > 25 and ncross > 9
        let ta = -1
        let tb = -1
        meas tran ta when v(ckpr)=$&vth rise=1 td=$&tset
        meas tran tb when v(ckpr)=$&vth rise=25 td=$&tset
        let tring = (tb - ta)/24
        let frings[$t] = 1/tring
        let sck = 0
        let srise = 0
        let scross = 0
        let nsk = 0
        let k = 0
        while k < 8
          let kk = k + 1
          let t1 = -1
          let t2 = -1
          let t3 = -1
          let t4 = -1
          let t5 = -1
          let t6 = -1
          meas tran t1 when v(ckr)=$&vh rise=$&kk td=$&tset
          meas tran t3 when v(ckpr)=$&vth rise=$&kk td=$&tset
          meas tran t5 when dif=0 rise=$&kk td=$&tset
          if t1 > 0 and t3 > 0 and t5 > 0
            meas tran t2 when v(ckbr)=$&vh rise=1 td=$&t1
            meas tran t4 when v(cknr)=$&vth rise=1 td=$&t3
            meas tran t6 when dif=0 fall=1 td=$&t5
          end
          if t1 > 0 and t2 > 0 and t3 > 0 and t4 > 0 and t5 > 0 and t6 > 0
            let sck = sck + t2 - t1 - tring/2
            let srise = srise + t4 - t3 - tring/2
            let scross = scross + t6 - t5 - tring/2
            let nsk = nsk + 1
          end
          let k = k + 1
        end
        if nsk = 8
          let ckskews[$t] = 1e12*abs(sck)/8
          let ringskews[$t] = 1e12*abs(scross)/8
          let riseskews[$t] = 1e12*abs(srise)/8
        end
      end
      destroy all
    end
  end
end

* ================================================================
* figures
* ================================================================
if $nominal > 0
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

* The row figures are the larger of the two targets, printed only when
* both have every figure.
else
  set whole = 1
  set t = 0
  foreach target 800 1000
    if codes[$t] < 0
      echo "no trimmed code for $target MHz"
      set whole = 0
    else
      let code = codes[$t]
      let offset = 1000*(vrings[$t] - $vp)
      echo "code_{$target} = $&code"
      echo "vreg_offset_{$target}_mv = $&offset"
      if frings[$t] > 0
        let fmhz = frings[$t]/1e6
        echo "f_{$target}_mhz = $&fmhz"
      end
      if pms[$t] >= 0
        let value = pms[$t]
        echo "pm_{$target}_ps = $&value"
      else
        set whole = 0
      end
      if ckskews[$t] >= 0
        let value = ckskews[$t]
        echo "ck_skew_{$target}_ps = $&value"
        let value = ringskews[$t]
        echo "ring_skew_{$target}_ps = $&value"
        let value = riseskews[$t]
        echo "ring_rise_skew_{$target}_ps = $&value"
      else
        set whole = 0
      end
    end
    set t = 1
  end
  if $whole > 0
    let value = vecmax(pms)
    echo "pm_ps = $&value"
    let value = vecmax(ckskews)
    echo "ck_skew_ps = $&value"
    let value = vecmax(ringskews)
    echo "ring_skew_ps = $&value"
  end
end
.endc
.end

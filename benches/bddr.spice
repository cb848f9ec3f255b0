bddr prescaler: moduli from every start state, period modulation, modulus change and power at 1 GHz
* ================================================================
* bddr.spice  prescaler testbench with real clock and output loads
* ================================================================
.include stimulus.spice
.include loads.spice

* ----------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------
.param per=1n mchigh=0 mclow=0 tmc=1u mcwidth=1u mcper=2u

VDD  vdd  0 {vdd}
VDDP vddp 0 {vdd}

VCK  ckin  0 pulse(0 {vdd} {per/2} 10p 10p {per/2-10p} {per})
VCKB ckbin 0 pulse({vdd} 0 {per/2} 10p 10p {per/2-10p} {per})
VMC  mcin  0 pulse({mchigh} {mclow} {tmc} 10p 10p {mcwidth} {mcper})

XDCK  ckin  ck  vdd 0 drive
XDCKB ckbin ckb vdd 0 drive
XDMC  mcin  mc  vdd 0 drive

* ----------------------------------------------------------------
* device under test and loads
* ----------------------------------------------------------------
XDUT ck ckb mc pck vddp 0 bddr

* The swallow and program counters and the retimer load PCK, CK and CKB
* as in the top level. The swallow counter's MC drives nothing here,
* because bddr's MC comes from the driver that the MC search moves.
VS0  s0in 0 {vdd}
VS1  s1in 0 0
VS2  s2in 0 {vdd}
VS3  s3in 0 0
XDS0 s0in s0 vdd 0 drive
XDS1 s1in s1 vdd 0 drive
XDS2 s2in s2 vdd 0 drive
XDS3 s3in s3 vdd 0 drive
XSWAL pck tc s0 s1 s2 s3 mcs vdd 0 swallow
XPROG pck tc vdd 0 program
XRET  ck ckb pck tc fb vdd 0 retime

* routes as in the top level, obuf and the PFD on FB
XLOAD     ck ckb pck fb vdd 0 top_loads

* ----------------------------------------------------------------
* start state
* ----------------------------------------------------------------
* The operating point leaves the dynamic nodes near mid-rail, so every run
* starts from a set state of the two registers: A, which holds while CK
* is low, and B with the precharge and logic nodes that hold it.
.param starta=0 startb=0
.ic v(xdut.a)={vdd*starta} v(xdut.b)={vdd*startb}
.ic v(xdut.xregb.x)={vdd*startb} v(xdut.xregb.y)={vdd*(1-startb)}

.csparam vddc = {vdd}
.options method=trap

.control
set num_threads=1

* supply of this corner
let vsup = vddc
set vddnum = $&vsup

* ----------------------------------------------------------------
* both moduli at 1 GHz
* ----------------------------------------------------------------
* The top speed and the latest MC change are the prescaler bench's, with
* ckgen's clocks, so this bench runs bddr at 1 GHz alone.
set delay = 0
set power = 0
set ok15 = 0
set ok2 = 0
set pm = -1
set duty15 = -1
set duty2 = -1
set tstart = -1
set step = -1
set pnow = 1e-9

foreach mode 0 1
  if $mode = 0
    let ratio = 1.5
    let mcv = 0
  else
    let ratio = 2
    let mcv = $vddnum
  end
  set rnow = $&ratio
  alterparam per = $pnow
  alterparam mchigh = $&mcv
  alterparam mclow = $&mcv
  reset
  let tset = 8*$pnow
  let tstop = tset + (10*$rnow + 0.5)*$pnow
  tran 5p $&tstop 0 10p

  * rising edges of PCK after settling
  * They are counted first so that no measure is asked for an edge that
  * a failing divider never made. The tenth lies at most ten PCK periods
  * after the settling.
  let vh = 0.5*v(vdd)[0]
  let high = v(pck) gt vh
  let nlast = length(high) - 1
  let nprev = nlast - 1
  let up = high[1,$&nlast] - high[0,$&nprev]
  let tup = time[1,$&nlast]
  let nrise = mean((up gt 0.5) and (tup gt tset))*nlast
  let tr = vector(10)
  let k = 0
  let nbad = 0
  if nrise < 9.5
    let nbad = 1
    let k = 10
  end
  while k < 10
    let kk = k + 1
    let tx = -1
    meas tran tx when v(pck)=$&vh rise=$&kk td=$&tset
    if tx < 0
      let nbad = nbad + 1
    else
      let tr[k] = tx
    end
    let k = k + 1
  end

  * every period against the modulus
  let ok = 1
  if nbad > 0
    let ok = 0
  else
    let k = 0
    while k < 9
      let err = abs(tr[k+1] - tr[k] - $rnow*$pnow)
      if err > 5e-12
        let ok = 0
      end
      let k = k + 1
    end
  end
  if $mode = 0
    set ok15 = $&ok
  else
    set ok2 = $&ok
  end

  if ok > 0
    * duty cycle
    let dsum = 0
    let nduty = 0
    let k = 0
    while k < 9
      let tf = -1
      let tk = tr[k]
      meas tran tf when v(pck)=$&vh fall=1 td=$&tk
      if tf > 0
        let dsum = dsum + (tf - tr[k])/(tr[k+1] - tr[k])
        let nduty = nduty + 1
      end
      let k = k + 1
    end
    if nduty = 9
      let duty = 100*dsum/9
      if $mode = 0
        set duty15 = $&duty
      else
        set duty2 = $&duty
      end
    end

    * period modulation at divide-by-1.5
    if $mode = 0
      let pmax = 0
      let k = 1
      while k < 9
        let dp = abs(tr[k+1] - 2*tr[k] + tr[k-1])
        if dp > pmax
          let pmax = dp
        end
        let k = k + 1
      end
      let pmps = 1e-3*floor(1e15*pmax + 0.5)
      set pm = $&pmps
    end

    * edge delay from the nearer preceding clock phase
    let tck = -1
    let tckb = -1
    meas tran tck when v(ck)=$&vh rise=1 td=$&tset
    meas tran tckb when v(ckb)=$&vh rise=1 td=$&tset
    if tck > 0 and tckb > 0
      let dmax = 1e-12*$delay
      let k = 0
      while k < 10
        let dck = tr[k] - tck - $pnow*floor((tr[k] - tck)/$pnow)
        let dckb = tr[k] - tckb - $pnow*floor((tr[k] - tckb)/$pnow)
        let dk = dck
        if dckb < dck
          let dk = dckb
        end
        if dk > dmax
          let dmax = dk
        end
        let k = k + 1
      end
      let dmaxps = 1e12*dmax
      set delay = $&dmaxps
    end

    * block supply power over whole output periods, larger modulus kept
    let iav = 0
    let tfirst = tr[0]
    let tlast = tr[8]
    meas tran iav avg i(VDDP) from=$&tfirst to=$&tlast
    if iav < 0
      let pw = -1e6*iav*v(vdd)[0]
      if pw > $power
        set power = $&pw
      end
    end

    * PCK edge for the modulus change run
    if $mode = 1
      let tk = tr[1]
      set tstart = $&tk
    end
  end
  destroy all
end

* ----------------------------------------------------------------
* period error around a change of modulus, 1 GHz
* ----------------------------------------------------------------
* MC starts high, falls 100 ps after a PCK rising edge and rises again
* 100 ps after the third edge, so the expected periods are 1.5, 1.5, 2
* and 2 CK periods, twice over. The delay to PCK differs by a few ps
* between the moduli, so a period is judged here only as 1.5 or 2 CK
* periods, within a tenth of a period, and the largest error is printed.
compose ratios values 1.5 1.5 2 2 1.5 1.5 2 2
if $tstart > 0
  let p = 1e-9
  let t0 = $tstart + 100e-12 - 5e-12
  let wmc = 3*p - 10e-12
  let pmc = 7*p
  alterparam per = 1e-9
  alterparam mchigh = $vddnum
  alterparam mclow = 0
  alterparam tmc = $&t0
  alterparam mcwidth = $&wmc
  alterparam mcper = $&pmc
  reset
  let tstop = $tstart + 15*p
  tran 5p $&tstop 0 10p

  let vh = 0.5*v(vdd)[0]
  let tbeg = $tstart - 0.2*p
  let high = v(pck) gt vh
  let nlast = length(high) - 1
  let nprev = nlast - 1
  let up = high[1,$&nlast] - high[0,$&nprev]
  let tup = time[1,$&nlast]
  let nrise = mean((up gt 0.5) and (tup gt tbeg))*nlast
  let tr = vector(9)
  let k = 0
  let nbad = 0
  if nrise < 8.5
    let nbad = 1
    let k = 9
  end
  while k < 9
    let kk = k + 1
    let tx = -1
    meas tran tx when v(pck)=$&vh rise=$&kk td=$&tbeg
    if tx < 0
      let nbad = nbad + 1
    else
      let tr[k] = tx
    end
    let k = k + 1
  end
  if nbad = 0
    let ok = 1
    let emax = 0
    let k = 0
    while k < 8
      let err = abs(tr[k+1] - tr[k] - ratios[k]*p)
      if err > 0.1*p
        let ok = 0
      end
      if err > emax
        let emax = err
      end
      let k = k + 1
    end
    if ok > 0
      let steps = 1e-3*floor(1e15*emax + 0.5)
      set step = $&steps
    end
  end
  destroy all
end

* ----------------------------------------------------------------
* both moduli from every start state, 1 GHz
* ----------------------------------------------------------------
* The runs of both moduli above start from A=0 and B=0 and are judged in
* the same way, so they stand for that state here. A 20 ps step limit
* moved a period by 1.5 ps at ss and -40 C, so the 10 ps limit is kept.
let bad = 2 - $ok15 - $ok2
set errors = $&bad
echo "start A=0 B=0 ratio 1.5 ok=$ok15"
echo "start A=0 B=0 ratio 2 ok=$ok2"
foreach state 1 2 3
  foreach ratio 1.5 2
    let sa = floor($state/2)
    let sb = $state - 2*sa
    let mcv = 0
    if $ratio = 2
      let mcv = $vddnum
    end
    alterparam per = 1e-9
    alterparam mchigh = $&mcv
    alterparam mclow = $&mcv
    alterparam starta = $&sa
    alterparam startb = $&sb
    reset
    let tset = 8e-9
    let tstop = tset + (10*$ratio + 0.5)*1e-9
    tran 5p $&tstop 0 10p

    let vh = 0.5*v(vdd)[0]
    let high = v(pck) gt vh
    let nlast = length(high) - 1
    let nprev = nlast - 1
    let up = high[1,$&nlast] - high[0,$&nprev]
    let tup = time[1,$&nlast]
    let nrise = mean((up gt 0.5) and (tup gt tset))*nlast
    let ok = 1
    if nrise < 9.5
      let ok = 0
    else
      let tr = vector(10)
      let k = 0
      while k < 10
        let kk = k + 1
        let tx = -1
        meas tran tx when v(pck)=$&vh rise=$&kk td=$&tset
        let tr[k] = tx
        let k = k + 1
      end
      let k = 0
      while k < 9
        if abs(tr[k+1] - tr[k] - $ratio*1e-9) > 5e-12
          let ok = 0
        end
        let k = k + 1
      end
    end
    if ok < 1
      let bad = $errors + 1
      set errors = $&bad
    end
    echo "start A=$&sa B=$&sb ratio $ratio ok=$&ok"
    destroy all
  end
end

* ----------------------------------------------------------------
* figures
* ----------------------------------------------------------------
echo "errors = $errors"
echo "ok_div15 = $ok15"
echo "ok_div2 = $ok2"
if $pm >= 0
  echo "pm_ps = $pm"
end
if $delay > 0
  echo "delay_ps = $delay"
end
if $step >= 0
  echo "switch_err_ps = $step"
end
if $power > 0
  echo "power_uw = $power"
end
if $duty15 > 0
  echo "duty15_pct = $duty15"
end
if $duty2 > 0
  echo "duty2_pct = $duty2"
end
.endc
.end

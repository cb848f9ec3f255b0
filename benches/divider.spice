divider testbench: prescaler, counters and retimer for S = 2 to 10 on stand-in clocks
* ================================================================
* divider.spice  whole feedback divider at every swallow count
* ================================================================
.include stimulus.spice
.include ../circuits/swallow.spice
.include ../circuits/program.spice
.include ../circuits/retime.spice

* ----------------------------------------------------------------
* settings
* ----------------------------------------------------------------
.csparam vddc = {vdd}

* ----------------------------------------------------------------
* supplies
* ----------------------------------------------------------------
Vdd vdd 0 {vdd}

* ----------------------------------------------------------------
* clocks and swallow count, set per count
* ----------------------------------------------------------------
Vck  ckin  0 pulse(0     {vdd} 1n 20p 20p 480p 1n)
Vckb ckbin 0 pulse({vdd} 0     1n 20p 20p 480p 1n)
Xdck  ckin  ck  vdd 0 drive
Xdckb ckbin ckb vdd 0 drive

Vs0 s0in 0 0
Vs1 s1in 0 0
Vs2 s2in 0 0
Vs3 s3in 0 0
Xds0 s0in s0 vdd 0 drive
Xds1 s1in s1 vdd 0 drive
Xds2 s2in s2 vdd 0 drive
Xds3 s3in s3 vdd 0 drive

* ----------------------------------------------------------------
* divider
* ----------------------------------------------------------------
Xbddr ck ckb mc pck vdd 0 bddr
Xswal pck tc s0 s1 s2 s3 mc vdd 0 swallow
Xprog pck tc vdd 0 program
Xret  ck ckb pck tc fb vdd 0 retime

* obuf stand-in and routes as in the top level, PFD on FB
Cw_ck  ck  0 20f
Cw_ckb ckb 0 20f
Cw_pck pck 0 5f
Cw_fb  fb  0 15f

* KLU takes about a sixth less CPU than the default solver on this deck
.options method=trap klu
.save v(ck) v(ckb) v(fb) v(xret.q1)

.control
set num_threads=1
let vh = 0.5*vddc
set errors = 0
set margin = 1
set counted = 0
set high = 1
set nhigh = 0

* ================================================================
* every swallow count in one transient
* ================================================================
* The counters enter their cycle by the tenth PCK edge from any state,
* so every FB rise after 22 CK periods of the first count comes from a
* regular TC. The transient then pauses with CK low after each count, S
* and the clock period change, and CK's new train starts at the old
* one's next rising edge, so no clock edge is cut short. The first FB
* rise 4 ns after the change comes from the first TC that loaded the new
* S, and the interval from it to the next FB rise is the count. The step
* limit of 30 ps moved the measured edges by under 1 ps against 20 ps.
set started = 0
let trainstart = 1e-9
let trainperiod = 1e-9
let tnow = 0
foreach s 2 3 4 5 6 7 8 9 10
  let sval = $s
  let ndiv = 15 + 0.5*sval
  let tck  = 1/(50e6*ndiv)
  let half = tck/2
  let pw   = half - 20e-12
  if $started > 0
    let trainstart = trainstart + (floor((tnow - trainstart)/trainperiod) + 1)*trainperiod
  end
  let trainperiod = tck
  alter @vck[pulse]  = [ 0 $&vddc $&trainstart 20p 20p $&pw $&tck ]
  alter @vckb[pulse] = [ $&vddc 0 $&trainstart 20p 20p $&pw $&tck ]
  let b0 = sval - 2*floor(sval/2)
  let b1 = floor(sval/2) - 2*floor(sval/4)
  let b2 = floor(sval/4) - 2*floor(sval/8)
  let b3 = floor(sval/8) - 2*floor(sval/16)
  let v0 = vddc*b0
  let v1 = vddc*b1
  let v2 = vddc*b2
  let v3 = vddc*b3
  alter @vs0[dc] = $&v0
  alter @vs1[dc] = $&v1
  alter @vs2[dc] = $&v2
  alter @vs3[dc] = $&v3

  if $started = 0
    let tset = trainstart + 22*tck
    let tgo = tset + 20.5e-9
    set go = "$&tgo"
    stop when time > $go
    tran 10p 1u 0 30p
    set started = 1
  else
    let tset = tnow + 4e-9
    let tgo = tset + 21e-9
    set go = "$&tgo"
    delete all
    stop when time > $go
    resume
  end

  * first FB rise after the settling
  let fbh = v(fb) gt vh
  let nlast = length(fbh) - 1
  let nprev = nlast - 1
  let up = fbh[1,$&nlast] - fbh[0,$&nprev]
  let tup = time[1,$&nlast]
  let nfb = floor(mean((up gt 0.5) and (tup gt tset + 35e-12))*nlast + 0.5)
  let nint = 0
  let wrong = 0
  if nfb > 0
    meas tran tr1 when v(fb)=$&vh rise=1 td=$&tset
    let tgo = tr1 + ndiv*tck + 0.5e-9
    let tgo = trainstart + (floor((tgo - trainstart)/tck) + 0.75)*tck
    if tgo < tr1 + ndiv*tck + 0.1e-9
      let tgo = tgo + tck
    end
    set go = "$&tgo"
    delete all
    stop when time > $go
    resume

    let fbh = v(fb) gt vh
    let q1h = v(xret.q1) gt vh
    let nlast = length(fbh) - 1
    let nprev = nlast - 1
    let up = fbh[1,$&nlast] - fbh[0,$&nprev]
    let tup = time[1,$&nlast]
    let nfb = floor(mean((up gt 0.5) and (tup gt tset + 35e-12))*nlast + 0.5)
    let down = floor(mean((up lt -0.5) and (tup gt tr1 + 35e-12))*nlast + 0.5)
    let q1up = q1h[1,$&nlast] - q1h[0,$&nprev]
    let tr1b = tr1 + 35e-12
    let nq = floor(mean((abs(q1up) gt 0.5) and (tup gt tr1b))*nlast + 0.5)
    let dck = v(ck) - v(ckb)

    * FB interval and the high time of its first pulse
    if down > 0
      meas tran tf when v(fb)=$&vh fall=1 td=$&tr1
      if tf - tr1 < $high
        let high = tf - tr1
        set high = "$&high"
      end
      let nhigh = $nhigh + 1
      set nhigh = "$&nhigh"
    end
    if nfb > 1
      meas tran tr2 when v(fb)=$&vh rise=2 td=$&tset
      let interval = tr2 - tr1
      let nint = 1
      if abs(interval - ndiv*tck) > 5e-12
        let wrong = 1
      end
      let ratio = interval/tck
      echo "n_s$s = $&ratio"
    end

    * data margin at the double-edge stage, the two changes of one TC
    let guard = 0.475*tck
    let least = 1
    if nq > 1
      let k = 1
      while k <= 2
        meas tran tq when v(xret.q1)=$&vh cross=$&k td=$&tr1b
        let tsearch = tq - guard
        meas tran tnext when dck=0 cross=1 td=$&tq
        meas tran tprev when dck=0 cross=1 td=$&tsearch
        if tnext - tq < least
          let least = tnext - tq
        end
        if tq - tprev < least
          let least = tq - tprev
        end
        let k = k + 1
      end
      if least < $margin
        set margin = "$&least"
      end
      let counted = $counted + 1
      set counted = "$&counted"
    end
  end
  let wrong = wrong + 1 - nint
  let errors = $errors + wrong
  set errors = "$&errors"

  * the next change with CK low
  let tend = time[length(time) - 1]
  if nfb < 2
    let tgo = trainstart + (floor((tend - trainstart)/tck) + 1.75)*tck
    set go = "$&tgo"
    delete all
    stop when time > $go
    resume
    let tend = time[length(time) - 1]
  end
  let tnow = tend
end

echo "errors = $errors"
if $counted = 9
  let marginps = $margin*1e12
  echo "margin_min_ps = $&marginps"
end
if $nhigh = 9
  let highns = $high*1e9
  echo "fb_high_min_ns = $&highns"
end
.endc
.end

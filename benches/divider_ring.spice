divider_ring: whole divider clocked by ckgen from the ring at its searched codes, S = 2, 9 and 10
* ================================================================
* divider_ring.spice  divider counts and retimer margin on ring clocks
* ================================================================
.include stimulus.spice
.include loads.spice
.include ../circuits/ring.spice
.include ../circuits/ckgen.spice
.include ../circuits/swallow.spice
.include ../circuits/program.spice
.include ../circuits/retime.spice
.include ../circuits/obuf.spice

* ----------------------------------------------------------------
* settings
* ----------------------------------------------------------------
.csparam vddc = {vdd}

* ----------------------------------------------------------------
* supplies
* ----------------------------------------------------------------
VDD  vdd  0 {vdd}
VREG vreg 0 {0.585*vdd}

* ----------------------------------------------------------------
* swallow count, set per run
* ----------------------------------------------------------------
VS0  s0in 0 0
VS1  s1in 0 {vdd}
VS2  s2in 0 0
VS3  s3in 0 0
XDS0 s0in s0 vdd 0 drive
XDS1 s1in s1 vdd 0 drive
XDS2 s2in s2 vdd 0 drive
XDS3 s3in s3 vdd 0 drive

* band codes through kit drivers
VBT0   bt0_in   0 0
XDBT0  bt0_in   bt0   vdd 0 drive
VBT1   bt1_in   0 0
XDBT1  bt1_in   bt1   vdd 0 drive
VBT2   bt2_in   0 0
XDBT2  bt2_in   bt2   vdd 0 drive
VBT3   bt3_in   0 0
XDBT3  bt3_in   bt3   vdd 0 drive
VBT4   bt4_in   0 0
XDBT4  bt4_in   bt4   vdd 0 drive
VBT5   bt5_in   0 0
XDBT5  bt5_in   bt5   vdd 0 drive
VBT6   bt6_in   0 0
XDBT6  bt6_in   bt6   vdd 0 drive
VBT7   bt7_in   0 0
XDBT7  bt7_in   bt7   vdd 0 drive
VBT8   bt8_in   0 0
XDBT8  bt8_in   bt8   vdd 0 drive
VBT9   bt9_in   0 0
XDBT9  bt9_in   bt9   vdd 0 drive
VBT10  bt10_in  0 0
XDBT10 bt10_in  bt10  vdd 0 drive
VBT11  bt11_in  0 0
XDBT11 bt11_in  bt11  vdd 0 drive
VBT12  bt12_in  0 0
XDBT12 bt12_in  bt12  vdd 0 drive
VBT13  bt13_in  0 0
XDBT13 bt13_in  bt13  vdd 0 drive
VBT14  bt14_in  0 0
XDBT14 bt14_in  bt14  vdd 0 drive
VBF0   bf0_in   0 0
XDBF0  bf0_in   bf0   vdd 0 drive
VBF1   bf1_in   0 0
XDBF1  bf1_in   bf1   vdd 0 drive
VBF2   bf2_in   0 0
XDBF2  bf2_in   bf2   vdd 0 drive

* ----------------------------------------------------------------
* ring, ckgen and divider
* ----------------------------------------------------------------
XRING  vreg bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bf0 bf1 bf2 ckp ckn vdd 0 ring
XCKG  ckp ckn ck ckb vdd 0 ckgen
XBDDR ck ckb mc pck vdd 0 bddr
XSWAL pck tc s0 s1 s2 s3 mc vdd 0 swallow
XPROG pck tc vdd 0 program
XRET  ck ckb pck tc fb vdd 0 retime

* routes as in the top level, obuf and the PFD on FB
Cw_ckp    ckp 0 3f
Cw_ckn    ckn 0 3f
XLOAD     ck ckb pck fb vdd 0 top_loads

* The kick starts the ring in its antiphase mode instead of leaving it at
* the point where all six nodes rise together.
.ic v(ckp)=0 v(ckn)=0.7

* KLU takes about a sixth less CPU than the default solver on this deck
.options method=trap klu
.save v(ckp) v(ck) v(ckb) v(fb) v(xret.q1)

.control
set num_threads=1
let vh = 0.5*vddc

* ================================================================
* one transient, paused for every code, trim and count
* ================================================================
* The ring, ckgen and the divider run in a single transient. It pauses at
* the end of each trial or count, the band code, VREG or S is changed by
* alter, and it resumes, so the counters stay in their cycle and no run
* repeats the ring's start. The step limit of 20 ps is 50 steps a period
* at 1 GHz.
compose targets values 800e6 975e6 1000e6
compose counts  values 2 9 10
compose spans   values 1 2 1
let codes    = 0*vector(3) - 1
let vrings   = 0*vector(3)
let frings   = 0*vector(3)
let worsts   = 0*vector(3) - 1
let margins  = 0*vector(3) - 1
let fcode    = 0*vector(64) - 1
let vpv = 0.585*vddc
set vp = "$&vpv"
set started = 0
set tnow = 0
set tchange = 0
set kslope = 2.1
set errors = 0

foreach t 0 1 2
  let ftv = targets[$t]
  set ft = "$&ftv"
  let sv = counts[$t]
  let ndiv = 15 + 0.5*sv
  set nd = "$&ndiv"

  * swallow count for this target
  let b0 = sv - 2*floor(sv/2)
  let b1 = floor(sv/2) - 2*floor(sv/4)
  let b2 = floor(sv/4) - 2*floor(sv/8)
  let b3 = floor(sv/8) - 2*floor(sv/16)
  let v0 = vddc*b0
  let v1 = vddc*b1
  let v2 = vddc*b2
  let v3 = vddc*b3
  alter @vs0[dc] = $&v0
  alter @vs1[dc] = $&v1
  alter @vs2[dc] = $&v2
  alter @vs3[dc] = $&v3

  * ================================================================
  * band search at VPRESET and VREG trim
  * ================================================================
  * towrel_ctrl's band search: binary over the coarse units, then
  * quarter steps toward slower codes while the ring is too fast, ending
  * on the code nearest the target. VREG is then trimmed by secant steps
  * until the ring is within 0.2 percent of the target, near where the
  * closed loop would hold it. The first step takes the slope of the last
  * trim, or 2.1 per volt of the log of the frequency. A trial waits 3 ns after the change and times
  * four periods of CKP in a window of six target periods, so a code
  * timed once at VPRESET serves every later target. A ring that makes
  * no five rising edges in the window, slower than about 0.85 of the
  * target, counts as too slow. The targets rise in order, so no code
  * that counted as too slow is needed again.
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

  while $phase < 3
    let fnow = -1
    if $phase < 2
      let fnow = fcode[$code]
    end
    if fnow < 0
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
      alter @vreg[dc] = $vnow
      set tchange = $tnow

      * trial window
      * The first window also covers the ring's start from the kick.
      let twin = $tnow + 3e-9
      if $started = 0
        let twin = 4e-9
      end
      let tgo = twin + 6/$ft
      set go = "$&tgo"
      if $started = 0
        stop when time > $go
        tran 5p 3u 0 20p uic
        set started = 1
      else
        delete all
        stop when time > $go
        resume
      end

      let vth = $vnow/2
      let high = v(ckp) gt vth
      let nlast = length(high) - 1
      let nprev = nlast - 1
      let up = high[1,$&nlast] - high[0,$&nprev]
      let tup = time[1,$&nlast]
      let nrise = floor(mean((up gt 0.5) and (tup gt twin + 25e-12))*nlast + 0.5)
      let fv = 0
      if nrise > 4
        meas tran ta when v(ckp)=$&vth rise=1 td=$&twin
        meas tran tb when v(ckp)=$&vth rise=5 td=$&twin
        let fv = 4/(tb - ta)
      end
      let tend = time[nlast]
      set tnow = "$&tend"
      set fnew = "$&fv"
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
            let next = $vp + ln($ft/f0)/$kslope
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
        if slope > 0
          set kslope = "$&slope"
        end
        if miss < 2e-3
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

  * ================================================================
  * FB intervals and retimer margin
  * ================================================================
  * S changes before the target's first trial. The count starts at the
  * first FB rise 4 ns after the last change of code or VREG, so the TC
  * behind it loaded the new S and found the ring settled. Each interval
  * is held against N times the mean of the floor(N) CK periods that
  * follow its first FB rise, so the ring's own frequency error does not
  * enter. For odd S, FB alternates between CK and CKB edges, so S = 9
  * counts two intervals, one of each kind.
  let nspan = spans[$t]
  let wrong = nspan
  if $trimmed > 0
    let codes[$t] = $code
    let vrings[$t] = $vnow
    let tck = 1/$ft
    let tfrom = $tchange + 4e-9
    let tgo = tfrom + (1.02*$nd + 2)*tck
    set go = "$&tgo"
    delete all
    stop when time > $go
    resume

    * first FB rise after the change
    let fbh = v(fb) gt vh
    let nlast = length(fbh) - 1
    let nprev = nlast - 1
    let up = fbh[1,$&nlast] - fbh[0,$&nprev]
    let tup = time[1,$&nlast]
    let nfb = floor(mean((up gt 0.5) and (tup gt tfrom + 25e-12))*nlast + 0.5)
    if nfb > 0
      meas tran tr1 when v(fb)=$&vh rise=1 td=$&tfrom
      let tgo = tr1 + nspan*$nd*tck + 1.5*tck
      set go = "$&tgo"
      delete all
      stop when time > $go
      resume

      let fbh = v(fb) gt vh
      let ckh = v(ck) gt vh
      let q1h = v(xret.q1) gt vh
      let nlast = length(fbh) - 1
      let nprev = nlast - 1
      let tup = time[1,$&nlast]
      let up = fbh[1,$&nlast] - fbh[0,$&nprev]
      let nfb = floor(mean((up gt 0.5) and (tup gt tfrom + 25e-12))*nlast + 0.5)
      let q1up = q1h[1,$&nlast] - q1h[0,$&nprev]
      let tr1b = tr1 + 25e-12
      let nq = floor(mean((abs(q1up) gt 0.5) and (tup gt tr1b))*nlast + 0.5)
      let ckup = ckh[1,$&nlast] - ckh[0,$&nprev]
      let tend = time[nlast]
      set tnow = "$&tend"
      let mper = floor($nd)
      let dck = v(ck) - v(ckb)

      * intervals
      let count = 0
      let worst = 0
      let tsum = 0
      let k = 1
      while k <= nspan
        let kk = k + 1
        let ta = -1
        let tb = -1
        if nfb > k
          meas tran ta when v(fb)=$&vh rise=$&k td=$&tfrom
          meas tran tb when v(fb)=$&vh rise=$&kk td=$&tfrom
          let tai = ta + 25e-12
          let nck = floor(mean((ckup gt 0.5) and (tup gt tai))*nlast + 0.5)
          if nck > mper
            let mm = mper + 1
            meas tran c1 when v(ck)=$&vh rise=1 td=$&ta
            meas tran cm when v(ck)=$&vh rise=$&mm td=$&ta
            let tmean = (cm - c1)/mper
            let miss = abs(tb - ta - $nd*tmean)
            if miss > worst
              let worst = miss
            end
            if miss <= 5e-12
              let count = count + 1
            end
            let tsum = tsum + tmean
          end
        end
        let k = k + 1
      end
      let wrong = nspan - count
      let worsts[$t] = 1e12*worst
      if count > 0
        let frings[$t] = count/tsum
      end

      * data margin at the double-edge stage
      let least = 1
      let nqok = 0
      let guard = 0.475*tck
      if count > 0
        let guard = 0.475*tsum/count
      end
      let k = 1
      while k <= 2*nspan
        if nq >= k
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
          let nqok = nqok + 1
        end
        let k = k + 1
      end
      if nqok = 2*nspan
        let margins[$t] = 1e12*least
      end
    end
  end
  let errors = $errors + wrong
  set errors = "$&errors"

  * A count that found no FB edge still moves the next trial past it.
  let tend = time[length(time) - 1]
  set tnow = "$&tend"
end

* ================================================================
* figures
* ================================================================
* The margin is printed only when every target has all of its changes.
set whole = 1
set t = 0
foreach s 2 9 10
  if codes[$t] < 0
    echo "no trimmed code for S = $s"
    set whole = 0
  else
    let code = codes[$t]
    let offset = 1000*(vrings[$t] - $vp)
    echo "code_s$s = $&code"
    echo "vreg_offset_s{$s}_mv = $&offset"
    if frings[$t] > 0
      let fmhz = frings[$t]/1e6
      echo "f_s{$s}_mhz = $&fmhz"
    end
    if worsts[$t] >= 0
      let value = worsts[$t]
      echo "interval_error_s{$s}_ps = $&value"
    end
    if margins[$t] >= 0
      let value = margins[$t]
      echo "margin_s{$s}_ps = $&value"
    else
      set whole = 0
    end
  end
  let next = $t + 1
  set t = "$&next"
end
echo "errors = $errors"
if $whole > 0
  let value = vecmin(margins)
  echo "margin_min_ps = $&value"
end
.endc
.end

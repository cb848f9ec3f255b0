prescaler_ring: bddr and obuf clocked by ckgen from the ring at its searched codes, period modulation, skews, duty and slew
* ================================================================
* prescaler_ring.spice  prescaler and obuf clocked by the ring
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
* swallow count, S = 5
* ----------------------------------------------------------------
VS0  s0in 0 {vdd}
VS1  s1in 0 0
VS2  s2in 0 {vdd}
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

* modulus control, divide-by-1.5
VMC  mcin 0 0
XDMC mcin mc vdd 0 drive

XRING  vreg bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bf0 bf1 bf2 ckp ckn vdd 0 ring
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

* The kick starts the ring in its antiphase mode instead of leaving it at
* the point where all six nodes rise together.
.ic v(ckp)=0 v(ckn)=0.7

* KLU takes about a sixth less CPU than the default solver on this deck
.options method=trap klu

.control
set num_threads=1
let vh = 0.5*vddc

* ================================================================
* ring at the codes nearest 800 and 1000 MHz, divide-by-1.5
* ================================================================
* Each target takes towrel_ctrl's band search at VPRESET: binary over the
* coarse units, then quarter steps toward slower codes while the ring is
* too fast, ending on the code nearest the target. VREG is then trimmed by
* secant steps until the ring is within 0.1 percent of the target, where
* the closed loop would hold it. A search trial only ranks codes, so it
* runs 7 ns at steps of at most 40 ps, timed from the 3rd to the last
* rising edge of CKP. The chosen code is timed again at VPRESET as every
* trim trial is, for 10 ns at steps of at most 20 ps from the 4th to the
* last rising edge, and the trim starts from that figure. Each kind of
* trial of a code at VPRESET is run once and serves both targets. A ring
* with fewer than six edges counts as too slow.
compose targets values 800e6 1000e6
let codes     = 0*vector(2) - 1
let vrings    = 0*vector(2)
let frings    = 0*vector(2)
let pms       = 0*vector(2) - 1
let ckskews   = 0*vector(2) - 1
let ringskews = 0*vector(2) - 1
let riseskews = 0*vector(2) - 1
let duties    = 0*vector(2) - 1
let rises     = 0*vector(2) - 1
let falls     = 0*vector(2) - 1
let powers    = 0*vector(2) - 1
let fcode     = 0*vector(64) - 1
let ffine     = 0*vector(64) - 1
let vpv = 0.585*vddc
set vp = "$&vpv"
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
  while $phase < 4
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

    * codes at VPRESET are timed once of each kind
    let fnow = -1
    if $phase < 2
      let fnow = fcode[$code]
    end
    if $phase = 2
      let fnow = ffine[$code]
    end
    if fnow < 0
      if $phase < 2
        set kind = search
        set first = 3
        tran 10p 7n 0 40p uic
      else
        set kind = trial
        set first = 4
        tran 5p 10n 0 20p uic
      end
      let vth = $vnow/2
      let high = v(ckp) gt vth
      let nlast = length(high) - 1
      let nprev = nlast - 1
      let up = high[1,$&nlast] - high[0,$&nprev]
      let nrise = floor(mean(up gt 0.5)*nlast + 0.5)
      let fv = 0
      if nrise > 5
        meas tran ta when v(ckp)=$&vth rise=$first
        meas tran tb when v(ckp)=$&vth rise=$&nrise
        let fv = (nrise - $first)/(tb - ta)
      end
      set fnew = "$&fv"
      destroy all
      let fnow = $fnew
      if $phase < 2
        let fcode[$code] = fnow
      end
      if $phase = 2
        let ffine[$code] = fnow
      end
      echo "$kind code $code vreg $vnow f $fnew"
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
        end

      * chosen code at VPRESET, the trim's first point
      else
        if $phase = 2
          if fnow < 1
            set phase = 4
          else
            let next = $vp + ln($ft/fnow)/2.1
            set flast = "$&fnow"
            set vnow = "$&next"
            set phase = 3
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
            set phase = 4
          else
            if $trims > 5 or slope <= 0
              set phase = 4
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
  end

  * modulation and skews
  * Ten PCK periods, a whole cycle of the program counter, after eight
  * ring periods. The modulation is the difference of the mean odd and even
  * periods. The ring's period is the mean over 15 of its cycles, which
  * span the same cycle of the program counter, and the skews are taken
  * against half of it over eight cycles. The skews still move by a few
  * tenths of a picosecond over the ten ring periods after the settling,
  * so the settling must not be cut.
  if $trimmed > 0
    let codes[$t] = $code
    let vrings[$t] = $vnow
    let tper = 1/$ft
    let tmax = tper/100
    let tstep = tmax/4
    let tset = 8*tper
    let tstop = tset + 18*tper
    tran $&tstep $&tstop 0 $&tmax uic

    let vth = $vnow/2
    let high = v(pck) gt vh
    let nlast = length(high) - 1
    let nprev = nlast - 1
    let up = high[1,$&nlast] - high[0,$&nprev]
    let tup = time[1,$&nlast]
    let nrise = floor(mean((up gt 0.5) and (tup gt tset + 10e-12))*nlast + 0.5)
    let tr = vector(11)
    let ok = 1
    if nrise < 11
      let ok = 0
    else
      let k = 0
      while k < 11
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

    * odd against even periods
    if ok > 0
      let podd = 0
      let peven = 0
      let k = 0
      while k < 10
        if k - 2*floor(k/2) > 0.5
          let podd = podd + tr[k+1] - tr[k]
        else
          let peven = peven + tr[k+1] - tr[k]
        end
        let k = k + 1
      end
      let pms[$t] = 1e12*abs(podd - peven)/5
    end

    * ring period and skews
    * ckgen's comparators switch where CKP and CKN cross, so the ring's
    * share is the spacing of its rising and falling crossings against
    * half a period. The spacing of CKP's and CKN's rising edges at half
    * VREG is printed too.
    let cup = v(ck) gt vh
    let cstep = cup[1,$&nlast] - cup[0,$&nprev]
    let nck = floor(mean((cstep gt 0.5) and (tup gt tset + 10e-12))*nlast + 0.5)
    let rup = v(ckp) gt vth
    let rstep = rup[1,$&nlast] - rup[0,$&nprev]
    let nckp = floor(mean((rstep gt 0.5) and (tup gt tset + 10e-12))*nlast + 0.5)
    let dif = v(ckp) - v(ckn)
    let dup = dif gt 0
    let dstep = dup[1,$&nlast] - dup[0,$&nprev]
    let ncross = floor(mean((dstep gt 0.5) and (tup gt tset + 10e-12))*nlast + 0.5)
    if nck > 9 and nckp > 16 and ncross > 9
      let ta = -1
      let tb = -1
      meas tran ta when v(ckp)=$&vth rise=1 td=$&tset
      meas tran tb when v(ckp)=$&vth rise=16 td=$&tset
      let tring = (tb - ta)/15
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
        meas tran t1 when v(ck)=$&vh rise=$&kk td=$&tset
        meas tran t3 when v(ckp)=$&vth rise=$&kk td=$&tset
        meas tran t5 when dif=0 rise=$&kk td=$&tset
        if t1 > 0 and t3 > 0 and t5 > 0
          meas tran t2 when v(ckb)=$&vh rise=1 td=$&t1
          meas tran t4 when v(ckn)=$&vth rise=1 td=$&t3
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

    * obuf's duty, slew and power
    * Over the same eight cycles of CLKOUT, each high time at half VDD over
    * its period, and the slowest 20 to 80 percent rise and fall.
    let v20 = 0.2*vddc
    let v80 = 0.8*vddc
    let oup = v(xload.clkout) gt vh
    let ostep = oup[1,$&nlast] - oup[0,$&nprev]
    let nout = floor(mean((ostep gt 0.5) and (tup gt tset + 10e-12))*nlast + 0.5)
    if nout > 9
      let sduty = 0
      let slowrise = 0
      let slowfall = 0
      let nob = 0
      let k = 0
      while k < 8
        let kk = k + 1
        let kn = k + 2
        let ta = -1
        let tb = -1
        let tc = -1
        let r20 = -1
        let r80 = -1
        let f80 = -1
        let f20 = -1
        meas tran ta when v(xload.clkout)=$&vh rise=$&kk td=$&tset
        meas tran tc when v(xload.clkout)=$&vh rise=$&kn td=$&tset
        if ta > 0 and tc > ta
          meas tran tb when v(xload.clkout)=$&vh fall=1 td=$&ta
          let tr = ta - 0.4*tper
          meas tran r20 when v(xload.clkout)=$&v20 rise=1 td=$&tr
        end
        if tb > ta and tb < tc and r20 > 0
          meas tran r80 when v(xload.clkout)=$&v80 rise=1 td=$&r20
          let tf = tb - 0.4*tper
          meas tran f80 when v(xload.clkout)=$&v80 fall=1 td=$&tf
        end
        if r80 > r20 and f80 > ta
          meas tran f20 when v(xload.clkout)=$&v20 fall=1 td=$&f80
        end
        if f20 > f80 and f20 < tc
          let sduty = sduty + (tb - ta)/(tc - ta)
          let slowrise = max(slowrise, r80 - r20)
          let slowfall = max(slowfall, f20 - f80)
          let nob = nob + 1
        end
        let k = k + 1
      end
      if nob = 8
        let tp0 = -1
        let tp1 = -1
        meas tran tp0 when v(xload.clkout)=$&vh rise=1 td=$&tset
        meas tran tp1 when v(xload.clkout)=$&vh rise=9 td=$&tset
        let iob = 0
        meas tran iob avg i(v.xload.vobuf) from=$&tp0 to=$&tp1
        let duties[$t] = 100*sduty/8
        let rises[$t] = 1e12*slowrise
        let falls[$t] = 1e12*slowfall
        let powers[$t] = 1e3*iob*vddc
      end
    end
    destroy all
  end
end

* ================================================================
* figures
* ================================================================
* The row figures are the worse of the two targets, printed only when
* both have every figure of their kind. obuf's figures carry the prefix
* buffer_, which the bench script takes off for the buffer bench.
set whole = 1
set buffered = 1
set t = 0
foreach target 800 1000
  if codes[$t] < 0
    echo "no trimmed code for $target MHz"
    set whole = 0
    set buffered = 0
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
    if duties[$t] >= 0
      let value = duties[$t]
      echo "buffer_duty_{$target}_pct = $&value"
      let value = rises[$t]
      echo "buffer_rise_{$target}_ps = $&value"
      let value = falls[$t]
      echo "buffer_fall_{$target}_ps = $&value"
      let value = powers[$t]
      echo "buffer_power_{$target}_mw = $&value"
    else
      set buffered = 0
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
if $buffered > 0
  let value = max(vecmax(rises), vecmax(falls))
  echo "buffer_slew_ps = $&value"
  let spread = abs(duties - 50)
  let value = duties[0]
  if spread[1] > spread[0]
    let value = duties[1]
  end
  echo "buffer_duty_pct = $&value"
end
.endc
.end

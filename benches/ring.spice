ring oscillator tuning curves, band steps, gain and current
* ================================================================
* ring.spice  ring tuning curves, steps, gain and power bench
* ================================================================

.include stimulus.spice

* ----------------------------------------------------------------
* supplies
* ----------------------------------------------------------------
VDD  vdd  0 {vdd}
VREG vreg 0 1.053

* ----------------------------------------------------------------
* band codes, static through kit drivers
* ----------------------------------------------------------------
VBT0   bt0_in   0       0
XDBT0  bt0_in   bt0     vdd 0 drive
VBT1   bt1_in   0       0
XDBT1  bt1_in   bt1     vdd 0 drive
VBT2   bt2_in   0       0
XDBT2  bt2_in   bt2     vdd 0 drive
VBT3   bt3_in   0       0
XDBT3  bt3_in   bt3     vdd 0 drive
VBT4   bt4_in   0       0
XDBT4  bt4_in   bt4     vdd 0 drive
VBT5   bt5_in   0       0
XDBT5  bt5_in   bt5     vdd 0 drive
VBT6   bt6_in   0       0
XDBT6  bt6_in   bt6     vdd 0 drive
VBT7   bt7_in   0       0
XDBT7  bt7_in   bt7     vdd 0 drive
VBT8   bt8_in   0       0
XDBT8  bt8_in   bt8     vdd 0 drive
VBT9   bt9_in   0       0
XDBT9  bt9_in   bt9     vdd 0 drive
VBT10  bt10_in  0       0
XDBT10 bt10_in  bt10    vdd 0 drive
VBT11  bt11_in  0       0
XDBT11 bt11_in  bt11    vdd 0 drive
VBT12  bt12_in  0       0
XDBT12 bt12_in  bt12    vdd 0 drive
VBT13  bt13_in  0       0
XDBT13 bt13_in  bt13    vdd 0 drive
VBT14  bt14_in  0       0
XDBT14 bt14_in  bt14    vdd 0 drive
VBF0   bf0_in   0       0
XDBF0  bf0_in   bf0     vdd 0 drive
VBF1   bf1_in   0       0
XDBF1  bf1_in   bf1     vdd 0 drive
VBF2   bf2_in   0       0
XDBF2  bf2_in   bf2     vdd 0 drive

* ----------------------------------------------------------------
* ring and ckgen input loads
* ----------------------------------------------------------------
XRING vreg bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bf0 bf1 bf2 ckp ckn vdd 0 ring
Cw_ckp_gate ckp 0 8f
Cw_ckp_wire ckp 0 3f
Cw_ckn_gate ckn 0 8f
Cw_ckn_wire ckn 0 3f

* The kick starts the ring in its antiphase mode instead of leaving
* it at the metastable point where all six nodes sit at VREG/2.
.ic v(ckp)=0 v(ckn)=0.7

.options method=trap

.control
set num_threads=1

* Results live in the const plot, which every transient can read. Each
* tran opens and drops a plot of its own, so a result is written by
* index into a const vector, never by a bare let.
op
let vtmp = v(vdd)
set vhs = "$&vtmp"
setplot const
let vh = $vhs
let fmin = 0*vector(16)
let fmid = 0*vector(16)
let fmax = 0*vector(16)
let fk = 0*vector(2)
let fq = 0*vector(2)
let bad = 0*vector(2)

* ----------------------------------------------------------------
* band sweep at the window ends and at VPRESET
* ----------------------------------------------------------------
* The step is held to 50 or more a cycle at the fastest band of each
* supply, and four periods are timed once the start-up has died away.
foreach vr 0.72 1.053 1.386
  alter vreg dc=$vr
  let vhalf = $vr/2
  set vth = "$&vhalf"
  if $vr < 0.8
    set tstop = 34n
    set tmax = 25p
    set tdel = 10n
  else
    if $vr < 1.2
      set tstop = 13n
      set tmax = 10p
      set tdel = 5n
    else
      set tstop = 8n
      set tmax = 6p
      set tdel = 3n
    end
  end
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      if $i < $b
        alter vbt$i dc=$&vh
      else
        alter vbt$i dc=0
      end
    end
    tran 5p $tstop 0 $tmax
    let ta = 0
    let tb = 0
    meas tran ta when v(ckp)=$vth td=$tdel rise=1
    meas tran tb when v(ckp)=$vth td=$tdel rise=5
    let f = 0
    if ta > 0
      if tb > ta
        let f = 4/(tb-ta)/1e6
      end
    end
    if f = 0
      let bad[0] = bad[0] + 1
    end
    if $vr < 0.8
      let fmin[$b] = f
    else
      if $vr < 1.2
        let fmid[$b] = f
      else
        let fmax[$b] = f
      end
    end
    destroy tran1
  end
end

* ----------------------------------------------------------------
* quarter units and gain, band 8
* ----------------------------------------------------------------
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $i < 8
    alter vbt$i dc=$&vh
  else
    alter vbt$i dc=0
  end
end
alter vreg dc=1.053
alter vbf0 dc=$&vh
alter vbf1 dc=$&vh
alter vbf2 dc=$&vh
tran 5p 13n 0 10p
let ta = 0
let tb = 0
meas tran ta when v(ckp)=0.5265 td=5n rise=1
meas tran tb when v(ckp)=0.5265 td=5n rise=5
let fq[0] = 0
if ta > 0
  if tb > ta
    let fq[0] = 4/(tb-ta)/1e6
  end
end
destroy tran1
alter vbf0 dc=0
alter vbf1 dc=0
alter vbf2 dc=0

set n = 0
foreach vr 1.028 1.078
  alter vreg dc=$vr
  let vhalf = $vr/2
  set vth = "$&vhalf"
  tran 5p 13n 0 10p
  let ta = 0
  let tb = 0
  meas tran ta when v(ckp)=$vth td=5n rise=1
  meas tran tb when v(ckp)=$vth td=5n rise=5
  let fk[$n] = 0
  if ta > 0
    if tb > ta
      let fk[$n] = 4/(tb-ta)/1e6
    end
  end
  set n = 1
  destroy tran1
end

* ----------------------------------------------------------------
* per-band figures
* ----------------------------------------------------------------
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $b < 10
    set nn = "0{$b}"
  else
    set nn = "{$b}"
  end
  let fl = fmin[$b]
  let fm = fmid[$b]
  let fh = fmax[$b]
  if fl > 0
    echo "fmin_b{$nn}_mhz = $&fl"
  end
  if fm > 0
    echo "fmid_b{$nn}_mhz = $&fm"
  end
  if fh > 0
    echo "fmax_b{$nn}_mhz = $&fh"
  end
end

* ----------------------------------------------------------------
* range, overlap and coarse step
* ----------------------------------------------------------------
if bad[0] = 0
  let flo = fmin[15]
  let fhi = fmax[0]
  echo "f_min_mhz = $&flo"
  echo "f_max_mhz = $&fhi"
  let olap = 1e9
  let step = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let knext = $k + 1
    set kn = "$&knext"
    let wa = fmax[$k] - fmin[$k]
    let wb = fmax[$kn] - fmin[$kn]
    let wn = wa
    if wb < wa
      let wn = wb
    end
    let ov = 100*(fmax[$kn] - fmin[$k])/wn
    if ov < olap
      let olap = ov
    end
    let st = 100*(fmid[$k] - fmid[$kn])/fmid[$k]
    if st > step
      let step = st
    end
  end
  echo "overlap_pct = $&olap"
  echo "step_max_pct = $&step"
end

let f8 = fmid[8]
let fqv = fq[0]
if fqv > 0
  if f8 > 0
    let qstep = 100*(f8 - fqv)/f8/3
    echo "quarter_pct = $&qstep"
  end
end

let kvco = 0
let fk0 = fk[0]
let fk1 = fk[1]
if fk0 > 0
  if fk1 > fk0
    let kvco = (fk1 - fk0)/0.05/1000
    echo "kvco_ghz_v = $&kvco"
  end
end

* ----------------------------------------------------------------
* current and phase balance at 1 GHz, band 8
* ----------------------------------------------------------------
* VREG for 1 GHz comes from one Newton step off VPRESET.
if kvco > 0
  if f8 > 0
    let vg = 1.053 + (1000 - f8)/(kvco*1000)
    let vgh = vg/2
    set vgs = "$&vg"
    set vth = "$&vgh"
    alter vreg dc=$vgs
    tran 5p 13n 0 10p
    let ta = 0
    let tb = 0
    let tc = 0
    meas tran ta when v(ckp)=$vth td=5n rise=1
    meas tran tb when v(ckp)=$vth td=5n rise=5
    if ta > 0
      if tb > ta
        set tas = "$&ta"
        set tbs = "$&tb"
        meas tran tc when v(ckn)=$vth td=$tas rise=1
        meas tran iv avg i(vreg) from=$tas to=$tbs
        let fg = 4/(tb-ta)/1e6
        let ima = -iv*1e3
        let pmw = ima*vh
        echo "vreg_1ghz_v = $vgs"
        echo "f_power_mhz = $&fg"
        echo "ivreg_ma = $&ima"
        echo "power_mw = $&pmw"
        if tc > ta
          let per = (tb-ta)/4
          let ph = abs(360*(tc-ta)/per - 180)
          echo "phase_err_deg = $&ph"
        end
      end
    end
  end
end
.endc

.end

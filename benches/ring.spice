ring oscillator bands, steps, gain, power and code settling
* ================================================================
* ring.spice  ring bands, steps, gain, power and settling bench
* ================================================================

.include stimulus.spice

* ----------------------------------------------------------------
* supplies
* ----------------------------------------------------------------
VDD  vdd  0 {vdd}
VREG vreg 0 {0.585*vdd}

* ----------------------------------------------------------------
* band codes through kit drivers
* ----------------------------------------------------------------
* Piecewise-linear sources hold a static code, and step it in the
* settling run.
VBT0   bt0_in   0 pwl(0 0 1 0)
XDBT0  bt0_in   bt0   vdd 0 drive
VBT1   bt1_in   0 pwl(0 0 1 0)
XDBT1  bt1_in   bt1   vdd 0 drive
VBT2   bt2_in   0 pwl(0 0 1 0)
XDBT2  bt2_in   bt2   vdd 0 drive
VBT3   bt3_in   0 pwl(0 0 1 0)
XDBT3  bt3_in   bt3   vdd 0 drive
VBT4   bt4_in   0 pwl(0 0 1 0)
XDBT4  bt4_in   bt4   vdd 0 drive
VBT5   bt5_in   0 pwl(0 0 1 0)
XDBT5  bt5_in   bt5   vdd 0 drive
VBT6   bt6_in   0 pwl(0 0 1 0)
XDBT6  bt6_in   bt6   vdd 0 drive
VBT7   bt7_in   0 pwl(0 0 1 0)
XDBT7  bt7_in   bt7   vdd 0 drive
VBT8   bt8_in   0 pwl(0 0 1 0)
XDBT8  bt8_in   bt8   vdd 0 drive
VBT9   bt9_in   0 pwl(0 0 1 0)
XDBT9  bt9_in   bt9   vdd 0 drive
VBT10  bt10_in  0 pwl(0 0 1 0)
XDBT10 bt10_in  bt10  vdd 0 drive
VBT11  bt11_in  0 pwl(0 0 1 0)
XDBT11 bt11_in  bt11  vdd 0 drive
VBT12  bt12_in  0 pwl(0 0 1 0)
XDBT12 bt12_in  bt12  vdd 0 drive
VBT13  bt13_in  0 pwl(0 0 1 0)
XDBT13 bt13_in  bt13  vdd 0 drive
VBT14  bt14_in  0 pwl(0 0 1 0)
XDBT14 bt14_in  bt14  vdd 0 drive
VBF0   bf0_in   0 pwl(0 0 1 0)
XDBF0  bf0_in   bf0   vdd 0 drive
VBF1   bf1_in   0 pwl(0 0 1 0)
XDBF1  bf1_in   bf1   vdd 0 drive
VBF2   bf2_in   0 pwl(0 0 1 0)
XDBF2  bf2_in   bf2   vdd 0 drive

* ----------------------------------------------------------------
* ring and ckgen input loads (ckgen's input is about 16 fF, cin_ff of its bench)
* ----------------------------------------------------------------
XRING vreg bt0 bt1 bt2 bt3 bt4 bt5 bt6 bt7 bt8 bt9 bt10 bt11 bt12 bt13 bt14
+ bf0 bf1 bf2 ckp ckn vdd 0 ring
Cw_ckp_gate ckp 0 16f
Cw_ckp_wire ckp 0 3f
Cw_ckn_gate ckn 0 16f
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
let vp = 0.585*vh
let fb = 0*vector(48)
let fq = 0*vector(6)
let fs = 0*vector(3)
let fk = 0*vector(4)
let pk = 0*vector(4)
let ck = 0*vector(4)
let lock = 0*vector(8)
let edge = 0*vector(30)
let per = 0*vector(2)

* Every frequency is timed from the 5th to the 8th rising edge of CKP,
* by which the start-up has died to under 0.05 percent. per[0] is the
* shortest period the next run can have, per[1] the longest, so each
* run keeps 50 steps a cycle and stops soon after its 8th edge.

* ----------------------------------------------------------------
* bands at VPRESET + 0.1 V, VPRESET and VPRESET - 0.1 V
* ----------------------------------------------------------------
let per[0] = 0.2n
let per[1] = 1n
foreach level 2 1 0
  let vr = vp + 0.1*($level - 1)
  let vhalf = vr/2
  set vrs = "$&vr"
  set vth = "$&vhalf"
  alter vreg dc=$vrs
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
      if $i < $b
        alter @vbt{$i}[pwl] = [ 0 $&vh 1 $&vh ]
      else
        alter @vbt{$i}[pwl] = [ 0 0 1 0 ]
      end
    end
    let tstep = per[0]/50
    let tstop = 10*per[1]
    set ts = "$&tstep"
    set te = "$&tstop"
    tran $ts $te 0 $ts
    meas tran ta when v(ckp)=$vth rise=5
    meas tran tb when v(ckp)=$vth rise=8
    let index = 16*$level + $b
    set ix = "$&index"
    let fb[$ix] = 3/(tb - ta)
    let per[0] = (tb - ta)/3
    let per[1] = 1.15*per[0]
    destroy all
  end

  * band 0 one level down is at most half as fast
  let index = 16*$level
  set ix = "$&index"
  let per[0] = 1/fb[$ix]
  let per[1] = 2*per[0]
end
let fp = fb[16,31]

* ----------------------------------------------------------------
* quarter codes next to 800 and 1000 MHz at VPRESET
* ----------------------------------------------------------------
* The lock band is the slowest whose band-0 code is still at or above
* the target, or the end of the bank.
alter vreg dc=$&vp
let vhalf = vp/2
set vth = "$&vhalf"
set t = 0
foreach target 800e6 1000e6
  let band = 0
  foreach b 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if fp[$b] >= $target
      let band = $b
    end
  end
  set lb = "$&band"
  let lock[$t] = band
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $i < $lb
      alter @vbt{$i}[pwl] = [ 0 $&vh 1 $&vh ]
    else
      alter @vbt{$i}[pwl] = [ 0 0 1 0 ]
    end
  end
  foreach q 1 2 3
    foreach i 0 1 2
      if $i < $q
        alter @vbf{$i}[pwl] = [ 0 $&vh 1 $&vh ]
      else
        alter @vbf{$i}[pwl] = [ 0 0 1 0 ]
      end
    end
    let tstep = 1/fp[$lb]/50
    let tstop = 12/fp[$lb]
    set ts = "$&tstep"
    set te = "$&tstop"
    tran $ts $te 0 $ts
    meas tran ta when v(ckp)=$vth rise=5
    meas tran tb when v(ckp)=$vth rise=8
    let index = 3*$t + $q - 1
    set ix = "$&index"
    let fq[$ix] = 3/(tb - ta)
    destroy all
  end
  alter @vbf0[pwl] = [ 0 0 1 0 ]
  alter @vbf1[pwl] = [ 0 0 1 0 ]
  alter @vbf2[pwl] = [ 0 0 1 0 ]
  set t = 1
end

* ----------------------------------------------------------------
* quarter and carry steps at both ends of the bank
* ----------------------------------------------------------------
set n = 0
foreach b 0 14 15
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $i < $b
      alter @vbt{$i}[pwl] = [ 0 $&vh 1 $&vh ]
    else
      alter @vbt{$i}[pwl] = [ 0 0 1 0 ]
    end
  end
  alter @vbf0[pwl] = [ 0 $&vh 1 $&vh ]
  alter @vbf1[pwl] = [ 0 $&vh 1 $&vh ]
  alter @vbf2[pwl] = [ 0 $&vh 1 $&vh ]
  let tstep = 1/fp[$b]/50
  let tstop = 11/fp[$b]
  set ts = "$&tstep"
  set te = "$&tstop"
  tran $ts $te 0 $ts
  meas tran ta when v(ckp)=$vth rise=5
  meas tran tb when v(ckp)=$vth rise=8
  let fs[$n] = 3/(tb - ta)
  destroy all
  let count = $n + 1
  set n = "$&count"
end

* ----------------------------------------------------------------
* nearest code and its VREG offset from VPRESET
* ----------------------------------------------------------------
* The offset solves a quadratic in VREG through the lock band's three
* levels, shifted to the nearest code.
set t = 0
foreach target 800e6 1000e6
  let band = lock[$t]
  set lb = "$&band"
  let best = fp[$lb]
  let quarter = 0
  let coarse = band
  foreach q 1 2 3
    let index = 3*$t + $q - 1
    set ix = "$&index"
    if abs(ln(fq[$ix]/$target)) < abs(ln(best/$target))
      let best = fq[$ix]
      let quarter = $q
    end
  end
  if band < 15
    let next = band + 1
    set nb = "$&next"
    if abs(ln(fp[$nb]/$target)) < abs(ln(best/$target))
      let best = fp[$nb]
      let quarter = 0
      let coarse = next
    end
  end
  let index = 32 + band
  set ia = "$&index"
  let index = band
  set ib = "$&index"
  let slope = (ln(fb[$ia]) - ln(fb[$ib]))/0.2
  let bend = (ln(fb[$ia]) - 2*ln(fp[$lb]) + ln(fb[$ib]))/0.01
  let gap = ln($target/best)
  let shift = 2*gap/(slope + sqrt(slope*slope + 2*bend*gap))
  let index = 2 + 3*$t
  set ix = "$&index"
  let lock[$ix] = coarse
  let index = 3 + 3*$t
  set ix = "$&index"
  let lock[$ix] = quarter
  let index = 4 + 3*$t
  set ix = "$&index"
  let lock[$ix] = shift
  set t = 1
end

* ----------------------------------------------------------------
* gain and power at the two lock points
* ----------------------------------------------------------------
* Each lock code runs 10 mV either side of its lock VREG. KVCO is the
* slope between them and the power their mean.
set n = 0
foreach t 0 1
  let target = 800e6 + 200e6*$t
  let index = 2 + 3*$t
  set ix = "$&index"
  let coarse = lock[$ix]
  set lb = "$&coarse"
  let index = 3 + 3*$t
  set ix = "$&index"
  let quarter = lock[$ix]
  set lq = "$&quarter"
  let index = 4 + 3*$t
  set ix = "$&index"
  let shift = lock[$ix]
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    if $i < $lb
      alter @vbt{$i}[pwl] = [ 0 $&vh 1 $&vh ]
    else
      alter @vbt{$i}[pwl] = [ 0 0 1 0 ]
    end
  end
  foreach i 0 1 2
    if $i < $lq
      alter @vbf{$i}[pwl] = [ 0 $&vh 1 $&vh ]
    else
      alter @vbf{$i}[pwl] = [ 0 0 1 0 ]
    end
  end
  foreach side -0.01 0.01
    let vr = vp + shift + $side
    let vhalf = vr/2
    set vrs = "$&vr"
    set vth = "$&vhalf"
    alter vreg dc=$vrs
    let tstep = 1/(1.1*target)/50
    let tstop = 1.1*11/target
    set ts = "$&tstep"
    set te = "$&tstop"
    tran $ts $te 0 $ts
    meas tran ta when v(ckp)=$vth rise=5
    meas tran tb when v(ckp)=$vth rise=8
    set tas = "$&ta"
    set tbs = "$&tb"
    meas tran tc when v(ckn)=$vth td=$tas rise=1
    meas tran iv avg i(vreg) from=$tas to=$tbs
    let fk[$n] = 3/(tb - ta)
    let pk[$n] = -iv*vh
    let ck[$n] = 360*(tc - ta)*fk[$n]
    destroy all
    let count = $n + 1
    set n = "$&count"
  end
end

* ----------------------------------------------------------------
* code settling, one band down from the 1000 MHz code
* ----------------------------------------------------------------
* The borrow switches one coarse unit out and all three quarter units
* in on one edge. The unit switched out has to park its plates, so this
* is the slower direction.
let band = lock[1]
if band > 14
  let band = 14
end
set lb = "$&band"
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  if $i < $lb
    alter @vbt{$i}[pwl] = [ 0 $&vh 1 $&vh ]
  else
    alter @vbt{$i}[pwl] = [ 0 0 1 0 ]
  end
end
let period = 1/fp[$lb]
let start = 8*period
let edge1 = start + 20p
let early = start - 2*period
set t0 = "$&start"
set t1 = "$&edge1"
set tm = "$&early"
alter @vbt{$lb}[pwl] = [ 0 $&vh $t0 $&vh $t1 0 1 0 ]
alter @vbf0[pwl] = [ 0 0 $t0 0 $t1 $&vh 1 $&vh ]
alter @vbf1[pwl] = [ 0 0 $t0 0 $t1 $&vh 1 $&vh ]
alter @vbf2[pwl] = [ 0 0 $t0 0 $t1 $&vh 1 $&vh ]
alter vreg dc=$&vp
let vhalf = vp/2
set vth = "$&vhalf"
let tstep = period/50
let tstop = start + 36*period
set ts = "$&tstep"
set te = "$&tstop"
tran $ts $te 0 $ts
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran te$k when v(ckp)=$vth td=$tm rise=$k
  let index = $k - 1
  set ix = "$&index"
  let edge[$ix] = te$k
end
destroy all

* ----------------------------------------------------------------
* figures
* ----------------------------------------------------------------
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  if $b < 10
    set nn = "0{$b}"
  else
    set nn = "{$b}"
  end
  let f0 = fb[$b]/1e6
  let index = 16 + $b
  set ix = "$&index"
  let f1 = fb[$ix]/1e6
  let index = 32 + $b
  set ix = "$&index"
  let f2 = fb[$ix]/1e6
  echo "f_b{$nn}_below_mhz = $&f0"
  echo "f_b{$nn}_preset_mhz = $&f1"
  echo "f_b{$nn}_above_mhz = $&f2"
end

let step = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let next = $b + 1
  set nb = "$&next"
  let st = 100*(fp[$b] - fp[$nb])/fp[$b]
  if st > step
    let step = st
  end
end
echo "step_max_pct = $&step"

let qa = 100*(fp[0] - fs[0])/fp[0]/3
let qb = 100*(fp[15] - fs[2])/fp[15]/3
let ca = 100*(fs[0] - fp[1])/fs[0]
let cb = 100*(fs[1] - fp[15])/fs[1]
echo "quarter_b00_pct = $&qa"
echo "quarter_b15_pct = $&qb"
echo "carry_b00_pct = $&ca"
echo "carry_b14_pct = $&cb"

set t = 0
foreach target 800 1000
  let index = 2 + 3*$t
  set ix = "$&index"
  let coarse = lock[$ix]
  let index = 3 + 3*$t
  set ix = "$&index"
  let quarter = lock[$ix]
  let index = 4 + 3*$t
  set ix = "$&index"
  let shift = 1000*lock[$ix]
  echo "band_{$target} = $&coarse"
  echo "quarter_{$target} = $&quarter"
  echo "offset_{$target}_mv = $&shift"
  set t = 1
end

let k800 = (fk[1] - fk[0])/0.02/1e9
let k1000 = (fk[3] - fk[2])/0.02/1e9
let fpow = sqrt(fk[2]*fk[3])/1e6
let pmw = 1000*(pk[2] + pk[3])/2
let phase = abs((ck[2] + ck[3])/2 - 180)
echo "kvco_800_ghz_v = $&k800"
echo "kvco_1000_ghz_v = $&k1000"
echo "f_power_mhz = $&fpow"
echo "power_mw = $&pmw"
echo "phase_err_deg = $&phase"

* Edges are counted from two periods before the code edge. The settled
* period is the mean of the last four, and the settling time ends with
* the last period that still differs from it by 0.1 percent.
let last = (edge[29] - edge[25])/4
let settle = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29
  let index = $k - 1
  set ix = "$&index"
  let p = edge[$k] - edge[$ix]
  if abs(p/last - 1) > 1e-3
    let settle = edge[$k] - start
  end
end
let sns = settle*1e9
echo "settle_ns = $&sns"
.endc

.end

retime testbench: double-edge retiming of TC at 975 MHz
* ================================================================
* retime.spice  retimer alone with prescaler-like PCK and TC
* ================================================================
.include stimulus.spice
.options method=trap

* ---------------------------------------------------------------- timing
* PCK divides by 1.5 throughout and TC comes every 11 PCK periods, so
* the FB interval is 16.5 ring periods and its rising edge alternates
* between a CK edge and a CKB edge.
.param fck   = 975e6
.param tck   = {1/fck}
.param half  = {tck/2}
.param edge  = 20p
.param start = 1n
.param tpck  = 160p
.param ttc   = 150p

* ---------------------------------------------------------------- supplies
Vdd vdd 0 {vdd}

* ---------------------------------------------------------------- clocks
Vck  ckin  0 pulse(0 {vdd} {start}      {edge} {edge} {half-edge} {tck})
Vckb ckbin 0 pulse(0 {vdd} {start+half} {edge} {edge} {half-edge} {tck})
Xdck  ckin  ck  vdd 0 drive
Xdckb ckbin ckb vdd 0 drive

* PCK rises on alternate ring edges, a prescaler delay late
Vpck pckin 0 pulse(0 {vdd} {start+tpck} {edge} {edge} {half-edge} {1.5*tck})
Xdpck pckin pck vdd 0 drive

* TC is one PCK period wide, one program delay after a PCK rise
Vtc tcin 0 pulse(0 {vdd} {start+tpck+ttc+3*tck} {edge} {edge} {1.5*tck-edge} {16.5*tck})
Xdtc tcin tc vdd 0 drive

* ---------------------------------------------------------------- retimer
Xret ck ckb pck tc fb vdd 0 retime

* ---------------------------------------------------------------- loads
* bddr and obuf on each clock phase, counters on PCK, PFD on FB
Cw_ck  ck  0 25f
Cw_ckb ckb 0 25f
Cw_pck pck 0 17f
Cw_fb  fb  0 5f

.tran 1p 110n 0 5p

.control
set num_threads=1
run

let vh    = 0.5*v(vdd)[0]
let half  = 0.5/975e6
let guard = 0.95*half
let tck   = 1/975e6
let dck   = v(ck) - v(ckb)

* data margin at the double-edge stage
let mbefore = 1
let mafter  = 1
let nq      = 0
let k       = 1
while k <= 14
  let tq = -1
  meas tran tq when v(xret.q1)=$&vh cross=$&k td=5n
  if tq > 0
    let tnext = -1
    let tprev = -1
    let tsearch = tq - guard
    meas tran tnext when dck=0 cross=1 td=$&tq
    meas tran tprev when dck=0 cross=1 td=$&tsearch
    if tnext > 0 & tprev > 0
      let before = tnext - tq
      let after  = tq - tprev
      if before < mbefore
        let mbefore = before
      end
      if after < mafter
        let mafter = after
      end
      let nq = nq + 1
    end
  end
  let k = k + 1
end

* PCK against the ring
let tp = -1
let tpprev = -1
meas tran tp when v(pck)=$&vh rise=4
if tp > 0
  let tsearch = tp - guard
  meas tran tpprev when dck=0 cross=1 td=$&tsearch
end

* FB edges against the ring
let delay   = 0
let worst   = 0
let highmin = 1
let nfb     = 0
let tlast   = -1
let k       = 1
while k <= 7
  let tr = -1
  meas tran tr when v(fb)=$&vh rise=$&k td=5n
  if tr > 0
    let tprev = -1
    let tsearch = tr - guard
    meas tran tprev when dck=0 cross=1 td=$&tsearch
    if tprev > 0
      let lag = tr - tprev
      if lag > delay
        let delay = lag
      end
    end
    let tf = -1
    meas tran tf when v(fb)=$&vh fall=1 td=$&tr
    if tf > 0
      let high = tf - tr
      if high < highmin
        let highmin = high
      end
    end
    if tlast > 0
      let miss = abs(tr - tlast - 16.5*tck)
      if miss > worst
        let worst = miss
      end
      let nfb = nfb + 1
    end
    let tlast = tr
  end
  let k = k + 1
end

if nq = 14
  let mb = mbefore*1e12
  let ma = mafter*1e12
  let mm = min(mb, ma)
  echo "margin_before_ps = $&mb"
  echo "margin_after_ps = $&ma"
  echo "margin_min_ps = $&mm"
end
if tp > 0 & tpprev > 0
  let pckdelay = (tp - tpprev)*1e12
  echo "pck_delay_ps = $&pckdelay"
end
if nfb = 6
  let ckfb = delay*1e12
  let errps = worst*1e12
  let highns = highmin*1e9
  let ok = 0
  if worst < 5e-12
    let ok = 1
  end
  echo "ck_to_fb_ps = $&ckfb"
  echo "interval_error_ps = $&errps"
  echo "fb_high_ns = $&highns"
  echo "ok = $&ok"
end
.endc
.end

divider testbench: prescaler, counters and retimer for S = 2 to 10
* ================================================================
* divider.spice  whole feedback divider at every swallow count
* ================================================================
.include stimulus.spice
.options method=trap

* ---------------------------------------------------------------- setting
.param s     = 9
.param ndiv  = {15 + 0.5*s}
.param tck   = {1/(50e6*ndiv)}
.param half  = {tck/2}
.param edge  = 20p
.param start = 1n
.param bit0  = {s - 2*floor(s/2)}
.param bit1  = {floor(s/2) - 2*floor(s/4)}
.param bit2  = {floor(s/4) - 2*floor(s/8)}
.param bit3  = {floor(s/8) - 2*floor(s/16)}

* ---------------------------------------------------------------- supplies
Vdd vdd 0 {vdd}

* ---------------------------------------------------------------- clocks
Vck  ckin  0 pulse(0 {vdd} {start}      {edge} {edge} {half-edge} {tck})
Vckb ckbin 0 pulse(0 {vdd} {start+half} {edge} {edge} {half-edge} {tck})
Xdck  ckin  ck  vdd 0 drive
Xdckb ckbin ckb vdd 0 drive

* ---------------------------------------------------------------- swallow count
Vs0 s0in 0 {vdd*bit0}
Vs1 s1in 0 {vdd*bit1}
Vs2 s2in 0 {vdd*bit2}
Vs3 s3in 0 {vdd*bit3}
Xds0 s0in s0 vdd 0 drive
Xds1 s1in s1 vdd 0 drive
Xds2 s2in s2 vdd 0 drive
Xds3 s3in s3 vdd 0 drive

* ---------------------------------------------------------------- divider
Xbddr ck ckb mc pck vdd 0 bddr
Xswal pck tc s0 s1 s2 s3 mc vdd 0 swallow
Xprog pck tc vdd 0 program
Xret  ck ckb pck tc fb vdd 0 retime

* ---------------------------------------------------------------- loads
* obuf stand-in and routes as in the top level, PFD on FB
Cw_ck  ck  0 20f
Cw_ckb ckb 0 20f
Cw_pck pck 0 5f
Cw_fb  fb  0 15f

.tran 10p 105n 0 20p

.control
set num_threads=1
set errors = 0
set margin = 1
set counted = 0
set high = 1
set nhigh = 0

foreach s 2 3 4 5 6 7 8 9 10
  alterparam s=$s
  reset
  tran 10p 105n 0 20p

  let sval  = $s
  let tck   = 1/(50e6*(15 + 0.5*sval))
  let guard = 0.475*tck
  let vh    = 0.5*v(vdd)[0]
  let dck   = v(ck) - v(ckb)

* data margin at the double-edge stage, four changes after 40 ns
  let least = 1
  let nq    = 0
  let k     = 1
  while k <= 4
    let tq = -1
    meas tran tq when v(xret.q1)=$&vh cross=$&k td=40n
    if tq > 0
      let tnext = -1
      let tprev = -1
      let tsearch = tq - guard
      meas tran tnext when dck=0 cross=1 td=$&tq
      meas tran tprev when dck=0 cross=1 td=$&tsearch
      if tnext > 0 & tprev > 0
        if tnext - tq < least
          let least = tnext - tq
        end
        if tq - tprev < least
          let least = tq - tprev
        end
        let nq = nq + 1
      end
    end
    let k = k + 1
  end
  if nq = 4
    if least < $margin
      set margin = "$&least"
    end
    let counted = $counted + 1
    set counted = "$&counted"
  end

* FB intervals after two reference periods, two expected
  let wrong = 0
  let total = 0
  let nint  = 0
  let tlast = -1
  let k     = 1
  while k <= 3
    let tr = -1
    meas tran tr when v(fb)=$&vh rise=$&k td=40n
    if tr > 0
      let tf = -1
      meas tran tf when v(fb)=$&vh fall=1 td=$&tr
      if tf > 0
        if tf - tr < $high
          let high = tf - tr
          set high = "$&high"
        end
        let nhigh = $nhigh + 1
        set nhigh = "$&nhigh"
      end
      if tlast > 0
        let interval = tr - tlast
        let total = total + interval
        let nint = nint + 1
        if abs(interval - (15 + 0.5*sval)*tck) > 5e-12
          let wrong = wrong + 1
        end
      end
      let tlast = tr
    end
    let k = k + 1
  end
  let wrong = wrong + 2 - nint
  let errors = $errors + wrong
  set errors = "$&errors"
  if nint > 0
    let ratio = total/nint/tck
    echo "n_s$s = $&ratio"
  end

  destroy
end

echo "errors = $errors"
if $counted = 9
  let marginps = $margin*1e12
  echo "margin_min_ps = $&marginps"
end
if $nhigh = 27
  let highns = $high*1e9
  echo "fb_high_min_ns = $&highns"
end
.endc
.end

counters testbench: program and swallow clocked by PCK at 667 and 800 MHz
* ================================================================
* counters.spice  program and swallow counters at PCK rate
* ================================================================

.include stimulus.spice
.options method=trap

* ---------------------------------------------------------------- stimulus

.param tper = 1.5n
.param sb0  = 0     sb1 = 1     sb2 = 0     sb3 = 0
.param ic0  = 0     ic1 = 0     ic2 = 0     ic3 = 0     ic4 = 0
.param ic5  = 0     ic6 = 0     ic7 = 0     ic8 = 0     ic9 = 0
.csparam vddc = {vdd}

* supplies, the counters apart from the drivers
Vdd    VDD   0  {vdd}
Vdrv   VDRV  0  {vdd}

* clock
Vpck   PCKI  0  pulse(0 {vdd} 0.2n 30p 30p {tper/2-30p} {tper})
Xdpck  PCKI  PCKD VDRV 0 drive
* PCK pin current, for the clock load the counters present
Vipck  PCKD  PCK  0

* swallow code
Vs0    SI0   0  {vdd*sb0}
Vs1    SI1   0  {vdd*sb1}
Vs2    SI2   0  {vdd*sb2}
Vs3    SI3   0  {vdd*sb3}
Xds0   SI0   S0   VDRV 0 drive
Xds1   SI1   S1   VDRV 0 drive
Xds2   SI2   S2   VDRV 0 drive
Xds3   SI3   S3   VDRV 0 drive

* ---------------------------------------------------------------- blocks

Xprog  PCK TC VDD 0 program
Xswal  PCK TC S0 S1 S2 S3 MC VDD 0 swallow

* loads: retime clock and data inputs, prescaler MC input
Cw_pck     PCKD 0  10f
Cw_retime  TC   0  5f
Cw_bddr    MC   0  5f

* start state, no reset in either block
.ic v(xprog.y0)={vdd*ic0} v(xprog.y1)={vdd*ic1} v(xprog.y2)={vdd*ic2}
.ic v(xprog.y3)={vdd*ic3} v(tc)={vdd*ic4}
.ic v(xswal.c0)={vdd*ic5} v(xswal.c1)={vdd*ic6} v(xswal.c2)={vdd*ic7}
.ic v(xswal.c3)={vdd*ic8} v(mc)={vdd*ic9}

.control
set num_threads=1

* ---------------------------------------------------------------- settings

* The first run at each rate (S = 9) is long enough for three TC cycles
* after the start, and the one at 667 MHz starts from all zeros and gives
* the power and the MC dip. The other runs cover one cycle of their code
* from a pseudo-random start. The TC at the first clock edge comes from
* the start state itself and is not checked.
set tsamp  = 1.0e-9
set seed   = 12345
set tcok   = 1
set mcok   = 1
set ok800  = 1
set mcdly  = 0
set tcdly  = 0
set first  = 0
set runs   = 0
set errors = 0

foreach fr 667 800
  if $fr eq 667
    set per  = 1.5e-9
    set nlong = 56
  else
    set per  = 1.25e-9
    set nlong = 46
  end
  set long = 1
  foreach sv 9 2 3 4 5 6 7 8 10

    * code bits and start state
    let b0 = $sv - 2*floor($sv/2)
    let b1 = floor($sv/2) - 2*floor($sv/4)
    let b2 = floor($sv/4) - 2*floor($sv/8)
    let b3 = floor($sv/8) - 2*floor($sv/16)
    alterparam tper=$per
    alterparam sb0=$&b0
    alterparam sb1=$&b1
    alterparam sb2=$&b2
    alterparam sb3=$&b3
    let rnd = $seed
    let bit = 0
    while bit lt 10
      let rnd = rnd*1103515245 + 12345
      let rnd = rnd - 2147483648*floor(rnd/2147483648)
      let ic = floor(rnd/65536) - 2*floor(rnd/131072)
      if $runs eq 0
        let ic = 0
      end
      alterparam ic$&bit=$&ic
      let bit = bit + 1
    end
    set seed = "$&rnd"
    if $long eq 1
      set nper = $nlong
      set ntc  = 4
      set ncmin = 3
    else
      set nper = 26
      set ntc  = 2
      set ncmin = 1
    end
    reset
    let tstop = $nper*$per
    tran 10p $&tstop 0 25p

    * PCK rising edges at the block input, strictly periodic
    let vth = 0.5*vddc
    let np = $nper
    let e = -1
    meas tran e when v(pck)=$&vth rise=1
    let tp = e + $per*vector(np)

    * edge counts from the samples, so that no measure can fail
    let a = v(tc) gt vth
    let n = length(a)
    let d = a[1,n-1] - a[0,n-2]
    let ntcr = mean(d gt 0)*length(d)
    let ntcf = mean(d lt 0)*length(d)
    let a = v(mc) gt vth
    let d = a[1,n-1] - a[0,n-2]
    let nmcx = mean(d ne 0)*length(d)

    * TC rising edges as PCK edge indices
    let tr = vector(8)
    let ir = vector(8)
    let nr = 0
    let j = 1
    while j le ntcr
      let e = -1
      meas tran e when v(tc)=$&vth rise=$&j
      let idx = floor((e - tp[0])/$per)
      if (idx ge 1) and (nr lt 8)
        let tr[nr] = e
        let ir[nr] = idx
        let dly = e - tp[idx]
        if dly gt $tcdly
          set tcdly = "$&dly"
        end
        let nr = nr + 1
      end
      let j = j + 1
    end
    let okt = 1
    if nr lt $ntc
      let okt = 0
    end
    let j = 1
    while j lt nr
      if ir[j] - ir[j-1] ne 10
        let okt = 0
      end
      let j = j + 1
    end

    * TC one period wide
    let j = 1
    while j le ntcf
      let e = -1
      meas tran e when v(tc)=$&vth fall=$&j
      let idx = floor((e - tp[0])/$per)
      if e gt tr[0]
        let dly = e - tp[idx]
        if dly gt $tcdly
          set tcdly = "$&dly"
        end
        let m = 0
        while m lt nr
          if (idx gt ir[m]) and (idx lt ir[m] + 10)
            if idx ne ir[m] + 1
              let okt = 0
            end
          end
          let m = m + 1
        end
      end
      let j = j + 1
    end
    let fp = ir[0]
    if fp gt $first
      set first = "$&fp"
    end

    * MC crossings after the first checked TC
    let tx = vector(40)
    let nx = 0
    let j = 1
    while j le nmcx
      let e = -1
      meas tran e when v(mc)=$&vth cross=$&j
      if (e gt tp[ir[0]+1]) and (nx lt 40)
        let tx[nx] = e
        let nx = nx + 1
        let idx = floor((e - tp[0])/$per)
        let dly = e - tp[idx]
        if dly gt $mcdly
          set mcdly = "$&dly"
        end
      end
      let j = j + 1
    end

    * MC level 1 ns into each of the ten periods after every TC
    let okm = 1
    let ncyc = 0
    let m = 0
    while m lt nr
      if ir[m] + 11 lt np
        let ncyc = ncyc + 1
        let cnt = 0
        let i = 0
        while i lt 10
          let ts = tp[ir[m]+1+i] + $tsamp
          let e = -1
          meas tran e find v(mc) at=$&ts
          let hi = e gt vth
          if hi ne (i lt $sv)
            let okm = 0
          end
          let cnt = cnt + hi
          let i = i + 1
        end
        if m eq 0
          set cnt$fr$sv = "$&cnt"
        end
        * a rise unless MC was already high, and a fall unless S is 10
        let ts = tp[ir[m]] + $tsamp
        let e = -1
        meas tran e find v(mc) at=$&ts
        let c0 = tp[ir[m]+1]
        let c1 = tp[ir[m]+11]
        let nin = 0
        let i = 0
        while i lt nx
          if (tx[i] gt c0) and (tx[i] lt c1)
            let nin = nin + 1
          end
          let i = i + 1
        end
        if nin ne (e lt vth) + ($sv lt 10)
          let okm = 0
        end
      end
      let m = m + 1
    end
    if ncyc lt $ncmin
      let okm = 0
    end

    * power, MC dip and PCK pin charge on the first run
    if $runs eq 0
      let t0 = tr[0]
      let t1 = tr[2]
      meas tran ivdd avg i(vdd) from=$&t0 to=$&t1
      let pw = -ivdd*vddc*1e6
      set power = "$&pw"
      let d0 = tp[ir[0]+2] - 0.1e-9
      let d1 = tp[ir[0]+9] + $tsamp
      meas tran vmin min v(mc) from=$&d0 to=$&d1
      let dip = (vddc - vmin)*1000
      set dipmv = "$&dip"
      let q0 = tp[ir[0]+2] - 0.3e-9
      let q1 = tp[ir[0]+2] + 0.5e-9
      meas tran qck integ i(vipck) from=$&q0 to=$&q1
      let cck = qck/vddc*1e15
      set pckff = "$&cck"
    end
    set runs = 1
    set long = 0

    echo "run $fr MHz S=$sv tc=$&okt mc=$&okm first TC at edge $&fp"
    if (okt eq 0) or (okm eq 0)
      let bad = $errors + 1
      set errors = "$&bad"
    end
    if $fr eq 667
      if okt eq 0
        set tcok = 0
      end
      if okm eq 0
        set mcok = 0
      end
    else
      if (okt eq 0) or (okm eq 0)
        set ok800 = 0
      end
    end
  end
end

* ---------------------------------------------------------------- figures

let pmc = $mcdly*1e12
let ptc = $tcdly*1e12
echo "errors = $errors"
echo "tc_period_ok = $tcok"
echo "mc_ok = $mcok"
echo "mc_count_s2 = $cnt6672"
echo "mc_count_s3 = $cnt6673"
echo "mc_count_s4 = $cnt6674"
echo "mc_count_s5 = $cnt6675"
echo "mc_count_s6 = $cnt6676"
echo "mc_count_s7 = $cnt6677"
echo "mc_count_s8 = $cnt6678"
echo "mc_count_s9 = $cnt6679"
echo "mc_count_s10 = $cnt66710"
echo "pck_to_mc_ps = $&pmc"
echo "pck_to_tc_ps = $&ptc"
echo "ok_800 = $ok800"
echo "power_uw = $power"
echo "mc_dip_mv = $dipmv"
echo "first_tc_edge = $first"
echo "pck_load_ff = $pckff"
.endc

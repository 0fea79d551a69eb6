ring_bands: tuning curves of the bias and ring cells with their real loads

.include ../cells/bias.sp
.include ../cells/ring.sp
.include ../cells/lock_detect.sp

* Every transient is held to 3 ps steps, because larger steps end in a step
* collapse on these models, mostly at ff. The 10 Gohm shunts let the operating
* point converge at ff, where it otherwise turns to NaN now and then.
.options method=trap rshunt=1e10

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vsense vdd vddcore 0
vint vint 0 dc 0.325 ac 1
vpd pd 0 0
ivring 0 vring 0

* BAND CODE
* The control block rewrites these PWL sources for every sweep.
vband4 code4 0 pwl(0 0 1 0)
vband3 code3 0 pwl(0 0 1 0)
vband2 code2 0 pwl(0 0 1 0)
vband1 code1 0 pwl(0 0 1 0)
vband0 code0 0 pwl(0 0 1 0)
rband4 code4 band4 1k
rband3 code3 band3 1k
rband2 code2 band2 1k
rband1 code1 band1 1k
rband0 code0 band0 1k

* CELLS UNDER TEST
xbias vint pd vtail nbias pbias vmid vddcore 0 bias
xring vtail vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 vddcore 0 ring

* VINT THRESHOLDS
* The lock detector's references set the vint window that the logic keeps, so
* the range and overlap are read at them. They run from vdd, so the ring's
* supply current stays its own.
xreference pd ref_low ref_high vdd 0 lock_reference

* TAP LOADS
.subckt tapload in vdd vss
Nfirstp mid in vdd vdd pmos_lvt l=20n nfin=2
Nfirstn mid in vss vss nmos_lvt l=20n nfin=2
Nsecondp out mid vdd vdd pmos_lvt l=20n nfin=2
Nsecondn out mid vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends

xload0 p0 vdd 0 tapload
xload1 p1 vdd 0 tapload
xload2 p2 vdd 0 tapload
xload3 p3 vdd 0 tapload
xload4 p4 vdd 0 tapload
xload5 p5 vdd 0 tapload
xload6 p6 vdd 0 tapload
xload7 p7 vdd 0 tapload

* THERMOMETER
* Reads the temperature of every analysis as 1 V + 1 mV per degree above
* tnom (27 C), apart from the cells.
ithermo 0 thermo 1m
rthermo thermo 0 1k tc1=1e-3

* PUMP MIRROR COPIES
Nnref1 nref1 nbias 0 0 nmos_lvt l=20n nfin=2
Nnref2 nref nbias nref1 0 nmos_lvt l=20n nfin=2
vnref nref 0 0.35
Npref1 pref1 pbias vdd vdd pmos_lvt l=20n nfin=2
Npref2 pref pbias pref1 vdd pmos_lvt l=20n nfin=2
vpref pref 0 0.35

* START
* Every ring node starts near the mean of its swing with a small differential
* kick, so the coupling capacitors of the restorers start almost charged.
.ic v(xring.n0)=0.23 v(xring.n1)=0.2 v(xring.n2)=0.2 v(xring.n3)=0.2
+ v(xring.n4)=0.17 v(xring.n5)=0.2 v(xring.n6)=0.2 v(xring.n7)=0.2
.nodeset v(xbias.ncore)=0.22 v(xbias.pcore)=0.39 v(vtail)=0.3 v(xbias.amp)=0.24
+ v(nbias)=0.4 v(pbias)=0.26 v(vring)=0.38

.control
setplot const
let fslow = vector(32)*0
let fmid = vector(32)*0
let fhigh = vector(32)*0
let code = vector(32)
let period = vector(32)
let tslot = vector(33)
let overrun = 0

* BIAS POINT
op
let x = v(vdd)
set vsup = "$&x"
let x = v(vdd)/2
set half = "$&x"
let x = -i(vnref)*1e6
set nbiasua = "$&x"
let x = i(vpref)*1e6
set pbiasua = "$&x"
let x = v(vmid)
set vmidv = "$&x"
let x = floor((v(thermo) - 1)*1000 + 27 + 0.5)
set owntemp = "$&x"
let x = v(ref_low)
set vlowref = "$&x"
let x = v(ref_high)
set vhighref = "$&x"

* REPLICA LOOP POLE
setplot const
let polemin = 1e12
foreach vi 0.2 0.325 0.45
  alter vint dc=$vi
  ac dec 20 1e6 1e11
  let g = abs(i(vsense))
  let gn = g/g[0]
  meas ac fpole when gn=0.7071 fall=1
  let x = fpole
  set fp = "$&x"
  setplot const
  if $fp < polemin
    let polemin = $fp
  end
end

* PILOT RUNS
* Bands 0 and 31 at the vlow threshold and band 31 at 0.325 V, each run alone, time the
* sweeps.
foreach pilot 1 2 3
  reset
  setplot const
  let c = 31
  if $pilot = 1
    let c = 0
  end
  if $pilot < 3
    alter vint dc=$vlowref
  end
  let pw4 = vector(4)
  let pw4[1] = $vsup*(floor(c/16) - 2*floor(c/32))
  let pw4[2] = 1
  let pw4[3] = pw4[1]
  let pw3 = vector(4)
  let pw3[1] = $vsup*(floor(c/8) - 2*floor(c/16))
  let pw3[2] = 1
  let pw3[3] = pw3[1]
  let pw2 = vector(4)
  let pw2[1] = $vsup*(floor(c/4) - 2*floor(c/8))
  let pw2[2] = 1
  let pw2[3] = pw2[1]
  let pw1 = vector(4)
  let pw1[1] = $vsup*(floor(c/2) - 2*floor(c/4))
  let pw1[2] = 1
  let pw1[3] = pw1[1]
  let pw0 = vector(4)
  let pw0[1] = $vsup*(c - 2*floor(c/2))
  let pw0[2] = 1
  let pw0[3] = pw0[1]
  alter @vband4[pwl] = pw4
  alter @vband3[pwl] = pw3
  alter @vband2[pwl] = pw2
  alter @vband1[pwl] = pw1
  alter @vband0[pwl] = pw0
  if $pilot = 1
    tran 0.1p 2.8n 0 3p
  else
    tran 0.1p 1.3n 0 3p
  end
  let dn = v(xring.n0) - v(xring.n4)
  meas tran ta when dn=0 rise=2
  meas tran tb when dn=0 rise=4
  let x = 2/(tb-ta)
  set fv = "$&x"
  setplot const
  if $pilot = 1
    let fslow[0] = $fv
  end
  if $pilot = 2
    let fslow[31] = $fv
  end
  if $pilot = 3
    let ratio = $fv/fslow[31]
  end
end

* BAND SWEEPS
* One transient per vint steps through the codes in Gray order, so each step
* flips one bit. A slot holds 2.35 expected periods after a settling time that
* grows with the flipped bit, because the tail gate takes about a nanosecond
* to recover from a large step of the ring load. The frequency is taken on the
* ring nodes, whose differential crossings do not drift while the restorers
* recentre, over two periods from the first crossing after settling. Expected
* periods come from the pilots and the sweep before, scaled by the fine-range
* ratio of band 31, and a sweep that overruns a slot is run again with longer
* slots.
compose gray values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 24 25 27 26 30 31 29 28 20 21 23 22 18 19 17 16
compose grayinner values 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 24 25 27 26 30 29 28 20 21 23 22 18 19 17 16
let settle = vector(32)
let stretch = 1.06

foreach sweep 1 2 3
  let late = 1
  let tries = 0
  while late > 0
    setplot const
    let late = 0
    let tries = tries + 1
    if $sweep = 1
      let nslot = 30
    else
      let nslot = 32
    end
    let k = 0
    let tslot[0] = 0
    while k < nslot
      if $sweep = 1
        let code[k] = grayinner[k]
        let period[k] = stretch*(1/fslow[0] + (1/fslow[31] - 1/fslow[0])*code[k]/31)
      end
      if $sweep = 2
        let code[k] = gray[k]
        let period[k] = stretch/(fslow[code[k]]*ratio)
      end
      if $sweep = 3
        let code[k] = gray[k]
        let period[k] = stretch/(fmid[code[k]]*ratio^0.6)
      end
      let settle[k] = 0.15*period[k] + 30e-12
      if k = 0
        let settle[k] = settle[k] + 0.35e-9
      else
        let settle[k] = settle[k] + 0.4e-9*abs(code[k] - code[k-1])/16
      end
      let tslot[k+1] = tslot[k] + settle[k] + 2.35*period[k]
      let k = k + 1
    end
    let x = tslot[nslot]
    set tstop = "$&x"

    reset
    if $sweep = 1
      alter vint dc=$vlowref
    end
    if $sweep = 3
      alter vint dc=$vhighref
    end
    setplot const
    let pw4 = vector(4*nslot)
    let pw3 = vector(4*nslot)
    let pw2 = vector(4*nslot)
    let pw1 = vector(4*nslot)
    let pw0 = vector(4*nslot)
    let k = 0
    while k < nslot
      let c = code[k]
      let pw4[4*k] = tslot[k]
      let pw4[4*k+2] = tslot[k+1] - 10e-12
      let pw4[4*k+1] = $vsup*(floor(c/16) - 2*floor(c/32))
      let pw4[4*k+3] = pw4[4*k+1]
      let pw3[4*k] = tslot[k]
      let pw3[4*k+2] = tslot[k+1] - 10e-12
      let pw3[4*k+1] = $vsup*(floor(c/8) - 2*floor(c/16))
      let pw3[4*k+3] = pw3[4*k+1]
      let pw2[4*k] = tslot[k]
      let pw2[4*k+2] = tslot[k+1] - 10e-12
      let pw2[4*k+1] = $vsup*(floor(c/4) - 2*floor(c/8))
      let pw2[4*k+3] = pw2[4*k+1]
      let pw1[4*k] = tslot[k]
      let pw1[4*k+2] = tslot[k+1] - 10e-12
      let pw1[4*k+1] = $vsup*(floor(c/2) - 2*floor(c/4))
      let pw1[4*k+3] = pw1[4*k+1]
      let pw0[4*k] = tslot[k]
      let pw0[4*k+2] = tslot[k+1] - 10e-12
      let pw0[4*k+1] = $vsup*(c - 2*floor(c/2))
      let pw0[4*k+3] = pw0[4*k+1]
      let k = k + 1
    end
    alter @vband4[pwl] = pw4
    alter @vband3[pwl] = pw3
    alter @vband2[pwl] = pw2
    alter @vband1[pwl] = pw1
    alter @vband0[pwl] = pw0
    tran 0.1p $tstop 0 3p
    let dn = v(xring.n0) - v(xring.n4)
    let dq = v(xring.n2) - v(xring.n6)
    set sweepplot = $curplot

    setplot const
    let k = 0
    while k < nslot
      let x = tslot[k] + settle[k]
      set from = "$&x"
      let x = tslot[k+1]
      set until = "$&x"
      let x = code[k]
      set c = "$&x"
      setplot $sweepplot
      meas tran t0 when dn=0 rise=1 from=$from
      meas tran t2 when dq=0 rise=1 from=$from
      meas tran t4 when dn=0 fall=1 from=$from
      meas tran t6 when dq=0 fall=1 from=$from
      set sig = dn
      set dir = rise
      let first = t0
      if t2 < first
        set sig = dq
        let first = t2
      end
      if t4 < first
        set sig = dn
        set dir = fall
        let first = t4
      end
      if t6 < first
        set sig = dq
        set dir = fall
        let first = t6
      end
      meas tran tb when $sig=0 $dir=3 from=$from
      let x = 2/(tb-first)
      set fv = "$&x"
      let x = tb
      set tlast = "$&x"
      setplot const
      if $tlast > $until
        let late = late + 1
      end
      if $sweep = 1
        let fslow[$c] = $fv
      end
      if $sweep = 2
        let fmid[$c] = $fv
      end
      if $sweep = 3
        let fhigh[$c] = $fv
      end
      let k = k + 1
    end
    if late > 0
      let stretch = stretch*1.25
      if tries > 2
        let late = 0
        let overrun = 1
      end
    end
  end
  let stretch = 1.06
end

* TUNING FIGURES
setplot const
let overlap = 1e3
let stepmax = -1e3
let stepmin = 1e3
let fine = 1e3
let miss = 1e12
let f5 = 0
echo "band f_ghz_at_$vlowref f_ghz_at_0.325 f_ghz_at_$vhighref" > ring_bands_tuning.txt
let k = 0
while k < 32
  let a1 = fslow[k]/1e9
  let a2 = fmid[k]/1e9
  let a3 = fhigh[k]/1e9
  echo "tuning band $&k: $&a1 $&a2 $&a3 GHz"
  echo "$&k $&a1 $&a2 $&a3" >> ring_bands_tuning.txt
  if k < 31
    let x = (fhigh[k] - fslow[k+1])/fslow[k+1]*100
    if x < overlap
      let overlap = x
    end
    let x = (fmid[k+1]/fmid[k] - 1)*100
    if x > stepmax
      let stepmax = x
    end
    if x < stepmin
      let stepmin = x
    end
  end
  let x = (fhigh[k]/fmid[k] - 1)*100
  if x < fine
    let fine = x
  end
  let x = (1 - fslow[k]/fmid[k])*100
  if x < fine
    let fine = x
  end
  let x = abs(fmid[k] - 5e9)
  if x < miss
    let miss = x
    let f5 = k
  end
  let k = k + 1
end
let fmin = vecmin(fslow)/1e9
let fmax = vecmax(fhigh)/1e9
let polemhz = polemin/1e6
set f5code = "$&f5"

* FIVE GHZ BAND
* Duty and phase of the taps are read late in longer runs, once the restorers
* have recentred. The gains come from short runs that share one measurement
* window, so the slow settling cancels in the differences.
let c = f5
let pw4 = vector(4)*0
let pw4[1] = $vsup*(floor(c/16) - 2*floor(c/32))
let pw4[2] = 1
let pw4[3] = pw4[1]
let pw3 = vector(4)*0
let pw3[1] = $vsup*(floor(c/8) - 2*floor(c/16))
let pw3[2] = 1
let pw3[3] = pw3[1]
let pw2 = vector(4)*0
let pw2[1] = $vsup*(floor(c/4) - 2*floor(c/8))
let pw2[2] = 1
let pw2[3] = pw2[1]
let pw1 = vector(4)*0
let pw1[1] = $vsup*(floor(c/2) - 2*floor(c/4))
let pw1[2] = 1
let pw1[3] = pw1[1]
let pw0 = vector(4)*0
let pw0[1] = $vsup*(c - 2*floor(c/2))
let pw0[2] = 1
let pw0[3] = pw0[1]
let dutyerr = 0
let phaseerr = 0

foreach point 1 2 3
  setplot const
  if $point = 1
    let x = fslow[f5]
    set vi = $vlowref
  end
  if $point = 2
    let x = fmid[f5]
    set vi = 0.325
  end
  if $point = 3
    let x = fhigh[f5]
    set vi = $vhighref
  end
  let per = 1/x
  let x = 1.8e-9 + 3.2*per
  set tstop = "$&x"
  let x = 1.8e-9
  set from = "$&x"
  reset
  alter vint dc=$vi
  alter @vband4[pwl] = pw4
  alter @vband3[pwl] = pw3
  alter @vband2[pwl] = pw2
  alter @vband1[pwl] = pw1
  alter @vband0[pwl] = pw0
  tran 0.1p $tstop 0 3p
  set dutyplot = $curplot
  meas tran r0 when v(p0)=$half rise=1 from=$from
  meas tran r0b when v(p0)=$half rise=2 from=$from
  let per = r0b - r0
  foreach tap 0 1 2 3 4 5 6 7
    meas tran rise$tap when v(p$tap)=$half rise=1 from=r0
    meas tran fall$tap when v(p$tap)=$half fall=1 from=rise$tap
    let x = abs((fall$tap - rise$tap)/per*100 - 50)
    set dv = "$&x"
    let x = abs((rise$tap - r0)/per*360 - 45*$tap)
    if x > 180
      let x = abs(x - 360)
    end
    set pv = "$&x"
    setplot const
    if $dv > dutyerr
      let dutyerr = $dv
    end
    if $point = 2
      if $pv > phaseerr
        let phaseerr = $pv
      end
    end
    setplot $dutyplot
  end
end

foreach run 1 2 3 4 5 6
  setplot const
  let x = 0.5e-9 + 4.4/fmid[f5]
  set tstop = "$&x"
  reset
  alter @vband4[pwl] = pw4
  alter @vband3[pwl] = pw3
  alter @vband2[pwl] = pw2
  alter @vband1[pwl] = pw1
  alter @vband0[pwl] = pw0
  if $run = 2
    alter vint dc=0.3375
  end
  if $run = 3
    alter vint dc=0.3125
  end
  if $run = 4
    let x = $vsup + 0.01
    alter vdd dc=$&x
  end
  if $run = 5
    let x = $vsup - 0.01
    alter vdd dc=$&x
  end
  if $run = 6
    alter ivring dc=20e-6
  end
  save all @n.xring.nmt3[ids]
  tran 0.1p $tstop 0 3p
  let dn = v(xring.n0) - v(xring.n4)
  meas tran ta when dn=0 rise=1 from=0.5n
  meas tran tb when dn=0 rise=5 from=0.5n
  let x = 4/(tb-ta)
  set fv = "$&x"
  if $run = 1
    meas tran itail avg @n.xring.nmt3[ids] from=ta to=tb
    meas tran vringavg avg v(vring) from=ta to=tb
    meas tran isup avg i(vsense) from=ta to=tb
    let x = abs(itail)*1e3
    set itailma = "$&x"
    let x = vringavg
    set vringv = "$&x"
    let x = abs(isup)*$vsup*1e3
    set powermw = "$&x"
  end
  setplot const
  let fgain$run = $fv
end

let kv = (fgain2 - fgain3)/0.025/1e9
let kf = (fgain6 - fgain1)/20e-3/1e9
let kvdd = (fgain4 - fgain5)/0.02/fgain1
let f5ghz = fgain1/1e9

* DRIFT AND HOP MARGIN
* N = 16 locks in the highest band that runs below the search's threshold,
* 3/512 under 5 GHz, with vint parked at vmid. That band is held while its
* lock vint is found at the corner's own temperature and then at -40 and
* 125 C. reset brings back the deck's own temperature, so the option comes
* after it, and every run checks the thermometer.
setplot const
let race = 5e9*(1 - 3/512)
let fpark = vector(32)*0
let hopband = -1
let k = 0
while k < 32
  if $vmidv > 0.325
    let fpark[k] = fmid[k] + (fhigh[k] - fmid[k])*($vmidv - 0.325)/($vhighref - 0.325)
  else
    let fpark[k] = fslow[k] + (fmid[k] - fslow[k])*($vmidv - $vlowref)/(0.325 - $vlowref)
  end
  let x = fpark[k]
  if x < race
    let hopband = k
  end
  let k = k + 1
end
if hopband < 0
  echo "Error: no band runs below the search threshold with vint at vmid"
  let hopband = 0
end
let hopstep = 0
if hopband < 31
  let hopstep = (fpark[hopband+1]/fpark[hopband] - 1)*100
end
if hopband > 0
  let x = (fpark[hopband]/fpark[hopband-1] - 1)*100
  if x > hopstep
    let hopstep = x
  end
end
set hopcode = "$&hopband"

let c = hopband
let pw4 = vector(4)*0
let pw4[1] = $vsup*(floor(c/16) - 2*floor(c/32))
let pw4[2] = 1
let pw4[3] = pw4[1]
let pw3 = vector(4)*0
let pw3[1] = $vsup*(floor(c/8) - 2*floor(c/16))
let pw3[2] = 1
let pw3[3] = pw3[1]
let pw2 = vector(4)*0
let pw2[1] = $vsup*(floor(c/4) - 2*floor(c/8))
let pw2[2] = 1
let pw2[3] = pw2[1]
let pw1 = vector(4)*0
let pw1[1] = $vsup*(floor(c/2) - 2*floor(c/4))
let pw1[2] = 1
let pw1[3] = pw1[1]
let pw0 = vector(4)*0
let pw0[1] = $vsup*(c - 2*floor(c/2))
let pw0[2] = 1
let pw0[3] = pw0[1]

* At the own temperature the first three runs sit at vmid and at the vhigh
* and vlow thresholds, the fourth at the lock vint read off them, and a secant
* step from there gives vlock. At each other temperature the first run sits at
* vlock and the second at the estimate from the own slope, and a secant
* between them gives that temperature's lock vint.
let vpoint = vector(4)*0
let fpoint = vector(4)*0
let drift = vector(2)*0
let driftmv = vector(2)*0
let driftrun = vector(2)*0
let vlock = 0
let slope = 1
let owndone = 0
foreach tdrift $owntemp -40 125
  setplot const
  let runs = 2
  let x = abs($tdrift - ($owntemp))
  if x < 0.5
    let runs = 0
    if owndone = 0
      let runs = 4
      let owndone = 1
    end
  end
  let point = 0
  while point < runs
    setplot const
    if runs = 4
      if point = 0
        let vrun = $vmidv
      end
      if point = 1
        let vrun = $vhighref
      end
      if point = 2
        let vrun = $vlowref
      end
      if point = 3
        if fpoint[0] < 5e9
          let vrun = vpoint[0] + (vpoint[1] - vpoint[0])*(5e9 - fpoint[0])/(fpoint[1] - fpoint[0])
        else
          let vrun = vpoint[2] + (vpoint[0] - vpoint[2])*(5e9 - fpoint[2])/(fpoint[0] - fpoint[2])
        end
      end
    else
      if point = 0
        let vrun = vlock
      else
        let vrun = vlock + (5e9 - fpoint[0])/slope
        if abs(vrun - vlock) < 1e-4
          let vrun = vlock + 0.01
        end
      end
    end
    if vrun > 0.325
      let fpred = fmid[hopband] + (fhigh[hopband] - fmid[hopband])*(vrun - 0.325)/($vhighref - 0.325)
    else
      let fpred = fslow[hopband] + (fmid[hopband] - fslow[hopband])*(vrun - $vlowref)/(0.325 - $vlowref)
    end
    let x = 0.5e-9 + 5.4/fpred
    set tstop = "$&x"
    let x = vrun
    set vv = "$&x"
    reset
    alter @vband4[pwl] = pw4
    alter @vband3[pwl] = pw3
    alter @vband2[pwl] = pw2
    alter @vband1[pwl] = pw1
    alter @vband0[pwl] = pw0
    alter vint dc=$vv
    option temp=$tdrift
    tran 0.1p $tstop 0 3p
    let dn = v(xring.n0) - v(xring.n4)
    meas tran ta when dn=0 rise=1 from=0.5n
    meas tran tb when dn=0 rise=5 from=0.5n
    let x = 4/(tb-ta)
    set fv = "$&x"
    let x = (v(thermo)[0] - 1)*1000 + 27
    set seen = "$&x"
    setplot const
    let x = abs($seen - ($tdrift))
    if x > 0.5
      echo "Error: a drift run meant for $tdrift C read $seen C on the thermometer"
    end
    let vpoint[point] = vrun
    let fpoint[point] = $fv
    let point = point + 1
  end

  if runs = 4
    if fpoint[3] < 5e9
      let partner = 1
      if vpoint[3] < vpoint[0]
        let partner = 0
      end
    else
      let partner = 0
      if vpoint[3] < vpoint[0]
        let partner = 2
      end
    end
    let slope = (fpoint[partner] - fpoint[3])/(vpoint[partner] - vpoint[3])
    let vlock = vpoint[3] + (5e9 - fpoint[3])/slope
    let fineup = (fpoint[1]/fpoint[0] - 1)*100
    let finedown = (1 - fpoint[2]/fpoint[0])*100
  end
  if runs = 2
    let side = 0
    if $tdrift > $owntemp
      let side = 1
    end
    let drift[side] = (fpoint[0]/5e9 - 1)*100
    let x = vpoint[0] + (5e9 - fpoint[0])*(vpoint[1] - vpoint[0])/(fpoint[1] - fpoint[0])
    let driftmv[side] = (x - vlock)*1000
    let driftrun[side] = 1
  end
end

setplot const
let driftpct = vecmax(abs(drift))
let driftvint = vecmax(abs(driftmv))
let finemin = fineup
if finedown < finemin
  let finemin = finedown
end
let hopmargin = finemin - hopstep - driftpct
if driftrun[0] + driftrun[1] = 0
  echo "Error: no drift run at another temperature"
end

echo "vlow_threshold_v = $vlowref"
echo "vhigh_threshold_v = $vhighref"
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_pct = $&overlap"
echo "band_step_max_pct = $&stepmax"
echo "band_step_min_pct = $&stepmin"
echo "fine_range_min_pct = $&fine"
echo "tap_duty_error_pct = $&dutyerr"
echo "tap_phase_error_deg = $&phaseerr"
echo "f5_band = $f5code"
echo "f5_ghz = $&f5ghz"
echo "kv_ghz_per_v = $&kv"
echo "kf_ghz_per_ma = $&kf"
echo "itail_ma = $itailma"
echo "vring_v = $vringv"
echo "kvdd_per_v = $&kvdd"
echo "ring_power_mw = $powermw"
echo "replica_pole_mhz = $&polemhz"
echo "nbias_ua = $nbiasua"
echo "pbias_ua = $pbiasua"
echo "vmid_v = $vmidv"
echo "sweep_overrun = $&overrun"
echo "drift_band = $hopcode"
echo "lock_vint_v = $&vlock"
echo "drift_pct = $&driftpct"
echo "drift_vint_mv = $&driftvint"
if driftrun[0] = 1
  let x = drift[0]
  echo "drift_cold_pct = $&x"
  let x = driftmv[0]
  echo "drift_cold_vint_mv = $&x"
end
if driftrun[1] = 1
  let x = drift[1]
  echo "drift_hot_pct = $&x"
  let x = driftmv[1]
  echo "drift_hot_vint_mv = $&x"
end
echo "fine_up_pct = $&fineup"
echo "fine_down_pct = $&finedown"
echo "hop_step_pct = $&hopstep"
echo "hop_margin_pct = $&hopmargin"

* CPU TIME
* The shell execs cat, so the parent of cat is ngspice itself.
set self_stat = ( `exec cat /proc/self/stat` )
set ngspice_stat = ( `cat /proc/$self_stat[4]/stat` )
let cpu = ($ngspice_stat[14] + $ngspice_stat[15])/100
echo "ring_bands_cpu_s = $&cpu"
.endc

.end

monitor_conversion
.include ../cells/monitor.sp

* CASE SETTINGS (changed by alterparam in the control block)
.param period=200p
.param duty_i=0.5 duty_ib=0.5 duty_q=0.5 duty_qb=0.5 quad_deg=0
.param sel1_v=0 sel0_v=0 swap_v=0
.param preset_p={vdd/2} preset_n={vdd/2}
.param edge=15p start=60p

* SUPPLIES
* The drivers have their own supply so that vdd carries the monitor alone.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* CLOCK PHASES
* Each pulse is inverted by its driver, so the source is low while the phase is high.
vsi si 0 pulse({vdd} 0 {start} {edge} {edge} {duty_i*period-edge} {period})
vsq sq 0 pulse({vdd} 0 {start+(90+quad_deg)/360*period} {edge} {edge} {duty_q*period-edge} {period})
vsib sib 0 pulse({vdd} 0 {start+period/2} {edge} {edge} {duty_ib*period-edge} {period})
vsqb sqb 0 pulse({vdd} 0 {start+3*period/4} {edge} {edge} {duty_qb*period-edge} {period})

Nmndi i si 0 0 nmos_lvt l=20n nfin=2
Nmpdi i si vdrv vdrv pmos_lvt l=20n nfin=2
Nmndq q sq 0 0 nmos_lvt l=20n nfin=2
Nmpdq q sq vdrv vdrv pmos_lvt l=20n nfin=2
Nmndib ib sib 0 0 nmos_lvt l=20n nfin=2
Nmpdib ib sib vdrv vdrv pmos_lvt l=20n nfin=2
Nmndqb qb sqb 0 0 nmos_lvt l=20n nfin=2
Nmpdqb qb sqb vdrv vdrv pmos_lvt l=20n nfin=2
Cw_i i 0 {cwire}
Cw_q q 0 {cwire}
Cw_ib ib 0 {cwire}
Cw_qb qb 0 {cwire}

* COMPARATOR CLOCK
* One rising edge at 0.5 ns falls inside every conversion step.
vsclk sclk 0 pulse({vdd} 0 500p {edge} {edge} 1585p 3200p)
Nmndc clk sclk 0 0 nmos_lvt l=20n nfin=2
Nmpdc clk sclk vdrv vdrv pmos_lvt l=20n nfin=2
Cw_clk clk 0 {cwire}

* STATIC CODES
vsel1 sel1 0 {sel1_v*vdd}
vsel0 sel0 0 {sel0_v*vdd}
vswap swap 0 {swap_v*vdd}
vpd pd 0 0
vdac5 dac5 0 0
vdac4 dac4 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0

* MONITOR AND ITS LOAD
xmon i ib q qb sel1 sel0 swap dac5 dac4 dac3 dac2 dac1 dac0 clk pd dec vdd 0 monitor
Nmnld decl dec 0 0 nmos_lvt l=20n nfin=2
Nmpld decl dec vdrv vdrv pmos_lvt l=20n nfin=2
Cw_decl decl 0 {cwire}

* AVERAGER PRESET
* The first two poles are set to the mean of the gate output, which the
* calibration step measures. Nothing else in the monitor needs settling.
.ic v(xmon.p1)={preset_p} v(xmon.p2)={preset_p} v(xmon.pavg)={preset_p}
.ic v(xmon.n1)={preset_n} v(xmon.n2)={preset_n} v(xmon.navg)={preset_n}

.options method=trap

.control
set noaskquit
let reading = vector(4)*0
let truth = vector(4)*0
let codes = vector(2)*0
let lsb_deg = 90/480
let lsb_pct = 100/960

op
let supply_now = v(vdd)
set supply_text = "$&supply_now"
destroy all
let vsup = $supply_text
let half = vsup/2

* CASES
* 0 and 1: quadrature error of +3 and -3 deg, 2: I at 52 %, 3: I and Ib at 52 %
let casenum = 0
while casenum < 4
  alterparam duty_i = 0.5
  alterparam duty_ib = 0.5
  alterparam quad_deg = 0
  alterparam sel1_v = 0
  alterparam sel0_v = 0
  let xor_frac = 0.52
  if casenum = 0
    alterparam quad_deg = 3
    let xor_frac = 0.5 + 3/180
  end
  if casenum = 1
    alterparam quad_deg = -3
    let xor_frac = 0.5 - 3/180
  end
  if casenum = 2
    alterparam duty_i = 0.52
    alterparam sel0_v = 1
  end
  if casenum = 3
    alterparam duty_i = 0.52
    alterparam duty_ib = 0.52
    alterparam sel1_v = 1
    alterparam sel0_v = 1
  end

  let swapnum = 0
  while swapnum < 2
    alterparam swap_v = $&swapnum

* PRESET
* Two short runs, each presetting the averagers to the mean gate output of the run before.
    let vp = xor_frac*vsup
    if swapnum = 1
      let vp = (1 - xor_frac)*vsup
    end
    let vn = vsup - vp
    let iter = 0
    while iter < 2
      alterparam preset_p = $&vp
      alterparam preset_n = $&vn
      reset
      tran 1p 1n
      meas tran mean_p avg v(xmon.xo) from=200p to=1000p
      meas tran mean_n avg v(xmon.xn) from=200p to=1000p
      set mean_p_text = "$&mean_p"
      set mean_n_text = "$&mean_n"
      meas tran irise when v(i)=$&half rise=2
      meas tran ifall when v(i)=$&half fall=2
      meas tran iper trig v(i) val=$&half rise=2 targ v(i) val=$&half rise=3
      meas tran qrise when v(q)=$&half rise=2
      meas tran qfall when v(q)=$&half fall=2
      meas tran ibhigh trig v(ib) val=$&half rise=2 targ v(ib) val=$&half fall=2
      meas tran ibper trig v(ib) val=$&half rise=2 targ v(ib) val=$&half rise=3
      let quad_now = ((qrise - irise) + (qfall - ifall))/2/iper*360 - 90
      let duty_now = (ifall - irise)/iper*100
      let duty_ib_now = ibhigh/ibper*100
      set quad_text = "$&quad_now"
      set duty_text = "$&duty_now"
      set duty_ib_text = "$&duty_ib_now"
      destroy all
      let vp = $mean_p_text
      let vn = $mean_n_text
      let iter = iter + 1
    end
    if casenum < 2
      let truth[casenum] = $quad_text
    end
    if casenum = 2
      let truth[casenum] = $duty_text
    end
    if casenum = 3
      let truth[casenum] = $duty_ib_text
    end
    alterparam preset_p = $&vp
    alterparam preset_n = $&vn
    reset

* SUCCESSIVE APPROXIMATION
    let code = 0
    let weight = 32
    while weight > 0.5
      let trial = code + weight
      let bit5 = floor(trial/32)
      let bit4 = floor(trial/16) - 2*floor(trial/32)
      let bit3 = floor(trial/8) - 2*floor(trial/16)
      let bit2 = floor(trial/4) - 2*floor(trial/8)
      let bit1 = floor(trial/2) - 2*floor(trial/4)
      let bit0 = trial - 2*floor(trial/2)
      alter vdac5 dc = bit5*vsup
      alter vdac4 dc = bit4*vsup
      alter vdac3 dc = bit3*vsup
      alter vdac2 dc = bit2*vsup
      alter vdac1 dc = bit1*vsup
      alter vdac0 dc = bit0*vsup
      tran 1p 800p
      meas tran decision find v(dec) at=780p
      set decision_text = "$&decision"
      destroy all
      if $decision_text > half
        let code = trial
      end
      let weight = weight/2
    end
    let codes[swapnum] = code
    echo "case $&casenum swap $&swapnum code $&code"
    let swapnum = swapnum + 1
  end
  let reading[casenum] = (codes[0] + codes[1])/2 - 31.5
  let casenum = casenum + 1
end

* LADDER AND POWER
* Quadrature reading at +3 deg over one comparator clock period
alterparam swap_v = 0
alterparam sel1_v = 0
alterparam sel0_v = 0
alterparam quad_deg = 3
alterparam duty_i = 0.5
alterparam duty_ib = 0.5
alterparam preset_p = $&vsup/2
alterparam preset_n = $&vsup/2
reset
tran 1p 3700p
meas tran string_span find v(xmon.t56,xmon.t0) at=10p
meas tran supply_mean avg i(vdd) from=460p to=3660p
set span_text = "$&string_span"
set supply_text = "$&supply_mean"
destroy all
let ladder_lsb_mv = $span_text/56*1000
let monitor_power_mw = -$supply_text*vsup*1000

* FIGURES
let quad_read_error_deg = reading[0]*lsb_deg - truth[0]
let quad_read_error_neg_deg = reading[1]*lsb_deg - truth[1]
let duty_read_error_pct = 50 + reading[2]*lsb_pct - truth[2]
let duty_read_error_ib_pct = 50 + reading[3]*lsb_pct - truth[3]
echo "quad_read_error_deg = $&quad_read_error_deg"
echo "quad_read_error_neg_deg = $&quad_read_error_neg_deg"
echo "duty_read_error_pct = $&duty_read_error_pct"
echo "duty_read_error_ib_pct = $&duty_read_error_ib_pct"
echo "ladder_lsb_mv = $&ladder_lsb_mv"
echo "monitor_power_mw = $&monitor_power_mw"

* CPU TIME
* The shell execs cat, so the parent of cat is ngspice itself.
set self_stat = ( `exec cat /proc/self/stat` )
set ngspice_stat = ( `cat /proc/$self_stat[4]/stat` )
let conversion_cpu_s = ($ngspice_stat[14] + $ngspice_stat[15])/100
echo "conversion_cpu_s = $&conversion_cpu_s"
.endc

.end

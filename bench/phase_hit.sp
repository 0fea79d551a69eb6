phase_hit: ring phase moved by single detector events
.include ../cells/pfd.sp
.include ../cells/pump_int.sp
.include ../cells/pump_prop.sp
.include ../cells/bias.sp
.include ../cells/ring.sp

* MEASUREMENT CONSTANTS
.csparam supply = {vdd}
.csparam cint = {4p*cap_scale}
.param t0 = 3n
.csparam first_event = {t0}

vdd vdd 0 {vdd}
vvint vint_set 0 0.325
vhold_event hold_event 0 0.325
vhold_quiet hold_quiet 0 0.325

* LOOP SLICE
* Detector, both pumps, bias and ring in band 23, with the taps loaded as in the
* oscillator bench. Proportional code 11 and integral code 3, as the pump table
* gives at N = 16 in band 23, the band of N = 16 at tt. vint is held through
* 10 ohm from its own source, so that the integral current can be read and Cint
* does not ring. The bias reads the set voltage through 1 kohm, because without
* it the shared source stopped the run on a too-small step at tt and ff.
.subckt tapload in vdd vss
Nfirst_p mid in vdd vdd pmos_lvt l=20n nfin=2
Nfirst_n mid in vss vss nmos_lvt l=20n nfin=2
Nsecond_p out mid vdd vdd pmos_lvt l=20n nfin=2
Nsecond_n out mid vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends

.subckt slice ref fb detect vint_set vint_hold vdd vss
Xpfd ref fb detect up upb dn dnb sense_up sense_dn vdd vss pfd
* SENSE TAP LOAD
* The lock detector's input: two pass gates on each tap, one of them on, into
* the first inverter of a steering path.
Nsense_up_on_n sense_up_mux vdd sense_up vss nmos_lvt l=20n nfin=1
Nsense_up_on_p sense_up_mux vss sense_up vdd pmos_lvt l=20n nfin=1
Nsense_up_off_n sense_up_idle vss sense_up vss nmos_lvt l=20n nfin=1
Nsense_up_off_p sense_up_idle vdd sense_up vdd pmos_lvt l=20n nfin=1
Nsense_up_inv_n sense_up_out sense_up_mux vss vss nmos_lvt l=20n nfin=2
Nsense_up_inv_p sense_up_out sense_up_mux vdd vdd pmos_lvt l=20n nfin=2
Nsense_dn_on_n sense_dn_mux vdd sense_dn vss nmos_lvt l=20n nfin=1
Nsense_dn_on_p sense_dn_mux vss sense_dn vdd pmos_lvt l=20n nfin=1
Nsense_dn_off_n sense_dn_idle vss sense_dn vss nmos_lvt l=20n nfin=1
Nsense_dn_off_p sense_dn_idle vdd sense_dn vdd pmos_lvt l=20n nfin=1
Nsense_dn_inv_n sense_dn_out sense_dn_mux vss vss nmos_lvt l=20n nfin=2
Nsense_dn_inv_p sense_dn_out sense_dn_mux vdd vdd pmos_lvt l=20n nfin=2
Cw_sense_up_mux sense_up_mux vss {cwire}
Cw_sense_up_idle sense_up_idle vss {cwire}
Cw_sense_up_out sense_up_out vss {cwire}
Cw_sense_dn_mux sense_dn_mux vss {cwire}
Cw_sense_dn_idle sense_dn_idle vss {cwire}
Cw_sense_dn_out sense_dn_out vss {cwire}
Xint up upb dn dnb nbias pbias vss vss vdd vdd vss vmid vint vdd vss pump_int
Rvint vint vint_hold 10
Xprop up upb dn dnb nbias pbias vtail vdd vss vdd vdd vdd vring vdd vss pump_prop
Rbias vint_set bias_vint 1k
Xbias bias_vint vss vtail nbias pbias vmid vdd vss bias
Xring vtail vring vdd vss vdd vdd vdd p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring
Xload0 p0 vdd vss tapload
Xload1 p1 vdd vss tapload
Xload2 p2 vdd vss tapload
Xload3 p3 vdd vss tapload
Xload4 p4 vdd vss tapload
Xload5 p5 vdd vss tapload
Xload6 p6 vdd vss tapload
Xload7 p7 vdd vss tapload
.ends

* Both slices share every time step, so the difference of their ring edges is
* free of the integration error that two separate runs would leave. The quiet
* slice keeps its detector cleared.
Xevent ref fb vdd vint_set hold_event vdd 0 slice
Xquiet ref fb 0 vint_set hold_quiet vdd 0 slice

* CLOCKS
* 15 ps edges, each through a kit inverter. A zero-error event at t0, then one
* reference period later two skewed events 1.6 ns apart: ref 20 ps ahead, then
* fb 20 ps ahead.
vref_src ref_src 0 pwl(0 {vdd} {t0} {vdd} {t0+15p} 0 {t0+0.8n} 0 {t0+0.815n} {vdd}
+ {t0+3.2n} {vdd} {t0+3.215n} 0 {t0+4.0n} 0 {t0+4.015n} {vdd}
+ {t0+4.82n} {vdd} {t0+4.835n} 0 {t0+5.6n} 0 {t0+5.615n} {vdd})
vfb_src fb_src 0 pwl(0 {vdd} {t0} {vdd} {t0+15p} 0 {t0+0.8n} 0 {t0+0.815n} {vdd}
+ {t0+3.22n} {vdd} {t0+3.235n} 0 {t0+4.0n} 0 {t0+4.015n} {vdd}
+ {t0+4.8n} {vdd} {t0+4.815n} 0 {t0+5.6n} 0 {t0+5.615n} {vdd})
Xref_in 0 vdd ref_src ref INVx1_ASAP7_75t_R
Xfb_in 0 vdd fb_src fb INVx1_ASAP7_75t_R

* START
* The ring nodes start near mid swing with a small differential kick.
.ic v(Xevent.Xring.n0)=0.23 v(Xevent.Xring.n1)=0.2 v(Xevent.Xring.n2)=0.2 v(Xevent.Xring.n3)=0.2
+ v(Xevent.Xring.n4)=0.17 v(Xevent.Xring.n5)=0.2 v(Xevent.Xring.n6)=0.2 v(Xevent.Xring.n7)=0.2
+ v(Xquiet.Xring.n0)=0.23 v(Xquiet.Xring.n1)=0.2 v(Xquiet.Xring.n2)=0.2 v(Xquiet.Xring.n3)=0.2
+ v(Xquiet.Xring.n4)=0.17 v(Xquiet.Xring.n5)=0.2 v(Xquiet.Xring.n6)=0.2 v(Xquiet.Xring.n7)=0.2
.nodeset v(Xevent.Xpfd.qn_ref)={vdd} v(Xevent.Xpfd.qn_fb)={vdd} v(Xevent.Xpfd.resetb)={vdd}
+ v(Xevent.Xpfd.reset)=0 v(Xevent.Xpfd.ref_x)={vdd} v(Xevent.Xpfd.fb_x)={vdd}
+ v(Xevent.up)=0 v(Xevent.dn)=0 v(Xevent.upb)={vdd} v(Xevent.dnb)={vdd}
+ v(Xquiet.Xpfd.qn_ref)={vdd} v(Xquiet.Xpfd.qn_fb)={vdd} v(Xquiet.Xpfd.resetb)={vdd}
+ v(Xquiet.Xpfd.reset)={vdd} v(Xquiet.Xpfd.ref_x)=0 v(Xquiet.Xpfd.fb_x)=0
+ v(Xquiet.up)=0 v(Xquiet.dn)=0 v(Xquiet.upb)={vdd} v(Xquiet.dnb)={vdd}
+ v(Xevent.Xbias.ncore)=0.245 v(Xevent.Xbias.pcore)={vdd-0.35} v(Xevent.vtail)={vdd-0.345}
+ v(Xevent.Xbias.amp)=0.2 v(Xevent.nbias)=0.4 v(Xevent.pbias)={vdd-0.446}
+ v(Xquiet.Xbias.ncore)=0.245 v(Xquiet.Xbias.pcore)={vdd-0.35} v(Xquiet.vtail)={vdd-0.345}
+ v(Xquiet.Xbias.amp)=0.2 v(Xquiet.nbias)=0.4 v(Xquiet.pbias)={vdd-0.446}
+ v(Xevent.Xint.nref)=0.29 v(Xevent.Xint.pref)={vdd-0.31} v(Xevent.Xint.dummy)=0.325
+ v(Xquiet.Xint.nref)=0.29 v(Xquiet.Xint.pref)={vdd-0.31} v(Xquiet.Xint.dummy)=0.325
+ v(Xevent.vring)=0.42 v(Xquiet.vring)=0.42

.options method=trap rshunt=1e10 klu

.control
* The last entry only marks the end of the last reading.
let events = vector(4)
let events[0] = first_event
let events[1] = first_event + 3.2n
let events[2] = first_event + 4.8n
let events[3] = first_event + 6.4n
let period_ref = 3.2n
let omega = 2*pi/period_ref

* VINT ENDS
* The high end runs only the zero-error event, the low end all three.
foreach vint_end 0.45 0.325
  if $vint_end = 0.45
    let last = 0
    let stop = events[1]
  else
    let last = 2
    let stop = events[3]
  end
  reset
  alter vvint dc = $vint_end
  alter vhold_event dc = $vint_end
  alter vhold_quiet dc = $vint_end
  tran 2p $&stop 0 2p
  let event_diff = v(xevent.xring.n0) - v(xevent.xring.n4)
  let quiet_diff = v(xquiet.xring.n0) - v(xquiet.xring.n4)

  * RING PERIOD
  let lower = first_event - 1.3n
  meas tran early_rise when quiet_diff=0 rise=1 from=$&lower
  meas tran late_rise when quiet_diff=0 rise=6 from=$&lower
  meas tran vring_mean avg v(xquiet.vring) from=early_rise to=late_rise
  let dummy_diff = v(xevent.xprop.dummy) - v(xevent.vring)
  meas tran dummy_offset avg dummy_diff from=early_rise to=late_rise
  let ring_period = (late_rise - early_rise)/5
  let half = ring_period/2
  let quarter = ring_period/4

  * PHASE BEFORE EACH EVENT
  * Each reading is the edge shift of the event slice against the quiet one,
  * rising and falling crossings averaged, taken 450 ps before the next event.
  let shift = vector(last + 2)
  let index = 0
  while index <= last + 1
    let mark = events[index] - 450p
    meas tran event_rise when event_diff=0 rise=1 from=$&mark
    let lower = event_rise - half
    meas tran quiet_rise when quiet_diff=0 rise=1 from=$&lower
    meas tran event_fall when event_diff=0 fall=1 from=$&mark
    let lower = event_fall - half
    meas tran quiet_fall when quiet_diff=0 fall=1 from=$&lower
    let shift[index] = (event_rise - quiet_rise + event_fall - quiet_fall)/2
    let index = index + 1
  end

  * SAWTOOTH
  * The edge shift over the reference period after the zero-error event, less
  * the ramp with which the loop would return it to zero, gives the phase
  * modulation at the reference frequency.
  let hit = shift[1] - shift[0]
  let start = first_event - half
  let cos_sum = 0
  let sin_sum = 0
  let count = floor((period_ref - ring_period)/half)
  let index = 1
  while index <= count
    meas tran event_rise when event_diff=0 cross=$&index from=$&start
    let lower = event_rise - quarter
    meas tran quiet_rise when quiet_diff=0 cross=1 from=$&lower
    let offset = event_rise - first_event
    let saw = event_rise - quiet_rise - hit*offset/period_ref
    let cos_sum = cos_sum + saw*cos(omega*offset)*half
    let sin_sum = sin_sum + saw*sin(omega*offset)*half
    let index = index + 1
  end
  let beta = 2*pi/ring_period*2*sqrt(cos_sum^2 + sin_sum^2)/period_ref
  let spur = 20*log10(beta/2)
  let ghz = 1e-9/ring_period
  let hit = 1e12*hit

  * RESET WIDTH
  let vhalf = $&supply/2
  meas tran up_rise when v(xevent.up)=$&vhalf rise=1 from=$&first_event
  meas tran up_fall when v(xevent.up)=$&vhalf fall=1 from=$&first_event
  meas tran dn_rise when v(xevent.dn)=$&vhalf rise=1 from=$&first_event
  meas tran dn_fall when v(xevent.dn)=$&vhalf fall=1 from=$&first_event

  if $vint_end = 0.45
    set hit_high = "$&hit"
    set spur_high = "$&spur"
    set ghz_high = "$&ghz"
    set vring_high = "$&vring_mean"
    let offset_mv = 1e3*dummy_offset
    set dummy_high = "$&offset_mv"
  else
    set hit_low = "$&hit"
    set spur_low = "$&spur"
    set ghz_low = "$&ghz"
    set vring_low = "$&vring_mean"
    let offset_mv = 1e3*dummy_offset
    set dummy_low = "$&offset_mv"
    let up20 = 1e12*(shift[2] - shift[1])
    let dn20 = 1e12*(shift[3] - shift[2])
    let before = 1e12*shift[0]
    let reset_width = 1e12*(up_fall - up_rise + dn_fall - dn_rise)/2
    let dn_late = 1e12*(dn_fall - up_fall)
  end
end

let hit_low = $hit_low
let hit_high = $hit_high
let phase_hit = hit_low
if abs(hit_high) > abs(hit_low)
  let phase_hit = hit_high
end
let phase_hit_abs = abs(phase_hit)
let fraction_20 = (dn20 - up20)/40
let ratio_20 = -up20/dn20

echo "phase_hit_ps = $&phase_hit"
echo "phase_hit_abs_ps = $&phase_hit_abs"
echo "phase_hit_low_ps = $hit_low"
echo "phase_hit_high_ps = $hit_high"
echo "phase_up20_ps = $&up20"
echo "phase_dn20_ps = $&dn20"
echo "gain_fraction_20 = $&fraction_20"
echo "up_dn_ratio_20 = $&ratio_20"
echo "reset_width_ps = $&reset_width"
echo "dn_late_ps = $&dn_late"
echo "shift_before_ps = $&before"
echo "ring_low_ghz = $ghz_low"
echo "ring_high_ghz = $ghz_high"
echo "vring_low_v = $vring_low"
echo "vring_high_v = $vring_high"
echo "dummy_offset_low_mv = $dummy_low"
echo "dummy_offset_high_mv = $dummy_high"
echo "ring_spur_low_dbc = $spur_low"
echo "ring_spur_high_dbc = $spur_high"

* CPU TIME
* The shell execs cat, so the parent of cat is ngspice itself.
set self_stat = ( `exec cat /proc/self/stat` )
set ngspice_stat = ( `cat /proc/$self_stat[4]/stat` )
let cpu = ($ngspice_stat[14] + $ngspice_stat[15])/100
echo "phase_hit_cpu_s = $&cpu"
.endc
.end

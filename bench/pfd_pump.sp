pfd_pump: detector and both pumps with real-edge inputs
.include ../cells/pfd.sp
.include ../cells/pump_int.sp
.include ../cells/pump_prop.sp
.include ../cells/bias.sp
.include ../cells/ring.sp

* MEASUREMENT CONSTANTS
.csparam cint = {4p*cap_scale}
.csparam supply = {vdd}
.csparam vhalf = {vdd/2}

vdd vdd 0 {vdd}

* BIAS AND RING
* The bias block reads its own copy of the held vint, so that its input current
* stays out of the integral charge. The ring is parked in band 16 with its taps
* loaded by two inverters each, as in the oscillator bench.
vbias_vint bias_vint 0 0.325
Xbias bias_vint low vtail nbias pbias vmid vdd 0 bias
Xring vtail vring high low low low low p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring
iinject 0 vring pwl(0 0 1p 0)

.subckt tapload in vdd vss
Nfirst_p mid in vdd vdd pmos_lvt l=20n nfin=2
Nfirst_n mid in vss vss nmos_lvt l=20n nfin=2
Nsecond_p out mid vdd vdd pmos_lvt l=20n nfin=2
Nsecond_n out mid vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends
Xload0 p0 vdd 0 tapload
Xload1 p1 vdd 0 tapload
Xload2 p2 vdd 0 tapload
Xload3 p3 vdd 0 tapload
Xload4 p4 vdd 0 tapload
Xload5 p5 vdd 0 tapload
Xload6 p6 vdd 0 tapload
Xload7 p7 vdd 0 tapload

* CODES
* code 8 on the integral pumps and the static proportional pump, code 11 on the
* proportional pump of the locked path as in the loop, hold low, proportional
* pump enabled, ring band 16
vhigh high 0 {vdd}
vlow low 0 0

* CLOCKS
* 312.5 MHz from 15 ps edges, each through a kit inverter. A short first pulse
* sets both flops into a known state, and the edge at 0.9 ns is the one measured.
* edge = 0 leaves that edge out for the quiet run.
.param edge = 1
vref_src ref_src 0 pwl(0 {vdd} 50p {vdd} 65p 0 400p 0 415p {vdd} 0.9n {vdd} 0.915n {vdd*(1-edge)} 2.5n {vdd*(1-edge)} 2.515n {vdd})
vfb_src fb_src 0 pwl(0 {vdd} 50p {vdd} 65p 0 400p 0 415p {vdd} 0.9n {vdd} 0.915n {vdd*(1-edge)} 2.5n {vdd*(1-edge)} 2.515n {vdd})
Xref_in 0 vdd ref_src ref INVx1_ASAP7_75t_R
Xfb_in 0 vdd fb_src fb INVx1_ASAP7_75t_R

* LOCKED PATH
* vint is held at mid range by a source, whose current is the integral charge.
* The 10 ohm in series keeps trapezoidal integration from ringing on Cint. The
* proportional current is read across 10 ohm in front of the ring.
Xpfd ref fb high up upb dn dnb sense_up sense_dn vdd 0 pfd
Xint up upb dn dnb nbias pbias high low low low low vmid vint vdd 0 pump_int
Xprop up upb dn dnb nbias pbias vtail high low high high high vring_pump vdd 0 pump_prop
Rvint vint vint_held 10
vvint vint_held 0 0.325
Rsense vring_pump vring 10

* SENSE TAP LOAD
* The lock detector's input: two pass gates on each tap, one of them on, into
* the first inverter of a steering path.
Nsense_up_on_n sense_up_mux vdd sense_up 0 nmos_lvt l=20n nfin=1
Nsense_up_on_p sense_up_mux 0 sense_up vdd pmos_lvt l=20n nfin=1
Nsense_up_off_n sense_up_idle 0 sense_up 0 nmos_lvt l=20n nfin=1
Nsense_up_off_p sense_up_idle vdd sense_up vdd pmos_lvt l=20n nfin=1
Nsense_up_inv_n sense_up_out sense_up_mux 0 0 nmos_lvt l=20n nfin=2
Nsense_up_inv_p sense_up_out sense_up_mux vdd vdd pmos_lvt l=20n nfin=2
Nsense_dn_on_n sense_dn_mux vdd sense_dn 0 nmos_lvt l=20n nfin=1
Nsense_dn_on_p sense_dn_mux 0 sense_dn vdd pmos_lvt l=20n nfin=1
Nsense_dn_off_n sense_dn_idle 0 sense_dn 0 nmos_lvt l=20n nfin=1
Nsense_dn_off_p sense_dn_idle vdd sense_dn vdd pmos_lvt l=20n nfin=1
Nsense_dn_inv_n sense_dn_out sense_dn_mux 0 0 nmos_lvt l=20n nfin=2
Nsense_dn_inv_p sense_dn_out sense_dn_mux vdd vdd pmos_lvt l=20n nfin=2
Cw_sense_up_mux sense_up_mux 0 {cwire}
Cw_sense_up_idle sense_up_idle 0 {cwire}
Cw_sense_up_out sense_up_out 0 {cwire}
Cw_sense_dn_mux sense_dn_mux 0 {cwire}
Cw_sense_dn_idle sense_dn_idle 0 {cwire}
Cw_sense_dn_out sense_dn_out 0 {cwire}

* STATIC PUMPS
* One pump of each kind with its inputs held. Both run up-only first. Then the
* integral pump runs down-only, and the proportional pump runs with both halves
* on, so its forced node takes the difference of the two currents. Down-only
* would leave 0.5 mA of idle up current with nowhere to go, and the operating
* point then takes twice as long.
vstatic_up static_up 0 {vdd}
vstatic_upb static_upb 0 0
vstatic_dn static_dn 0 0
vstatic_dnb static_dnb 0 {vdd}
vstatic_prop_up static_prop_up 0 {vdd}
vstatic_prop_upb static_prop_upb 0 0
Xint_static static_up static_upb static_dn static_dnb nbias pbias high low low low low vmid int_force vdd 0 pump_int
Xprop_static static_prop_up static_prop_upb static_dn static_dnb nbias pbias vtail high low low low high ring_force vdd 0 pump_prop
vint_force int_force 0 0.325
Ering_scale ring_scaled 0 int_force 0 0.8
vring_force ring_force ring_scaled 0.19

* START
* Ring nodes start near the middle of their swing with a small differential kick.
.ic v(Xring.n0)=0.23 v(Xring.n1)=0.2 v(Xring.n2)=0.2 v(Xring.n3)=0.2
+ v(Xring.n4)=0.17 v(Xring.n5)=0.2 v(Xring.n6)=0.2 v(Xring.n7)=0.2
.nodeset v(Xpfd.qn_ref)={vdd} v(Xpfd.qn_fb)={vdd} v(Xpfd.resetb)={vdd} v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}
+ v(Xbias.ncore)=0.245 v(Xbias.pcore)={vdd-0.35} v(vtail)={vdd-0.345} v(Xbias.amp)=0.2 v(nbias)=0.4 v(pbias)={vdd-0.446}
+ v(Xint.nref)=0.29 v(Xint.pref)={vdd-0.31} v(Xint.dummy)=0.325 v(Xint.tail)={vdd-0.24}
+ v(Xint.side_a)=0.18 v(Xint.side_b)=0.18 v(Xint.turn)={vdd-0.25}
+ v(Xprop.rep_n)=0.31 v(Xprop.pref)={vdd-0.26} v(Xprop.dummy)=0.38 v(Xprop.amp_out)={vdd-0.18} v(vring)=0.38

* The shunt gives the nodes of the idle halves a DC path. Without it the
* operating point does not converge at ff.
.options method=trap rshunt=1e10 klu

.control

* MATCH
* One sweep moves vint through 0.20, 0.325 and 0.45 V and vring through 0.35, 0.45 and 0.55 V.
dc vint_force 0.2 0.45 0.125
let int_up = i(vint_force)
let prop_up = i(vring_force)
alter vstatic_up dc = 0
alter vstatic_upb dc = $&supply
alter vstatic_dn dc = $&supply
alter vstatic_dnb dc = 0
dc vint_force 0.2 0.45 0.125
let int_dn = -i(vint_force)
let prop_dn = dc1.prop_up - i(vring_force)
let int_up = dc1.int_up
let prop_up = dc1.prop_up

let low_end = 200*abs(int_up[0] - int_dn[0])/(int_up[0] + int_dn[0])
let high_end = 200*abs(int_up[2] - int_dn[2])/(int_up[2] + int_dn[2])
let pump_match_pct = (low_end + high_end + abs(low_end - high_end))/2
let int_up_mid = int_up[1]
let int_dn_mid = int_dn[1]
set up_mid = "$&int_up_mid"
set dn_mid = "$&int_dn_mid"
let int_unit_ua = 1e6*(int_up[1] + int_dn[1])/16

set pump_match = "$&pump_match_pct"
set int_unit = "$&int_unit_ua"

* RING GAINS
* Two short runs, one with vint 12.5 mV up and one with 20 uA injected into
* vring, against the start of the pulse run. All three share the clocks and one
* ring period from 0.2 ns, before the measured edge, so the start-up of the ring
* cancels in the differences. The current steps in 1 ps after the start,
* because with it at DC the operating point took 3.5 times as many
* iterations.
foreach run 1 2
  reset
  alter vstatic_up dc = 0
  alter vstatic_upb dc = $&supply
  alter vstatic_dnb dc = $&supply
  if $run = 1
    alter vbias_vint dc = 0.3375
  else
    alter @iinject[pwl] = [ 0 0 1p 20e-6 ]
  end
  tran 1p 0.85n 0 3p
  let ring_diff = v(xring.n0) - v(xring.n4)
  meas tran first_cross when ring_diff=0 rise=1 from=0.2n
  meas tran last_cross when ring_diff=0 rise=2 from=0.2n
  let ring_freq = 1/(last_cross - first_cross)
  set freq$run = "$&ring_freq"
end

* QUIET RUN
* The pulse run again without the edge at 0.9 ns. Its ring crossings are the
* reference for the spur.
alterparam edge = 0
reset
alter vstatic_up dc = 0
alter vstatic_upb dc = $&supply
alter vstatic_dnb dc = $&supply
tran 1p 4.2n 0 2p
let window_start = 0.85n
* As many ring crossings as one reference period holds after the event.
let edges = floor(6.5n*$freq1)
let ring_diff = v(xring.n0) - v(xring.n4)
let quiet_edge = vector(edges)
let index = 0
while index < edges
  let count = index + 1
  meas tran crossing when ring_diff=0 cross=$&count from=$&window_start
  let quiet_edge[index] = crossing
  let index = index + 1
end

* PULSES
alterparam edge = 1
reset
alter vstatic_up dc = 0
alter vstatic_upb dc = $&supply
alter vstatic_dnb dc = $&supply
tran 1p 4.2n 0 2p
let ring_diff = v(xring.n0) - v(xring.n4)
meas tran first_cross when ring_diff=0 rise=1 from=0.2n
meas tran last_cross when ring_diff=0 rise=2 from=0.2n
let freq0 = 1/(last_cross - first_cross)
let kv = ($freq1 - freq0)/0.0125
let kf = ($freq2 - freq0)/20e-6
let ring_ghz = freq0/1e9
let kv_ghz_per_v = kv/1e9
let kf_ghz_per_ma = kf/1e12

meas tran up_rise when v(up)=$&vhalf rise=1 td=0.85n
meas tran up_fall when v(up)=$&vhalf fall=1 td=0.85n
meas tran dn_rise when v(dn)=$&vhalf rise=1 td=0.85n
meas tran dn_fall when v(dn)=$&vhalf fall=1 td=0.85n
let last_rise = (up_rise + dn_rise + abs(up_rise - dn_rise))/2
let first_fall = (up_fall + dn_fall - abs(up_fall - dn_fall))/2
let reset_width_ps = 1e12*(first_fall - last_rise)
meas tran qn_ref_fall when v(xpfd.qn_ref)=$&vhalf fall=1 td=0.85n
meas tran qn_fb_fall when v(xpfd.qn_fb)=$&vhalf fall=1 td=0.85n
meas tran resetb_fall when v(xpfd.resetb)=$&vhalf fall=1 td=0.85n
let last_set = (qn_ref_fall + qn_fb_fall + abs(qn_ref_fall - qn_fb_fall))/2
let reset_delay_ps = 1e12*(resetb_fall - last_set)

* STATIC OFFSET
* Skew counts positive when ref leads. Extra skew in either direction adds the
* current of the wider side, so the zero of the net charge follows from the
* charge at zero skew. The run ends 0.6 ns after the edge, once both pumps are
* back at idle. The idle leakage into vint is left out: it is under 2 nA, still
* settling at this point, and a 4 ns run at ff moved the offset by 0.2 ps with it.
meas tran int_idle avg i(vvint) from=0.82n to=0.9n
meas tran charge integ i(vvint) from=0.85n to=1.5n
let slope = $dn_mid
if charge < 0
  let slope = $up_mid
end
let static_offset_ps = -1e12*charge/slope

* SPUR
* The crossings of the pulse run against the quiet run give the ring's phase
* deviation over the reference period after the zero-error event at 0.9 ns.
* Less the ramp with which the loop returns it to zero, it is the sawtooth that
* the loop leaves every period. Its fundamental, plus the integral current's
* vint ripple across Cint through K_v, gives the phase modulation at the
* reference frequency. Phasors are taken against the event at 0.9 ns.
let period = 3.2n
let omega = 2*pi/period
let event = 0.9n
let window_start = 0.85n
let edges = floor(6.5n*$freq1)
* ngspice numbers dc and tran plots with one counter, so after dc1, dc2 and
* the two gain runs (tran2, tran3) the quiet run is tran4.
let quiet = tran4.quiet_edge
let half = 1/(2*freq0)
let shift = vector(edges)
let when = vector(edges)
let index = 0
while index < edges
  let count = index + 1
  meas tran crossing when ring_diff=0 cross=$&count from=$&window_start
  let shift[index] = crossing - quiet[index]
  let when[index] = crossing - event
  let index = index + 1
end
let hit = shift[edges - 1]
let saw = shift - hit*when/period
let inside = when ge 0
let ring_re = 2*mean(saw*cos(omega*when)*inside)*edges*half/period
let ring_im = -2*mean(saw*sin(omega*when)*inside)*edges*half/period

let ring_current = (v(vring_pump) - v(vring))/10
meas tran ring_idle avg ring_current from=0.82n to=0.9n
let ring_cos = (ring_current - ring_idle)*cos(omega*(time - event))
let ring_sin = (ring_current - ring_idle)*sin(omega*(time - event))
let int_cos = (i(vvint) - int_idle)*cos(omega*(time - event))
let int_sin = (i(vvint) - int_idle)*sin(omega*(time - event))
let window_end = event + period
meas tran ring_c integ ring_cos from=$&event to=$&window_end
meas tran ring_s integ ring_sin from=$&event to=$&window_end
meas tran int_c integ int_cos from=$&event to=$&window_end
meas tran int_s integ int_sin from=$&event to=$&window_end
let int_re = 2*int_c/period
let int_im = -2*int_s/period
let ripple_re = int_im/(omega*cint)
let ripple_im = -int_re/(omega*cint)
let int_shift_re = -kv*ripple_im/(omega*freq0)
let int_shift_im = kv*ripple_re/(omega*freq0)
let total_re = ring_re + int_shift_re
let total_im = ring_im + int_shift_im
let beta = 2*pi*freq0*sqrt(total_re^2 + total_im^2)
let ref_spur_dbc = 20*log10(beta/2)
let phase_hit_ps = 1e12*hit
let vint_ripple_uv = 1e6*sqrt(ripple_re^2 + ripple_im^2)
let ring_fund_ua = 1e6*2*sqrt(ring_c^2 + ring_s^2)/period

* PROPORTIONAL MATCH
* The level shift of the replica draws about 15 uA from vring at every code,
* which the up-only sweep counts against the up current. The idle current into
* vring before the event is that current, so it is added back. The both-on
* sweep cancels it by itself.
let prop_up = dc1.prop_up - ring_idle
let prop_dn = dc2.prop_dn
let low_end = 200*abs(prop_up[0] - prop_dn[0])/(prop_up[0] + prop_dn[0])
let high_end = 200*abs(prop_up[2] - prop_dn[2])/(prop_up[2] + prop_dn[2])
let prop_match_pct = (low_end + high_end + abs(low_end - high_end))/2
let prop_unit_ua = 1e6*(prop_up[1] + prop_dn[1])/16
let prop_up_droop_pct = 100*(1 - prop_up[2]/prop_up[1])

echo "pump_match_pct = $pump_match"
echo "prop_match_pct = $&prop_match_pct"
echo "reset_width_ps = $&reset_width_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "static_offset_ps = $&static_offset_ps"
echo "ref_spur_dbc = $&ref_spur_dbc"
echo "event_phase_ps = $&phase_hit_ps"
echo "int_unit_ua = $int_unit"
echo "prop_unit_ua = $&prop_unit_ua"
echo "prop_up_droop_pct = $&prop_up_droop_pct"
echo "vint_ripple_uv = $&vint_ripple_uv"
echo "ring_fund_ua = $&ring_fund_ua"
echo "ring_ghz = $&ring_ghz"
echo "kv_ghz_per_v = $&kv_ghz_per_v"
echo "kf_ghz_per_ma = $&kf_ghz_per_ma"

* CPU TIME
* The shell execs cat, so the parent of cat is ngspice itself.
set self_stat = ( `exec cat /proc/self/stat` )
set ngspice_stat = ( `cat /proc/$self_stat[4]/stat` )
let cpu = ($ngspice_stat[14] + $ngspice_stat[15])/100
echo "pfd_pump_cpu_s = $&cpu"
.endc
.end

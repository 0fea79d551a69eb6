pump_match: integral and proportional pumps held up, down and idle
.include ../cells/pump_int.sp
.include ../cells/pump_prop.sp
.include ../cells/bias.sp

.csparam supply = {vdd}

vdd vdd 0 {vdd}

* BIAS
vbias_vint bias_vint 0 0.325
Xbias bias_vint low vtail nbias pbias vmid vdd 0 bias

* CODES
* code 8 on both pumps, hold low, proportional pump enabled
vhigh high 0 {vdd}
vlow low 0 0

* PUMPS
* One pump of each kind with its inputs held. Both run up-only first. Then the
* integral pump runs down-only, and the proportional pump runs with both halves
* on, so its forced node takes the difference of the two currents. Down-only
* would leave 0.5 mA of idle up current with nowhere to go, and the operating
* point then takes twice as long. Last, both pumps idle, which gives the current
* that the replica's level shift draws from vring.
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

.nodeset v(Xbias.ncore)=0.245 v(Xbias.pcore)={vdd-0.35} v(vtail)={vdd-0.345} v(Xbias.amp)=0.2 v(nbias)=0.4 v(pbias)={vdd-0.446}

* The shunt gives the nodes of the idle halves a DC path. Without it the
* operating point does not converge at ff.
.options rshunt=1e10 klu

.control

* SWEEPS
* Each sweep moves vint through 0.20, 0.325 and 0.45 V and vring through 0.35, 0.45 and 0.55 V.
dc vint_force 0.2 0.45 0.125
let int_up = i(vint_force)
let prop_up = i(vring_force)

alter vstatic_up dc = 0
alter vstatic_upb dc = $&supply
alter vstatic_dn dc = $&supply
alter vstatic_dnb dc = 0
dc vint_force 0.2 0.45 0.125
let int_dn = -i(vint_force)
let prop_both = i(vring_force)

alter vstatic_dn dc = 0
alter vstatic_dnb dc = $&supply
alter vstatic_prop_up dc = 0
alter vstatic_prop_upb dc = $&supply
dc vint_force 0.2 0.45 0.125
let prop_idle = i(vring_force)

* INTEGRAL MATCH
let int_up = dc1.int_up
let int_dn = dc2.int_dn
let low_end = 200*abs(int_up[0] - int_dn[0])/(int_up[0] + int_dn[0])
let high_end = 200*abs(int_up[2] - int_dn[2])/(int_up[2] + int_dn[2])
let pump_match_pct = (low_end + high_end + abs(low_end - high_end))/2
let int_unit_ua = 1e6*(int_up[1] + int_dn[1])/16

* PROPORTIONAL MATCH
* The level shift of the replica draws about 15 uA from vring at every code,
* which the up-only sweep counts against the up current, so the idle sweep's
* current is taken off. The both-on sweep cancels it by itself.
let prop_up = dc1.prop_up - prop_idle
let prop_dn = dc1.prop_up - dc2.prop_both
let low_end = 200*abs(prop_up[0] - prop_dn[0])/(prop_up[0] + prop_dn[0])
let high_end = 200*abs(prop_up[2] - prop_dn[2])/(prop_up[2] + prop_dn[2])
let prop_match_pct = (low_end + high_end + abs(low_end - high_end))/2
let prop_unit_ua = 1e6*(prop_up[1] + prop_dn[1])/16
let prop_up_droop_pct = 100*(1 - prop_up[2]/prop_up[1])
let prop_idle_ua = -1e6*prop_idle[1]

echo "pump_match_pct = $&pump_match_pct"
echo "prop_match_pct = $&prop_match_pct"
echo "int_unit_ua = $&int_unit_ua"
echo "prop_unit_ua = $&prop_unit_ua"
echo "prop_up_droop_pct = $&prop_up_droop_pct"
echo "prop_idle_ua = $&prop_idle_ua"

* CPU TIME
* The shell execs cat, so the parent of cat is ngspice itself.
set self_stat = ( `exec cat /proc/self/stat` )
set ngspice_stat = ( `cat /proc/$self_stat[4]/stat` )
let cpu = ($ngspice_stat[14] + $ngspice_stat[15])/100
echo "pump_match_cpu_s = $&cpu"
.endc
.end

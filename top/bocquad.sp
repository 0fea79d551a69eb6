.subckt bocquad ref pd
+ band4 band3 band2 band1 band0
+ prop3 prop2 prop1 prop0 prop_en
+ int3 int2 int1 int0 hold
+ div3 div2 div1 div0 swallow rstb
+ trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ sel1 sel0 swap dac5 dac4 dac3 dac2 dac1 dac0 monitor_pd
+ lock_clear lock_pd
+ i ib q qb dec inside vlow vhigh vdd vss

* DETECTOR AND PUMPS
xpfd ref fb rstb up upb dn dnb sense_up sense_dn vdd vss pfd
xpump_prop up upb dn dnb nbias pbias vtail prop3 prop2 prop1 prop0 prop_en vring vdd vss pump_prop
xpump_int up upb dn dnb nbias pbias int3 int2 int1 int0 hold vmid vint vdd vss pump_int

* OSCILLATOR
xbias vint pd vtail nbias pbias vmid vdd vss bias
xring vtail vring band4 band3 band2 band1 band0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vdd vss ring

* DIVIDER
xprescaler tap2 mc prescaled vdd vss prescaler
xcounter prescaled div3 div2 div1 div0 swallow rstb mc fb vdd vss counter

* LOCK DETECTOR
xlock sense_up sense_dn vint ref lock_clear lock_pd inside vlow vhigh vdd vss lock_detect

* CLOCK OUTPUTS
xdcc_i tap1 tap5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 clock_i clock_ib vdd vss dcc
xdcc_q tap3 tap7 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 clock_q clock_qb vdd vss dcc
xbuffer_i clock_i i vdd vss quad_buffer
xbuffer_ib clock_ib ib vdd vss quad_buffer
xbuffer_q clock_q q vdd vss quad_buffer
xbuffer_qb clock_qb qb vdd vss quad_buffer

* MONITOR
xmonitor i ib q qb sel1 sel0 swap dac5 dac4 dac3 dac2 dac1 dac0 ref monitor_pd dec vdd vss monitor

* TAP DUMMIES
* The unused taps get the same gate load as a dcc or prescaler input, so all eight ring nodes stay equal.
Nmp_dummy0 dummy0 tap0 vdd vdd pmos_lvt l=20n nfin=2
Nmn_dummy0 dummy0 tap0 vss vss nmos_lvt l=20n nfin=2
Nmp_dummy4 dummy4 tap4 vdd vdd pmos_lvt l=20n nfin=2
Nmn_dummy4 dummy4 tap4 vss vss nmos_lvt l=20n nfin=2
Nmp_dummy6 dummy6 tap6 vdd vdd pmos_lvt l=20n nfin=2
Nmn_dummy6 dummy6 tap6 vss vss nmos_lvt l=20n nfin=2
Cw_dummy0 dummy0 vss {cwire}
Cw_dummy4 dummy4 vss {cwire}
Cw_dummy6 dummy6 vss {cwire}
.ends bocquad

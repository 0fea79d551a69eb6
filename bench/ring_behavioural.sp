* RING AND DIVIDER FITTED AT ONE CORNER

* The ring's tail and restorer header stay transistors, so the bias and the
* proportional pump see the same vtail and vring as on the cell. The core is a
* current draw and a capacitor at vring, and its frequency follows vring alone.
* lock_corner.py writes every parameter below from its fit runs.
.subckt ring_behavioural vtail vring phase fb vdd vss

* TAIL
Nmt1 t1 vtail vdd vdd pmos_lvt l=20n nfin=1152
Nmt2 t2 vtail t1 vdd pmos_lvt l=20n nfin=1152
Nmt3 vring vtail t2 vdd pmos_lvt l=20n nfin=1152
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_vring vring vss {cwire}

* RESTORER HEADER
* Its drain load draws the restorers' measured current at their measured supply.
Nmh vrest vtail vdd vdd pmos_lvt l=20n nfin=48
Crest vrest vss {100e-15*cap_scale}
Rrest vrest vss {rest_r}

* CORE LOAD
Bcore vring vss I = core_i0 + core_g*(v(vring,vss) - core_v0) + core_g2*(v(vring,vss) - core_v0)*(v(vring,vss) - core_v0)
Ccore vring vss {core_c}

* FREQUENCY AND PHASE
* freq is in GHz, and phase counts ring cycles at 1 V each. Integer phases are
* the rising crossings of tap2, which clocks the prescaler.
Bfreq freq vss V = 1e-9*(ring_f0 + ring_kr*(v(vring,vss) - core_v0) + ring_kr2*(v(vring,vss) - core_v0)*(v(vring,vss) - core_v0))
Bphase vss phase I = v(freq,vss)
Cphase phase vss 1n

* DIVIDER
* fb rises when the phase, taken back by the divider's delay, passes a
* multiple of div_n, with the 10 to 90 % edge of the transistor counter.
Bfb fb vss V = 0.5*v(vdd,vss)*(1 + tanh(2.197*div_n/(2*pi*ring_f0*div_edge)*sin(2*pi*(v(phase,vss) - div_delay*1e9*v(freq,vss))/div_n)))
.ends ring_behavioural

* LOCK DETECTOR INPUT LOAD

* The gates that lock_detect hangs on up, dn, vint and its clock, with their
* first nodes and wires. The rest of the detector does not load the loop.
.subckt lock_load up dn vint clk vdd vss
Nn_up_on up_mux vdd up vss nmos_lvt l=20n nfin=1
Np_up_on up_mux vss up vdd pmos_lvt l=20n nfin=1
Nn_up_off up_idle vss up vss nmos_lvt l=20n nfin=1
Np_up_off up_idle vdd up vdd pmos_lvt l=20n nfin=1
Nn_up_inv up_out up_mux vss vss nmos_lvt l=20n nfin=2
Np_up_inv up_out up_mux vdd vdd pmos_lvt l=20n nfin=2
Nn_dn_on dn_mux vdd dn vss nmos_lvt l=20n nfin=1
Np_dn_on dn_mux vss dn vdd pmos_lvt l=20n nfin=1
Nn_dn_off dn_idle vss dn vss nmos_lvt l=20n nfin=1
Np_dn_off dn_idle vdd dn vdd pmos_lvt l=20n nfin=1
Nn_dn_inv dn_out dn_mux vss vss nmos_lvt l=20n nfin=2
Np_dn_inv dn_out dn_mux vdd vdd pmos_lvt l=20n nfin=2
Nn_high_in high_x vint vss vss nmos_lvt l=20n nfin=2
Np_low_in low_x vint vdd vdd pmos_slvt l=20n nfin=2
Nn_clkb clkb clk vss vss nmos_lvt l=20n nfin=2
Np_clkb clkb clk vdd vdd pmos_lvt l=20n nfin=4
Nn_clkw clkw clk vss vss nmos_lvt l=20n nfin=2
Np_clkw clkw clk vdd vdd pmos_lvt l=20n nfin=4
Nn_monitor monitor_clkb clk vss vss nmos_lvt l=20n nfin=1
Np_monitor monitor_clkb clk vdd vdd pmos_lvt l=20n nfin=1
* The switch and comparator drains get resistors to a rail in place of the
* integrators and comparators behind them, so each has a DC path.
Rhigh vdd high_x 100k
Rlow low_x vss 100k
Cw_up_mux up_mux vss {cwire}
Cw_up_idle up_idle vss {cwire}
Cw_up_out up_out vss {cwire}
Cw_dn_mux dn_mux vss {cwire}
Cw_dn_idle dn_idle vss {cwire}
Cw_dn_out dn_out vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_clkw clkw vss {cwire}
Cw_monitor monitor_clkb vss {cwire}
.ends lock_load

* TAP DUMMY

* As the top's dummies on tap0, tap4 and tap6.
.subckt tap_dummy in vdd vss
Nmp out in vdd vdd pmos_lvt l=20n nfin=2
Nmn out in vss vss nmos_lvt l=20n nfin=2
Cw_out out vss {cwire}
.ends tap_dummy

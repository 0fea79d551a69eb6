* PARAMETERS

.param ring_f0 = 5e9                $ Hz at vint = ring_vint0 with no vring current
.param ring_vint0 = 0.35
.param ring_kv = 3e9                $ Hz/V at vint
.param ring_kf = 1.5e12             $ Hz/A through vring
.param ring_g = 5m                  $ ring conductance seen at vring
.param ring_vring0 = 0.45
.param ring_cvring = 6.4p           $ vring pole near 124 MHz
.param ring_frep = 50e6             $ replica loop pole
.param ring_edge = 15p

.param div_n = 16
.param div_edge = 15p

.param pfd_reset = 40p
.param pfd_edge = 15p

.param pump_prop_ip = 850u
.param pump_int_ii = 22u
.param pump_int_cint = 4p

* RING WITH ITS BIAS FOLDED IN

* Behavioural only. The transistor cell is split into ring and bias and has
* no phase port. The phase port carries the integrated ring phase in cycles
* (1 V per cycle) so that divider_model can divide it exactly.
.subckt ring_model vint vring p0 p1 p2 p3 p4 p5 p6 p7 phase vdd vss

* replica pole
Bbuffer vint_copy vss V = v(vint,vss)
Rrep vint_copy vrep 1k
Crep vrep vss {1/(6.283185307*ring_frep*1k)}

* vring load and pole
Bload vring vss I = ring_g*(v(vring,vss) - ring_vring0)
Cvring vring vss {ring_cvring}

* phase integrator
Bfreq vss phase I = ring_f0 + ring_kv*(v(vrep,vss) - ring_vint0) + ring_kf*ring_g*(v(vring,vss) - ring_vring0)
Cphase phase vss 1

* taps
* A tanh of the sine keeps the taps smooth, and its gain sets the 10 to 90 %
* edge to ring_edge at ring_f0. Only four taps are evaluated because the
* B-sources dominate the run time, and p4 to p7 are their complements.
Bsine sine vss V = sin(2*pi*v(phase,vss))
Bcosine cosine vss V = cos(2*pi*v(phase,vss))
Bp0 p0 vss V = 0.5*v(vdd,vss)*(1 + tanh(2.197/(2*pi*ring_f0*ring_edge)*v(sine,vss)))
Bp1 p1 vss V = 0.5*v(vdd,vss)*(1 + tanh(2.197/(2*pi*ring_f0*ring_edge)*0.70710678*(v(sine,vss) - v(cosine,vss))))
Bp2 p2 vss V = 0.5*v(vdd,vss)*(1 - tanh(2.197/(2*pi*ring_f0*ring_edge)*v(cosine,vss)))
Bp3 p3 vss V = 0.5*v(vdd,vss)*(1 - tanh(2.197/(2*pi*ring_f0*ring_edge)*0.70710678*(v(sine,vss) + v(cosine,vss))))
Ep4 p4 vss vdd p0 1
Ep5 p5 vss vdd p1 1
Ep6 p6 vss vdd p2 1
Ep7 p7 vss vdd p3 1

.ends ring_model

* DIVIDER

* Behavioural only. It reads the phase port of ring_model, not a ring tap,
* so it never drops or adds an edge. fb rises when the phase reaches a
* multiple of div_n cycles.
.subckt divider_model phase fb vdd vss
Bfb fb vss V = 0.5*v(vdd,vss)*(1 + tanh(2.197*div_n/(2*pi*ring_f0*div_edge)*sin(2*pi*v(phase,vss)/div_n)))
.ends divider_model

* PHASE-FREQUENCY DETECTOR

* Every XSPICE delay is set, because gates, flip-flops and bridges default
* to 1 ns. The input bridges switch at half of vdd and see a crossing only at
* the next time point, so the maximum step of a deck sets the error floor.
.subckt pfd_model ref fb up upb dn dnb vdd vss

* input levels
Bref_level ref_level 0 V = v(ref,vss)/v(vdd,vss)
Bfb_level fb_level 0 V = v(fb,vss)/v(vdd,vss)
Ainputs [ref_level fb_level] [ref_d fb_d] pfd_adc

* flip-flops and reset
Ahigh high_d pfd_high
Aup high_d ref_d null reset_d up_d upb_d pfd_flop
Adn high_d fb_d null reset_d dn_d dnb_d pfd_flop
Areset [up_d dn_d] reset_d pfd_and

* outputs
Aoutputs [up_d upb_d dn_d dnb_d] [up_level upb_level dn_level dnb_level] pfd_dac
Bup up vss V = v(up_level)*v(vdd,vss)
Bupb upb vss V = v(upb_level)*v(vdd,vss)
Bdn dn vss V = v(dn_level)*v(vdd,vss)
Bdnb dnb vss V = v(dnb_level)*v(vdd,vss)

.model pfd_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model pfd_high d_pullup(load=0)
.model pfd_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p data_load=0 clk_load=0 reset_load=0)
.model pfd_and d_and(rise_delay={pfd_reset} fall_delay=1p input_load=0)
.model pfd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0
+ t_rise={pfd_edge} t_fall={pfd_edge})

.ends pfd_model

* CHARGE PUMPS

.subckt pump_prop_model up dn vring vdd vss
Bprop vss vring I = pump_prop_ip*(v(up,vss) - v(dn,vss))/v(vdd,vss)
.ends pump_prop_model

.subckt pump_int_model up dn vint vdd vss
Bint vss vint I = pump_int_ii*(v(up,vss) - v(dn,vss))/v(vdd,vss)
Cint vint vss {pump_int_cint}
.ends pump_int_model

.subckt lock_compare inp inn clk q vdd vss

* STRONGARM
* q is high while inp was above inn at the last evaluation.
Nn_tail t clk vss vss nmos_lvt l=20n nfin=4
Nn_in1 x1 inp t vss nmos_slvt l=20n nfin=48   $ slvt at mid-supply, wide for a small offset
Nn_in2 x2 inn t vss nmos_slvt l=20n nfin=48
Nn_c1 a b x1 vss nmos_lvt l=20n nfin=2   $ 2-fin latch keeps its offset below the input pair's
Nn_c2 b a x2 vss nmos_lvt l=20n nfin=2
Np_c1 a b vdd vdd pmos_lvt l=20n nfin=2
Np_c2 b a vdd vdd pmos_lvt l=20n nfin=2
Np_r1 a clk vdd vdd pmos_lvt l=20n nfin=1
Np_r2 b clk vdd vdd pmos_lvt l=20n nfin=1
Np_r3 x1 clk vdd vdd pmos_lvt l=20n nfin=1
Np_r4 x2 clk vdd vdd pmos_lvt l=20n nfin=1

* OUTPUT LATCH
* The set-reset latch loads a and b unequally, depending on its state,
* which gave several mV of hysteresis. Inverters buffer both sides.
Nn_ia an a vss vss nmos_lvt l=20n nfin=1
Np_ia an a vdd vdd pmos_lvt l=20n nfin=1
Nn_ib bn b vss vss nmos_lvt l=20n nfin=1
Np_ib bn b vdd vdd pmos_lvt l=20n nfin=1
Np_l1 l1m bn vdd vdd pmos_lvt l=20n nfin=1
Np_l2 q qb l1m vdd pmos_lvt l=20n nfin=1
Nn_l1 q bn vss vss nmos_lvt l=20n nfin=1
Nn_l2 q qb vss vss nmos_lvt l=20n nfin=1
Np_l3 l2m an vdd vdd pmos_lvt l=20n nfin=1
Np_l4 qb q l2m vdd pmos_lvt l=20n nfin=1
Nn_l3 qb an vss vss nmos_lvt l=20n nfin=1
Nn_l4 qb q vss vss nmos_lvt l=20n nfin=1

* WIRE LOADS
Cw_t t vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_an an vss {cwire}
Cw_bn bn vss {cwire}
Cw_l1m l1m vss {cwire}
Cw_qb qb vss {cwire}
Cw_l2m l2m vss {cwire}
.ends

.subckt lock_reference pd ref_low ref_high vdd vss

* VINT REFERENCES
* The diode runs near 13 uA, where its voltage moves least over the corners.
* The divider sets ref_low at 0.51 of ref_high.
Np_vref_on vref_top pd vdd vdd pmos_lvt l=20n nfin=8
Rvref vref_top ref_high {17.5k*res_scale}
Nn_vref ref_high ref_high vss vss nmos_lvt l=20n nfin=1
Rdiv_top ref_high ref_low {195k*res_scale}
Rdiv_bottom ref_low vss {203k*res_scale}
Cref_high ref_high vss {100f*cap_scale}   $ absorbs kickback
Cref_low ref_low vss {100f*cap_scale}

* WIRE LOADS
Cw_vref_top vref_top vss {cwire}
Cw_ref_high ref_high vss {cwire}
Cw_ref_low ref_low vss {cwire}
.ends

.subckt lock_detect up dn vint clk clear pd inside vlow vhigh vdd vss

* INPUT INVERTERS
Nn_clear clearb clear vss vss nmos_lvt l=20n nfin=2
Np_clear clearb clear vdd vdd pmos_lvt l=20n nfin=2   $ five reset gates
Nn_pd pdb pd vss vss nmos_lvt l=20n nfin=1
Np_pd pdb pd vdd vdd pmos_lvt l=20n nfin=1

* CLOCKS
* clkb and clkd stop in power-down. clkw also stops during clear, because
* the window comparators then see exactly equal inputs, and such an
* evaluation makes ngspice lose convergence.
Nn_clkb_1 clkb clk vss vss nmos_lvt l=20n nfin=2
Nn_clkb_2 clkb pd vss vss nmos_lvt l=20n nfin=2
Np_clkb_1 clkb_m pd vdd vdd pmos_lvt l=20n nfin=4
Np_clkb_2 clkb clk clkb_m vdd pmos_lvt l=20n nfin=4   $ two comparators and three latches
Nn_clkd clkd clkb vss vss nmos_lvt l=20n nfin=1
Np_clkd clkd clkb vdd vdd pmos_lvt l=20n nfin=2
Nn_clkw_1 clkw clk vss vss nmos_lvt l=20n nfin=2
Nn_clkw_2 clkw pd vss vss nmos_lvt l=20n nfin=2
Nn_clkw_3 clkw clear vss vss nmos_lvt l=20n nfin=2
Np_clkw_1 clkw_m1 clear vdd vdd pmos_lvt l=20n nfin=4
Np_clkw_2 clkw_m2 pd clkw_m1 vdd pmos_lvt l=20n nfin=4
Np_clkw_3 clkw clk clkw_m2 vdd pmos_lvt l=20n nfin=4   $ two comparators

* CHOP PHASE
* phase toggles on every falling clk edge, away from the pulses, and clear
* holds it at 0. The first pulse after clear is integrated in phase 0.
Nn_tog_d1 tog_d phase vss vss nmos_lvt l=20n nfin=1   $ minimum-size toggle
Nn_tog_d2 tog_d clear vss vss nmos_lvt l=20n nfin=1
Np_tog_d1 tog_dm phase vdd vdd pmos_lvt l=20n nfin=1
Np_tog_d2 tog_d clear tog_dm vdd pmos_lvt l=20n nfin=1
Nn_tog_m_tg tog_m_in clkd tog_d vss nmos_lvt l=20n nfin=1
Np_tog_m_tg tog_m_in clkb tog_d vdd pmos_lvt l=20n nfin=1
Nn_tog_m_inv tog_m tog_m_in vss vss nmos_lvt l=20n nfin=1
Np_tog_m_inv tog_m tog_m_in vdd vdd pmos_lvt l=20n nfin=1
Nn_tog_m_fb1 tog_m_in tog_m tog_m_fn vss nmos_lvt l=20n nfin=1
Nn_tog_m_fb2 tog_m_fn clkb vss vss nmos_lvt l=20n nfin=1
Np_tog_m_fb1 tog_m_in tog_m tog_m_fp vdd pmos_lvt l=20n nfin=1
Np_tog_m_fb2 tog_m_fp clkd vdd vdd pmos_lvt l=20n nfin=1
Nn_tog_s_tg tog_s_in clkb tog_m vss nmos_lvt l=20n nfin=1
Np_tog_s_tg tog_s_in clkd tog_m vdd pmos_lvt l=20n nfin=1
Nn_tog_s_inv phase tog_s_in vss vss nmos_lvt l=20n nfin=1
Np_tog_s_inv phase tog_s_in vdd vdd pmos_lvt l=20n nfin=1
Nn_tog_s_fb1 tog_s_in phase tog_s_fn vss nmos_lvt l=20n nfin=1
Nn_tog_s_fb2 tog_s_fn clkd vss vss nmos_lvt l=20n nfin=1
Np_tog_s_fb1 tog_s_in phase tog_s_fp vdd pmos_lvt l=20n nfin=1
Np_tog_s_fb2 tog_s_fp clkb vdd vdd pmos_lvt l=20n nfin=1
Nn_phb phb phase vss vss nmos_lvt l=20n nfin=2   $ eight pass gates a line
Np_phb phb phase vdd vdd pmos_lvt l=20n nfin=2
Nn_ph ph phb vss vss nmos_lvt l=20n nfin=2
Np_ph ph phb vdd vdd pmos_lvt l=20n nfin=2

* INPUT MULTIPLEXER
* steer_a carries up in phase 0 and dn in phase 1, steer_b the other one.
* These pass gates are the only part of the pulse path that is not chopped,
* so they are small and drive one inverter each.
Nn_mux_a_up steer_a phb up vss nmos_lvt l=20n nfin=1
Np_mux_a_up steer_a ph up vdd pmos_lvt l=20n nfin=1
Nn_mux_a_dn steer_a ph dn vss nmos_lvt l=20n nfin=1
Np_mux_a_dn steer_a phb dn vdd pmos_lvt l=20n nfin=1
Nn_mux_b_dn steer_b phb dn vss nmos_lvt l=20n nfin=1
Np_mux_b_dn steer_b ph dn vdd pmos_lvt l=20n nfin=1
Nn_mux_b_up steer_b ph up vss nmos_lvt l=20n nfin=1
Np_mux_b_up steer_b phb up vdd pmos_lvt l=20n nfin=1

* STEERING DRIVERS
* on_* is high during a pulse and off_* low. Each line drives two switch gates.
Nn_off_a off_a steer_a vss vss nmos_lvt l=20n nfin=2
Np_off_a off_a steer_a vdd vdd pmos_lvt l=20n nfin=2
Nn_on_a on_a off_a vss vss nmos_lvt l=20n nfin=2
Np_on_a on_a off_a vdd vdd pmos_lvt l=20n nfin=2
Nn_off_b off_b steer_b vss vss nmos_lvt l=20n nfin=2
Np_off_b off_b steer_b vdd vdd pmos_lvt l=20n nfin=2
Nn_on_b on_b off_b vss vss nmos_lvt l=20n nfin=2
Np_on_b on_b off_b vdd vdd pmos_lvt l=20n nfin=2

* UNIT BIAS
* Every current device is a stack of eight, for output resistance and for the
* matching of the 2-fin reference unit. pbias is mirrored from the nmos side,
* so sources and sinks track over the corners.
Np_bias_on bias_top pd vdd vdd pmos_lvt l=20n nfin=2
Rbias bias_top nbias {40k*res_scale}   $ about 4 uA
Nn_bias_1 n_bias_s1 nbias vss vss nmos_lvt l=20n nfin=7   $ a quarter of a unit
Nn_bias_2 n_bias_s2 nbias n_bias_s1 vss nmos_lvt l=20n nfin=7
Nn_bias_3 n_bias_s3 nbias n_bias_s2 vss nmos_lvt l=20n nfin=7
Nn_bias_4 n_bias_s4 nbias n_bias_s3 vss nmos_lvt l=20n nfin=7
Nn_bias_5 n_bias_s5 nbias n_bias_s4 vss nmos_lvt l=20n nfin=7
Nn_bias_6 n_bias_s6 nbias n_bias_s5 vss nmos_lvt l=20n nfin=7
Nn_bias_7 n_bias_s7 nbias n_bias_s6 vss nmos_lvt l=20n nfin=7
Nn_bias_8 nbias nbias n_bias_s7 vss nmos_lvt l=20n nfin=7
Nn_mirror_1 n_mirror_s1 nbias vss vss nmos_lvt l=20n nfin=7
Nn_mirror_2 n_mirror_s2 nbias n_mirror_s1 vss nmos_lvt l=20n nfin=7
Nn_mirror_3 n_mirror_s3 nbias n_mirror_s2 vss nmos_lvt l=20n nfin=7
Nn_mirror_4 n_mirror_s4 nbias n_mirror_s3 vss nmos_lvt l=20n nfin=7
Nn_mirror_5 n_mirror_s5 nbias n_mirror_s4 vss nmos_lvt l=20n nfin=7
Nn_mirror_6 n_mirror_s6 nbias n_mirror_s5 vss nmos_lvt l=20n nfin=7
Nn_mirror_7 n_mirror_s7 nbias n_mirror_s6 vss nmos_lvt l=20n nfin=7
Nn_mirror_8 pbias nbias n_mirror_s7 vss nmos_lvt l=20n nfin=7
Np_bias_1 p_bias_s1 pbias vdd vdd pmos_lvt l=20n nfin=7
Np_bias_2 p_bias_s2 pbias p_bias_s1 vdd pmos_lvt l=20n nfin=7
Np_bias_3 p_bias_s3 pbias p_bias_s2 vdd pmos_lvt l=20n nfin=7
Np_bias_4 p_bias_s4 pbias p_bias_s3 vdd pmos_lvt l=20n nfin=7
Np_bias_5 p_bias_s5 pbias p_bias_s4 vdd pmos_lvt l=20n nfin=7
Np_bias_6 p_bias_s6 pbias p_bias_s5 vdd pmos_lvt l=20n nfin=7
Np_bias_7 p_bias_s7 pbias p_bias_s6 vdd pmos_lvt l=20n nfin=7
Np_bias_8 pbias pbias p_bias_s7 vdd pmos_lvt l=20n nfin=7
Nn_bias_off nbias pd vss vss nmos_lvt l=20n nfin=1
Np_bias_off pbias pdb vdd vdd pmos_lvt l=20n nfin=1

* COMMON NODE
* Every integrating capacitor is reset to vcm during clear.
Np_vcm_on vcm_top pd vdd vdd pmos_lvt l=20n nfin=1
Rvcm_top vcm_top vcm {100k*res_scale}
Rvcm_bottom vcm vss {100k*res_scale}
Cvcm vcm vss {100f*cap_scale}

* REFERENCE WINDOW
* Three latches turn clear into one full clk period, from the first falling
* edge after clear to the next. Both ends come from falling edges, so the
* period does not depend on the clk duty cycle. clear must change while clk
* is high.
* minimum-size latches
Nn_hold_a_tg hold_a_in clkb clear vss nmos_lvt l=20n nfin=1
Np_hold_a_tg hold_a_in clkd clear vdd pmos_lvt l=20n nfin=1
Nn_hold_a_inv hold_a hold_a_in vss vss nmos_lvt l=20n nfin=1
Np_hold_a_inv hold_a hold_a_in vdd vdd pmos_lvt l=20n nfin=1
Nn_hold_a_fb1 hold_a_in hold_a hold_a_fn vss nmos_lvt l=20n nfin=1
Nn_hold_a_fb2 hold_a_fn clkd vss vss nmos_lvt l=20n nfin=1
Np_hold_a_fb1 hold_a_in hold_a hold_a_fp vdd pmos_lvt l=20n nfin=1
Np_hold_a_fb2 hold_a_fp clkb vdd vdd pmos_lvt l=20n nfin=1

Nn_hold_b_tg hold_b_in clkd hold_a vss nmos_lvt l=20n nfin=1
Np_hold_b_tg hold_b_in clkb hold_a vdd pmos_lvt l=20n nfin=1
Nn_hold_b_inv hold_b hold_b_in vss vss nmos_lvt l=20n nfin=1
Np_hold_b_inv hold_b hold_b_in vdd vdd pmos_lvt l=20n nfin=1
Nn_hold_b_fb1 hold_b_in hold_b hold_b_fn vss nmos_lvt l=20n nfin=1
Nn_hold_b_fb2 hold_b_fn clkb vss vss nmos_lvt l=20n nfin=1
Np_hold_b_fb1 hold_b_in hold_b hold_b_fp vdd pmos_lvt l=20n nfin=1
Np_hold_b_fb2 hold_b_fp clkd vdd vdd pmos_lvt l=20n nfin=1

Nn_hold_c_tg hold_c_in clkb hold_b vss nmos_lvt l=20n nfin=1
Np_hold_c_tg hold_c_in clkd hold_b vdd pmos_lvt l=20n nfin=1
Nn_hold_c_inv hold_c hold_c_in vss vss nmos_lvt l=20n nfin=1
Np_hold_c_inv hold_c hold_c_in vdd vdd pmos_lvt l=20n nfin=1
Nn_hold_c_fb1 hold_c_in hold_c hold_c_fn vss nmos_lvt l=20n nfin=1
Nn_hold_c_fb2 hold_c_fn clkd vss vss nmos_lvt l=20n nfin=1
Np_hold_c_fb1 hold_c_in hold_c hold_c_fp vdd pmos_lvt l=20n nfin=1
Np_hold_c_fb2 hold_c_fp clkb vdd vdd pmos_lvt l=20n nfin=1

Nn_ref_nand_1 ref_enb hold_a ref_nand_m vss nmos_lvt l=20n nfin=2
Nn_ref_nand_2 ref_nand_m hold_c_in vss vss nmos_lvt l=20n nfin=2
Np_ref_nand_1 ref_enb hold_a vdd vdd pmos_lvt l=20n nfin=1
Np_ref_nand_2 ref_enb hold_c_in vdd vdd pmos_lvt l=20n nfin=1
Nn_ref_inv ref_en ref_enb vss vss nmos_lvt l=20n nfin=1
Np_ref_inv ref_en ref_enb vdd vdd pmos_lvt l=20n nfin=1

* INTEGRATOR
* sig_p and sig_n start at vcm. A unit takes its pulse's charge from one
* capacitor and puts it into the other, so the common width moves only the
* common mode. Unit a sources into bus_x and sinks from bus_y, unit b the
* reverse, and the swap pass gates connect the buses to sig_p, sig_n in phase 0
* and to sig_n, sig_p in phase 1. Over a window each unit then carries up and
* dn equally often with opposite signs, so its mismatch cancels.
* Every node that the swap or the steering moves between the two capacitors
* leaks a little of their difference each cycle.
Nn_a_sink_1 n_a_sink_s1 nbias vss vss nmos_lvt l=20n nfin=28   $ a unit, 14 times the reference unit
Nn_a_sink_2 n_a_sink_s2 nbias n_a_sink_s1 vss nmos_lvt l=20n nfin=28
Nn_a_sink_3 n_a_sink_s3 nbias n_a_sink_s2 vss nmos_lvt l=20n nfin=28
Nn_a_sink_4 n_a_sink_s4 nbias n_a_sink_s3 vss nmos_lvt l=20n nfin=28
Nn_a_sink_5 n_a_sink_s5 nbias n_a_sink_s4 vss nmos_lvt l=20n nfin=28
Nn_a_sink_6 n_a_sink_s6 nbias n_a_sink_s5 vss nmos_lvt l=20n nfin=28
Nn_a_sink_7 n_a_sink_s7 nbias n_a_sink_s6 vss nmos_lvt l=20n nfin=28
Nn_a_sink_8 a_sink nbias n_a_sink_s7 vss nmos_lvt l=20n nfin=28
Nn_a_on bus_y on_a a_sink vss nmos_rvt l=20n nfin=2   $ steering pairs
Nn_a_off a_park off_a a_sink vss nmos_lvt l=20n nfin=2
Np_a_source_1 p_a_source_s1 pbias vdd vdd pmos_lvt l=20n nfin=36   $ 36 fins match the sinks at mid-supply, which holds the common mode
Np_a_source_2 p_a_source_s2 pbias p_a_source_s1 vdd pmos_lvt l=20n nfin=36
Np_a_source_3 p_a_source_s3 pbias p_a_source_s2 vdd pmos_lvt l=20n nfin=36
Np_a_source_4 p_a_source_s4 pbias p_a_source_s3 vdd pmos_lvt l=20n nfin=36
Np_a_source_5 p_a_source_s5 pbias p_a_source_s4 vdd pmos_lvt l=20n nfin=36
Np_a_source_6 p_a_source_s6 pbias p_a_source_s5 vdd pmos_lvt l=20n nfin=36
Np_a_source_7 p_a_source_s7 pbias p_a_source_s6 vdd pmos_lvt l=20n nfin=36
Np_a_source_8 a_source pbias p_a_source_s7 vdd pmos_lvt l=20n nfin=36
Np_a_on bus_x off_a a_source vdd pmos_rvt l=20n nfin=2
Np_a_off a_park on_a a_source vdd pmos_lvt l=20n nfin=2
Nn_b_sink_1 n_b_sink_s1 nbias vss vss nmos_lvt l=20n nfin=28
Nn_b_sink_2 n_b_sink_s2 nbias n_b_sink_s1 vss nmos_lvt l=20n nfin=28
Nn_b_sink_3 n_b_sink_s3 nbias n_b_sink_s2 vss nmos_lvt l=20n nfin=28
Nn_b_sink_4 n_b_sink_s4 nbias n_b_sink_s3 vss nmos_lvt l=20n nfin=28
Nn_b_sink_5 n_b_sink_s5 nbias n_b_sink_s4 vss nmos_lvt l=20n nfin=28
Nn_b_sink_6 n_b_sink_s6 nbias n_b_sink_s5 vss nmos_lvt l=20n nfin=28
Nn_b_sink_7 n_b_sink_s7 nbias n_b_sink_s6 vss nmos_lvt l=20n nfin=28
Nn_b_sink_8 b_sink nbias n_b_sink_s7 vss nmos_lvt l=20n nfin=28
Nn_b_on bus_x on_b b_sink vss nmos_rvt l=20n nfin=2
Nn_b_off b_park off_b b_sink vss nmos_lvt l=20n nfin=2
Np_b_source_1 p_b_source_s1 pbias vdd vdd pmos_lvt l=20n nfin=36
Np_b_source_2 p_b_source_s2 pbias p_b_source_s1 vdd pmos_lvt l=20n nfin=36
Np_b_source_3 p_b_source_s3 pbias p_b_source_s2 vdd pmos_lvt l=20n nfin=36
Np_b_source_4 p_b_source_s4 pbias p_b_source_s3 vdd pmos_lvt l=20n nfin=36
Np_b_source_5 p_b_source_s5 pbias p_b_source_s4 vdd pmos_lvt l=20n nfin=36
Np_b_source_6 p_b_source_s6 pbias p_b_source_s5 vdd pmos_lvt l=20n nfin=36
Np_b_source_7 p_b_source_s7 pbias p_b_source_s6 vdd pmos_lvt l=20n nfin=36
Np_b_source_8 b_source pbias p_b_source_s7 vdd pmos_lvt l=20n nfin=36
Np_b_on bus_y off_b b_source vdd pmos_rvt l=20n nfin=2
Np_b_off b_park on_b b_source vdd pmos_lvt l=20n nfin=2
Nn_swap_xp bus_x phb sig_p vss nmos_rvt l=20n nfin=1   $ in series with the units, so minimum size
Np_swap_xp bus_x ph sig_p vdd pmos_rvt l=20n nfin=1
Nn_swap_yn bus_y phb sig_n vss nmos_rvt l=20n nfin=1
Np_swap_yn bus_y ph sig_n vdd pmos_rvt l=20n nfin=1
Nn_swap_xn bus_x ph sig_n vss nmos_rvt l=20n nfin=1
Np_swap_xn bus_x phb sig_n vdd pmos_rvt l=20n nfin=1
Nn_swap_yp bus_y ph sig_p vss nmos_rvt l=20n nfin=1
Np_swap_yp bus_y phb sig_p vdd pmos_rvt l=20n nfin=1
Nn_sig_p_reset sig_p clear vcm vss nmos_rvt l=20n nfin=1
Np_sig_p_reset sig_p clearb vcm vdd pmos_rvt l=20n nfin=1
Nn_sig_n_reset sig_n clear vcm vss nmos_rvt l=20n nfin=1
Np_sig_n_reset sig_n clearb vcm vdd pmos_rvt l=20n nfin=1
Csig_p sig_p vss {80f*cap_scale}   $ large against the switched nodes, for a small leak
Csig_n sig_n vss {80f*cap_scale}


* REFERENCES
* Each comparator sees the signal pair through its own pair of floating
* capacitors, hi over sig_p and sig_n for the upper edge, lo for the lower one.
* One clk period of a reference unit moves hi_p below sig_p and hi_n above
* sig_n, and lo the opposite way, so hi_p - hi_n carries the signal less the
* reference and lo_p - lo_n the signal plus it, both at the signal pair's own
* common mode. The two units' charges on the signal pair cancel.
Nn_hi_sink_1 n_hi_sink_s1 nbias vss vss nmos_lvt l=20n nfin=1   $ a 28th of a unit, sets the window with the capacitor ratio
Nn_hi_sink_2 n_hi_sink_s2 nbias n_hi_sink_s1 vss nmos_lvt l=20n nfin=1
Nn_hi_sink_3 n_hi_sink_s3 nbias n_hi_sink_s2 vss nmos_lvt l=20n nfin=1
Nn_hi_sink_4 n_hi_sink_s4 nbias n_hi_sink_s3 vss nmos_lvt l=20n nfin=1
Nn_hi_sink_5 n_hi_sink_s5 nbias n_hi_sink_s4 vss nmos_lvt l=20n nfin=1
Nn_hi_sink_6 n_hi_sink_s6 nbias n_hi_sink_s5 vss nmos_lvt l=20n nfin=1
Nn_hi_sink_7 n_hi_sink_s7 nbias n_hi_sink_s6 vss nmos_lvt l=20n nfin=1
Nn_hi_sink_8 hi_sink nbias n_hi_sink_s7 vss nmos_lvt l=20n nfin=1
Nn_hi_on hi_p ref_en hi_sink vss nmos_rvt l=20n nfin=1
Nn_hi_off hi_park ref_enb hi_sink vss nmos_lvt l=20n nfin=1
Np_hi_source_1 p_hi_source_s1 pbias vdd vdd pmos_lvt l=20n nfin=1
Np_hi_source_2 p_hi_source_s2 pbias p_hi_source_s1 vdd pmos_lvt l=20n nfin=1
Np_hi_source_3 p_hi_source_s3 pbias p_hi_source_s2 vdd pmos_lvt l=20n nfin=1
Np_hi_source_4 p_hi_source_s4 pbias p_hi_source_s3 vdd pmos_lvt l=20n nfin=1
Np_hi_source_5 p_hi_source_s5 pbias p_hi_source_s4 vdd pmos_lvt l=20n nfin=1
Np_hi_source_6 p_hi_source_s6 pbias p_hi_source_s5 vdd pmos_lvt l=20n nfin=1
Np_hi_source_7 p_hi_source_s7 pbias p_hi_source_s6 vdd pmos_lvt l=20n nfin=1
Np_hi_source_8 hi_source pbias p_hi_source_s7 vdd pmos_lvt l=20n nfin=1
Np_hi_on hi_n ref_enb hi_source vdd pmos_rvt l=20n nfin=1
Np_hi_off hi_park ref_en hi_source vdd pmos_lvt l=20n nfin=1
Nn_lo_sink_1 n_lo_sink_s1 nbias vss vss nmos_lvt l=20n nfin=1
Nn_lo_sink_2 n_lo_sink_s2 nbias n_lo_sink_s1 vss nmos_lvt l=20n nfin=1
Nn_lo_sink_3 n_lo_sink_s3 nbias n_lo_sink_s2 vss nmos_lvt l=20n nfin=1
Nn_lo_sink_4 n_lo_sink_s4 nbias n_lo_sink_s3 vss nmos_lvt l=20n nfin=1
Nn_lo_sink_5 n_lo_sink_s5 nbias n_lo_sink_s4 vss nmos_lvt l=20n nfin=1
Nn_lo_sink_6 n_lo_sink_s6 nbias n_lo_sink_s5 vss nmos_lvt l=20n nfin=1
Nn_lo_sink_7 n_lo_sink_s7 nbias n_lo_sink_s6 vss nmos_lvt l=20n nfin=1
Nn_lo_sink_8 lo_sink nbias n_lo_sink_s7 vss nmos_lvt l=20n nfin=1
Nn_lo_on lo_n ref_en lo_sink vss nmos_rvt l=20n nfin=1
Nn_lo_off lo_park ref_enb lo_sink vss nmos_lvt l=20n nfin=1
Np_lo_source_1 p_lo_source_s1 pbias vdd vdd pmos_lvt l=20n nfin=1
Np_lo_source_2 p_lo_source_s2 pbias p_lo_source_s1 vdd pmos_lvt l=20n nfin=1
Np_lo_source_3 p_lo_source_s3 pbias p_lo_source_s2 vdd pmos_lvt l=20n nfin=1
Np_lo_source_4 p_lo_source_s4 pbias p_lo_source_s3 vdd pmos_lvt l=20n nfin=1
Np_lo_source_5 p_lo_source_s5 pbias p_lo_source_s4 vdd pmos_lvt l=20n nfin=1
Np_lo_source_6 p_lo_source_s6 pbias p_lo_source_s5 vdd pmos_lvt l=20n nfin=1
Np_lo_source_7 p_lo_source_s7 pbias p_lo_source_s6 vdd pmos_lvt l=20n nfin=1
Np_lo_source_8 lo_source pbias p_lo_source_s7 vdd pmos_lvt l=20n nfin=1
Np_lo_on lo_p ref_enb lo_source vdd pmos_rvt l=20n nfin=1
Np_lo_off lo_park ref_en lo_source vdd pmos_lvt l=20n nfin=1
Nn_hi_p_reset hi_p clear vcm vss nmos_rvt l=20n nfin=1
Np_hi_p_reset hi_p clearb vcm vdd pmos_rvt l=20n nfin=1
Nn_hi_n_reset hi_n clear vcm vss nmos_rvt l=20n nfin=1
Np_hi_n_reset hi_n clearb vcm vdd pmos_rvt l=20n nfin=1
Nn_lo_p_reset lo_p clear vcm vss nmos_rvt l=20n nfin=1
Np_lo_p_reset lo_p clearb vcm vdd pmos_rvt l=20n nfin=1
Nn_lo_n_reset lo_n clear vcm vss nmos_rvt l=20n nfin=1
Np_lo_n_reset lo_n clearb vcm vdd pmos_rvt l=20n nfin=1
Chi_p hi_p sig_p {280f*cap_scale}   $ sets the window with the unit ratio
Chi_n hi_n sig_n {280f*cap_scale}
Clo_p lo_p sig_p {280f*cap_scale}
Clo_n lo_n sig_n {280f*cap_scale}

* VINT REFERENCES
Xreference pd ref_low ref_high vdd vss lock_reference

* WINDOW COMPARATORS
* pos_q is high while the signal is below the upper edge, neg_q while it is
* above the lower one.
Xpos hi_n hi_p clkw pos_q vdd vss lock_compare
Xneg lo_p lo_n clkw neg_q vdd vss lock_compare
* HIGH COMPARATOR (high while vint is above ref_high)
Nn_high_tail high_t clkb vss vss nmos_lvt l=20n nfin=2
Nn_high_in1 high_x1 vint high_t vss nmos_lvt l=20n nfin=2
Nn_high_in2 high_x2 ref_high high_t vss nmos_lvt l=20n nfin=2
Nn_high_c1 high_a high_b high_x1 vss nmos_lvt l=20n nfin=1
Nn_high_c2 high_b high_a high_x2 vss nmos_lvt l=20n nfin=1
Np_high_c1 high_a high_b vdd vdd pmos_lvt l=20n nfin=1
Np_high_c2 high_b high_a vdd vdd pmos_lvt l=20n nfin=1
Np_high_r1 high_a clkb vdd vdd pmos_lvt l=20n nfin=1
Np_high_r2 high_b clkb vdd vdd pmos_lvt l=20n nfin=1
Np_high_r3 high_x1 clkb vdd vdd pmos_lvt l=20n nfin=1
Np_high_r4 high_x2 clkb vdd vdd pmos_lvt l=20n nfin=1
* buffers and set-reset latch
Nn_high_ia high_an high_a vss vss nmos_lvt l=20n nfin=1
Np_high_ia high_an high_a vdd vdd pmos_lvt l=20n nfin=1
Nn_high_ib high_bn high_b vss vss nmos_lvt l=20n nfin=1
Np_high_ib high_bn high_b vdd vdd pmos_lvt l=20n nfin=1
Np_high_l1 high_l1m high_bn vdd vdd pmos_lvt l=20n nfin=1
Np_high_l2 high_q high_qb high_l1m vdd pmos_lvt l=20n nfin=1
Nn_high_l1 high_q high_bn vss vss nmos_lvt l=20n nfin=1
Nn_high_l2 high_q high_qb vss vss nmos_lvt l=20n nfin=1
Np_high_l3 high_l2m high_an vdd vdd pmos_lvt l=20n nfin=1
Np_high_l4 high_qb high_q high_l2m vdd pmos_lvt l=20n nfin=1
Nn_high_l3 high_qb high_an vss vss nmos_lvt l=20n nfin=1
Nn_high_l4 high_qb high_q vss vss nmos_lvt l=20n nfin=1

* LOW COMPARATOR (high while vint is below ref_low)
* PMOS inputs, because the common mode sits near 0.22 V.
Np_low_tail low_t clkd vdd vdd pmos_slvt l=20n nfin=2
Np_low_in1 low_x1 vint low_t vdd pmos_slvt l=20n nfin=2
Np_low_in2 low_x2 ref_low low_t vdd pmos_slvt l=20n nfin=2
Np_low_c1 low_a low_b low_x1 vdd pmos_lvt l=20n nfin=1
Np_low_c2 low_b low_a low_x2 vdd pmos_lvt l=20n nfin=1
Nn_low_c1 low_a low_b vss vss nmos_lvt l=20n nfin=1
Nn_low_c2 low_b low_a vss vss nmos_lvt l=20n nfin=1
Nn_low_r1 low_a clkd vss vss nmos_lvt l=20n nfin=1
Nn_low_r2 low_b clkd vss vss nmos_lvt l=20n nfin=1
Nn_low_r3 low_x1 clkd vss vss nmos_lvt l=20n nfin=1
Nn_low_r4 low_x2 clkd vss vss nmos_lvt l=20n nfin=1
* buffers and set-reset latch
Nn_low_ia low_an low_a vss vss nmos_lvt l=20n nfin=1
Np_low_ia low_an low_a vdd vdd pmos_lvt l=20n nfin=1
Nn_low_ib low_bn low_b vss vss nmos_lvt l=20n nfin=1
Np_low_ib low_bn low_b vdd vdd pmos_lvt l=20n nfin=1
Nn_low_l1 low_q low_an low_l1m vss nmos_lvt l=20n nfin=1
Nn_low_l2 low_l1m low_qb vss vss nmos_lvt l=20n nfin=1
Np_low_l1 low_q low_an vdd vdd pmos_lvt l=20n nfin=1
Np_low_l2 low_q low_qb vdd vdd pmos_lvt l=20n nfin=1
Nn_low_l3 low_qb low_bn low_l2m vss nmos_lvt l=20n nfin=1
Nn_low_l4 low_l2m low_q vss vss nmos_lvt l=20n nfin=1
Np_low_l3 low_qb low_bn vdd vdd pmos_lvt l=20n nfin=1
Np_low_l4 low_qb low_q vdd vdd pmos_lvt l=20n nfin=1

* OUTPUTS
Nn_inside_1 inside_b pos_q inside_m vss nmos_lvt l=20n nfin=2
Nn_inside_2 inside_m neg_q vss vss nmos_lvt l=20n nfin=2
Np_inside_1 inside_b pos_q vdd vdd pmos_lvt l=20n nfin=1
Np_inside_2 inside_b neg_q vdd vdd pmos_lvt l=20n nfin=1
Nn_inside_3 inside inside_b vss vss nmos_lvt l=20n nfin=2
Np_inside_3 inside inside_b vdd vdd pmos_lvt l=20n nfin=2
Nn_vhigh vhigh high_qb vss vss nmos_lvt l=20n nfin=2
Np_vhigh vhigh high_qb vdd vdd pmos_lvt l=20n nfin=2
Nn_vlow vlow low_qb vss vss nmos_lvt l=20n nfin=2
Np_vlow vlow low_qb vdd vdd pmos_lvt l=20n nfin=2

* WIRE LOADS
Cw_clearb clearb vss {cwire}
Cw_pdb pdb vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_clkb_m clkb_m vss {cwire}
Cw_clkd clkd vss {cwire}
Cw_clkw clkw vss {cwire}
Cw_clkw_m1 clkw_m1 vss {cwire}
Cw_clkw_m2 clkw_m2 vss {cwire}
Cw_tog_d tog_d vss {cwire}
Cw_tog_dm tog_dm vss {cwire}
Cw_tog_m_in tog_m_in vss {cwire}
Cw_tog_m tog_m vss {cwire}
Cw_tog_m_fn tog_m_fn vss {cwire}
Cw_tog_m_fp tog_m_fp vss {cwire}
Cw_tog_s_in tog_s_in vss {cwire}
Cw_phase phase vss {cwire}
Cw_tog_s_fn tog_s_fn vss {cwire}
Cw_tog_s_fp tog_s_fp vss {cwire}
Cw_phb phb vss {cwire}
Cw_ph ph vss {cwire}
Cw_steer_a steer_a vss {cwire}
Cw_steer_b steer_b vss {cwire}
Cw_off_a off_a vss {cwire}
Cw_on_a on_a vss {cwire}
Cw_off_b off_b vss {cwire}
Cw_on_b on_b vss {cwire}
Cw_bias_top bias_top vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_n_bias_s1 n_bias_s1 vss {cwire}
Cw_n_bias_s2 n_bias_s2 vss {cwire}
Cw_n_bias_s3 n_bias_s3 vss {cwire}
Cw_n_bias_s4 n_bias_s4 vss {cwire}
Cw_n_bias_s5 n_bias_s5 vss {cwire}
Cw_n_bias_s6 n_bias_s6 vss {cwire}
Cw_n_bias_s7 n_bias_s7 vss {cwire}
Cw_n_mirror_s1 n_mirror_s1 vss {cwire}
Cw_n_mirror_s2 n_mirror_s2 vss {cwire}
Cw_n_mirror_s3 n_mirror_s3 vss {cwire}
Cw_n_mirror_s4 n_mirror_s4 vss {cwire}
Cw_n_mirror_s5 n_mirror_s5 vss {cwire}
Cw_n_mirror_s6 n_mirror_s6 vss {cwire}
Cw_n_mirror_s7 n_mirror_s7 vss {cwire}
Cw_p_bias_s1 p_bias_s1 vss {cwire}
Cw_p_bias_s2 p_bias_s2 vss {cwire}
Cw_p_bias_s3 p_bias_s3 vss {cwire}
Cw_p_bias_s4 p_bias_s4 vss {cwire}
Cw_p_bias_s5 p_bias_s5 vss {cwire}
Cw_p_bias_s6 p_bias_s6 vss {cwire}
Cw_p_bias_s7 p_bias_s7 vss {cwire}
Cw_vcm_top vcm_top vss {cwire}
Cw_vcm vcm vss {cwire}
Cw_hold_a_in hold_a_in vss {cwire}
Cw_hold_a hold_a vss {cwire}
Cw_hold_a_fn hold_a_fn vss {cwire}
Cw_hold_a_fp hold_a_fp vss {cwire}
Cw_hold_b_in hold_b_in vss {cwire}
Cw_hold_b hold_b vss {cwire}
Cw_hold_b_fn hold_b_fn vss {cwire}
Cw_hold_b_fp hold_b_fp vss {cwire}
Cw_hold_c_in hold_c_in vss {cwire}
Cw_hold_c hold_c vss {cwire}
Cw_hold_c_fn hold_c_fn vss {cwire}
Cw_hold_c_fp hold_c_fp vss {cwire}
Cw_ref_enb ref_enb vss {cwire}
Cw_ref_nand_m ref_nand_m vss {cwire}
Cw_ref_en ref_en vss {cwire}
Cw_n_a_sink_s1 n_a_sink_s1 vss {cwire}
Cw_n_a_sink_s2 n_a_sink_s2 vss {cwire}
Cw_n_a_sink_s3 n_a_sink_s3 vss {cwire}
Cw_n_a_sink_s4 n_a_sink_s4 vss {cwire}
Cw_n_a_sink_s5 n_a_sink_s5 vss {cwire}
Cw_n_a_sink_s6 n_a_sink_s6 vss {cwire}
Cw_n_a_sink_s7 n_a_sink_s7 vss {cwire}
Cw_p_a_source_s1 p_a_source_s1 vss {cwire}
Cw_p_a_source_s2 p_a_source_s2 vss {cwire}
Cw_p_a_source_s3 p_a_source_s3 vss {cwire}
Cw_p_a_source_s4 p_a_source_s4 vss {cwire}
Cw_p_a_source_s5 p_a_source_s5 vss {cwire}
Cw_p_a_source_s6 p_a_source_s6 vss {cwire}
Cw_p_a_source_s7 p_a_source_s7 vss {cwire}
Cw_a_sink a_sink vss {cwire}
Cw_a_source a_source vss {cwire}
Cw_a_park a_park vss {cwire}
Cw_n_b_sink_s1 n_b_sink_s1 vss {cwire}
Cw_n_b_sink_s2 n_b_sink_s2 vss {cwire}
Cw_n_b_sink_s3 n_b_sink_s3 vss {cwire}
Cw_n_b_sink_s4 n_b_sink_s4 vss {cwire}
Cw_n_b_sink_s5 n_b_sink_s5 vss {cwire}
Cw_n_b_sink_s6 n_b_sink_s6 vss {cwire}
Cw_n_b_sink_s7 n_b_sink_s7 vss {cwire}
Cw_p_b_source_s1 p_b_source_s1 vss {cwire}
Cw_p_b_source_s2 p_b_source_s2 vss {cwire}
Cw_p_b_source_s3 p_b_source_s3 vss {cwire}
Cw_p_b_source_s4 p_b_source_s4 vss {cwire}
Cw_p_b_source_s5 p_b_source_s5 vss {cwire}
Cw_p_b_source_s6 p_b_source_s6 vss {cwire}
Cw_p_b_source_s7 p_b_source_s7 vss {cwire}
Cw_b_sink b_sink vss {cwire}
Cw_b_source b_source vss {cwire}
Cw_b_park b_park vss {cwire}
Cw_bus_x bus_x vss {cwire}
Cw_bus_y bus_y vss {cwire}
Cw_sig_p sig_p vss {cwire}
Cw_sig_n sig_n vss {cwire}
Cw_n_hi_sink_s1 n_hi_sink_s1 vss {cwire}
Cw_n_hi_sink_s2 n_hi_sink_s2 vss {cwire}
Cw_n_hi_sink_s3 n_hi_sink_s3 vss {cwire}
Cw_n_hi_sink_s4 n_hi_sink_s4 vss {cwire}
Cw_n_hi_sink_s5 n_hi_sink_s5 vss {cwire}
Cw_n_hi_sink_s6 n_hi_sink_s6 vss {cwire}
Cw_n_hi_sink_s7 n_hi_sink_s7 vss {cwire}
Cw_p_hi_source_s1 p_hi_source_s1 vss {cwire}
Cw_p_hi_source_s2 p_hi_source_s2 vss {cwire}
Cw_p_hi_source_s3 p_hi_source_s3 vss {cwire}
Cw_p_hi_source_s4 p_hi_source_s4 vss {cwire}
Cw_p_hi_source_s5 p_hi_source_s5 vss {cwire}
Cw_p_hi_source_s6 p_hi_source_s6 vss {cwire}
Cw_p_hi_source_s7 p_hi_source_s7 vss {cwire}
Cw_hi_sink hi_sink vss {cwire}
Cw_hi_source hi_source vss {cwire}
Cw_hi_park hi_park vss {cwire}
Cw_hi_p hi_p vss {cwire}
Cw_hi_n hi_n vss {cwire}
Cw_n_lo_sink_s1 n_lo_sink_s1 vss {cwire}
Cw_n_lo_sink_s2 n_lo_sink_s2 vss {cwire}
Cw_n_lo_sink_s3 n_lo_sink_s3 vss {cwire}
Cw_n_lo_sink_s4 n_lo_sink_s4 vss {cwire}
Cw_n_lo_sink_s5 n_lo_sink_s5 vss {cwire}
Cw_n_lo_sink_s6 n_lo_sink_s6 vss {cwire}
Cw_n_lo_sink_s7 n_lo_sink_s7 vss {cwire}
Cw_p_lo_source_s1 p_lo_source_s1 vss {cwire}
Cw_p_lo_source_s2 p_lo_source_s2 vss {cwire}
Cw_p_lo_source_s3 p_lo_source_s3 vss {cwire}
Cw_p_lo_source_s4 p_lo_source_s4 vss {cwire}
Cw_p_lo_source_s5 p_lo_source_s5 vss {cwire}
Cw_p_lo_source_s6 p_lo_source_s6 vss {cwire}
Cw_p_lo_source_s7 p_lo_source_s7 vss {cwire}
Cw_lo_sink lo_sink vss {cwire}
Cw_lo_source lo_source vss {cwire}
Cw_lo_park lo_park vss {cwire}
Cw_lo_p lo_p vss {cwire}
Cw_lo_n lo_n vss {cwire}
Cw_pos_q pos_q vss {cwire}
Cw_neg_q neg_q vss {cwire}
Cw_high_t high_t vss {cwire}
Cw_high_x1 high_x1 vss {cwire}
Cw_high_x2 high_x2 vss {cwire}
Cw_high_a high_a vss {cwire}
Cw_high_b high_b vss {cwire}
Cw_high_an high_an vss {cwire}
Cw_high_bn high_bn vss {cwire}
Cw_high_l1m high_l1m vss {cwire}
Cw_high_q high_q vss {cwire}
Cw_high_qb high_qb vss {cwire}
Cw_high_l2m high_l2m vss {cwire}
Cw_low_t low_t vss {cwire}
Cw_low_x1 low_x1 vss {cwire}
Cw_low_x2 low_x2 vss {cwire}
Cw_low_a low_a vss {cwire}
Cw_low_b low_b vss {cwire}
Cw_low_an low_an vss {cwire}
Cw_low_bn low_bn vss {cwire}
Cw_low_l1m low_l1m vss {cwire}
Cw_low_q low_q vss {cwire}
Cw_low_qb low_qb vss {cwire}
Cw_low_l2m low_l2m vss {cwire}
Cw_inside_b inside_b vss {cwire}
Cw_inside_m inside_m vss {cwire}
Cw_inside inside vss {cwire}
Cw_vlow vlow vss {cwire}
Cw_vhigh vhigh vss {cwire}

.ends

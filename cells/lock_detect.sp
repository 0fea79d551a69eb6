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
* leaks a little of their difference each cycle, about 2 % at tt. The
* reference is kept on its own pair for that reason.
* Source and sink mismatch moves the common mode of sig_p and sig_n by tens of
* mV over a window. cm_sense follows it through the divider, and the
* reference pair hangs on cm_sense, so both comparator pairs see one common
* mode. With the reference pair on ground, the comparators were more than
* 16 mV off at tt.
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
Csig_p sig_p vss {40f*cap_scale}
Csig_n sig_n vss {40f*cap_scale}
Csense_p sig_p cm_sense {30f*cap_scale}   $ large against the reference pair's parasitics
Csense_n sig_n cm_sense {30f*cap_scale}
Nn_cm_sense_reset cm_sense clear vcm vss nmos_rvt l=20n nfin=1
Np_cm_sense_reset cm_sense clearb vcm vdd pmos_rvt l=20n nfin=1

* REFERENCE
* One clk period of the reference unit charges ref_p above ref_n. The window
* edge is where the integrated difference meets it.
Nn_ref_sink_1 n_ref_sink_s1 nbias vss vss nmos_lvt l=20n nfin=2
Nn_ref_sink_2 n_ref_sink_s2 nbias n_ref_sink_s1 vss nmos_lvt l=20n nfin=2
Nn_ref_sink_3 n_ref_sink_s3 nbias n_ref_sink_s2 vss nmos_lvt l=20n nfin=2
Nn_ref_sink_4 n_ref_sink_s4 nbias n_ref_sink_s3 vss nmos_lvt l=20n nfin=2
Nn_ref_sink_5 n_ref_sink_s5 nbias n_ref_sink_s4 vss nmos_lvt l=20n nfin=2
Nn_ref_sink_6 n_ref_sink_s6 nbias n_ref_sink_s5 vss nmos_lvt l=20n nfin=2
Nn_ref_sink_7 n_ref_sink_s7 nbias n_ref_sink_s6 vss nmos_lvt l=20n nfin=2
Nn_ref_sink_8 ref_sink nbias n_ref_sink_s7 vss nmos_lvt l=20n nfin=2
Nn_ref_on ref_n ref_en ref_sink vss nmos_rvt l=20n nfin=1
Nn_ref_off ref_park ref_enb ref_sink vss nmos_lvt l=20n nfin=1
Np_ref_source_1 p_ref_source_s1 pbias vdd vdd pmos_lvt l=20n nfin=2
Np_ref_source_2 p_ref_source_s2 pbias p_ref_source_s1 vdd pmos_lvt l=20n nfin=2
Np_ref_source_3 p_ref_source_s3 pbias p_ref_source_s2 vdd pmos_lvt l=20n nfin=2
Np_ref_source_4 p_ref_source_s4 pbias p_ref_source_s3 vdd pmos_lvt l=20n nfin=2
Np_ref_source_5 p_ref_source_s5 pbias p_ref_source_s4 vdd pmos_lvt l=20n nfin=2
Np_ref_source_6 p_ref_source_s6 pbias p_ref_source_s5 vdd pmos_lvt l=20n nfin=2
Np_ref_source_7 p_ref_source_s7 pbias p_ref_source_s6 vdd pmos_lvt l=20n nfin=2
Np_ref_source_8 ref_source pbias p_ref_source_s7 vdd pmos_lvt l=20n nfin=2
Np_ref_on ref_p ref_enb ref_source vdd pmos_rvt l=20n nfin=1
Np_ref_off ref_park ref_en ref_source vdd pmos_lvt l=20n nfin=1
Nn_ref_p_reset ref_p clear vcm vss nmos_rvt l=20n nfin=1
Np_ref_p_reset ref_p clearb vcm vdd pmos_rvt l=20n nfin=1
Nn_ref_n_reset ref_n clear vcm vss nmos_rvt l=20n nfin=1
Np_ref_n_reset ref_n clearb vcm vdd pmos_rvt l=20n nfin=1
Cref_p ref_p cm_sense {140f*cap_scale}   $ sets the window with the unit ratio
Cref_n ref_n cm_sense {140f*cap_scale}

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

* POSITIVE COMPARATOR (high while sig_p - sig_n is below ref_p - ref_n)
Nn_pos_tail pos_t clkw vss vss nmos_lvt l=20n nfin=4
Nn_pos_in1 pos_x1 sig_n pos_t vss nmos_slvt l=20n nfin=48   $ slvt at mid-supply, wide for a small offset
Nn_pos_in1r pos_x1 ref_p pos_t vss nmos_slvt l=20n nfin=48
Nn_pos_in2 pos_x2 sig_p pos_t vss nmos_slvt l=20n nfin=48
Nn_pos_in2r pos_x2 ref_n pos_t vss nmos_slvt l=20n nfin=48
Nn_pos_c1 pos_a pos_b pos_x1 vss nmos_lvt l=20n nfin=2   $ 2-fin latch keeps its offset below the input pairs'
Nn_pos_c2 pos_b pos_a pos_x2 vss nmos_lvt l=20n nfin=2
Np_pos_c1 pos_a pos_b vdd vdd pmos_lvt l=20n nfin=2
Np_pos_c2 pos_b pos_a vdd vdd pmos_lvt l=20n nfin=2
Np_pos_r1 pos_a clkw vdd vdd pmos_lvt l=20n nfin=1
Np_pos_r2 pos_b clkw vdd vdd pmos_lvt l=20n nfin=1
Np_pos_r3 pos_x1 clkw vdd vdd pmos_lvt l=20n nfin=1
Np_pos_r4 pos_x2 clkw vdd vdd pmos_lvt l=20n nfin=1
* The set-reset latch loads a and b unequally, depending on its state,
* which gave several mV of hysteresis. Inverters buffer both sides.
Nn_pos_ia pos_an pos_a vss vss nmos_lvt l=20n nfin=1
Np_pos_ia pos_an pos_a vdd vdd pmos_lvt l=20n nfin=1
Nn_pos_ib pos_bn pos_b vss vss nmos_lvt l=20n nfin=1
Np_pos_ib pos_bn pos_b vdd vdd pmos_lvt l=20n nfin=1
Np_pos_l1 pos_l1m pos_bn vdd vdd pmos_lvt l=20n nfin=1
Np_pos_l2 pos_q pos_qb pos_l1m vdd pmos_lvt l=20n nfin=1
Nn_pos_l1 pos_q pos_bn vss vss nmos_lvt l=20n nfin=1
Nn_pos_l2 pos_q pos_qb vss vss nmos_lvt l=20n nfin=1
Np_pos_l3 pos_l2m pos_an vdd vdd pmos_lvt l=20n nfin=1
Np_pos_l4 pos_qb pos_q pos_l2m vdd pmos_lvt l=20n nfin=1
Nn_pos_l3 pos_qb pos_an vss vss nmos_lvt l=20n nfin=1
Nn_pos_l4 pos_qb pos_q vss vss nmos_lvt l=20n nfin=1

* NEGATIVE COMPARATOR (high while sig_p - sig_n is above ref_n - ref_p)
Nn_neg_tail neg_t clkw vss vss nmos_lvt l=20n nfin=4
Nn_neg_in1 neg_x1 sig_p neg_t vss nmos_slvt l=20n nfin=48
Nn_neg_in1r neg_x1 ref_p neg_t vss nmos_slvt l=20n nfin=48
Nn_neg_in2 neg_x2 sig_n neg_t vss nmos_slvt l=20n nfin=48
Nn_neg_in2r neg_x2 ref_n neg_t vss nmos_slvt l=20n nfin=48
Nn_neg_c1 neg_a neg_b neg_x1 vss nmos_lvt l=20n nfin=2
Nn_neg_c2 neg_b neg_a neg_x2 vss nmos_lvt l=20n nfin=2
Np_neg_c1 neg_a neg_b vdd vdd pmos_lvt l=20n nfin=2
Np_neg_c2 neg_b neg_a vdd vdd pmos_lvt l=20n nfin=2
Np_neg_r1 neg_a clkw vdd vdd pmos_lvt l=20n nfin=1
Np_neg_r2 neg_b clkw vdd vdd pmos_lvt l=20n nfin=1
Np_neg_r3 neg_x1 clkw vdd vdd pmos_lvt l=20n nfin=1
Np_neg_r4 neg_x2 clkw vdd vdd pmos_lvt l=20n nfin=1
* The set-reset latch loads a and b unequally, depending on its state,
* which gave several mV of hysteresis. Inverters buffer both sides.
Nn_neg_ia neg_an neg_a vss vss nmos_lvt l=20n nfin=1
Np_neg_ia neg_an neg_a vdd vdd pmos_lvt l=20n nfin=1
Nn_neg_ib neg_bn neg_b vss vss nmos_lvt l=20n nfin=1
Np_neg_ib neg_bn neg_b vdd vdd pmos_lvt l=20n nfin=1
Np_neg_l1 neg_l1m neg_bn vdd vdd pmos_lvt l=20n nfin=1
Np_neg_l2 neg_q neg_qb neg_l1m vdd pmos_lvt l=20n nfin=1
Nn_neg_l1 neg_q neg_bn vss vss nmos_lvt l=20n nfin=1
Nn_neg_l2 neg_q neg_qb vss vss nmos_lvt l=20n nfin=1
Np_neg_l3 neg_l2m neg_an vdd vdd pmos_lvt l=20n nfin=1
Np_neg_l4 neg_qb neg_q neg_l2m vdd pmos_lvt l=20n nfin=1
Nn_neg_l3 neg_qb neg_an vss vss nmos_lvt l=20n nfin=1
Nn_neg_l4 neg_qb neg_q vss vss nmos_lvt l=20n nfin=1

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
Cw_cm_sense cm_sense vss {cwire}
Cw_n_ref_sink_s1 n_ref_sink_s1 vss {cwire}
Cw_n_ref_sink_s2 n_ref_sink_s2 vss {cwire}
Cw_n_ref_sink_s3 n_ref_sink_s3 vss {cwire}
Cw_n_ref_sink_s4 n_ref_sink_s4 vss {cwire}
Cw_n_ref_sink_s5 n_ref_sink_s5 vss {cwire}
Cw_n_ref_sink_s6 n_ref_sink_s6 vss {cwire}
Cw_n_ref_sink_s7 n_ref_sink_s7 vss {cwire}
Cw_p_ref_source_s1 p_ref_source_s1 vss {cwire}
Cw_p_ref_source_s2 p_ref_source_s2 vss {cwire}
Cw_p_ref_source_s3 p_ref_source_s3 vss {cwire}
Cw_p_ref_source_s4 p_ref_source_s4 vss {cwire}
Cw_p_ref_source_s5 p_ref_source_s5 vss {cwire}
Cw_p_ref_source_s6 p_ref_source_s6 vss {cwire}
Cw_p_ref_source_s7 p_ref_source_s7 vss {cwire}
Cw_ref_sink ref_sink vss {cwire}
Cw_ref_source ref_source vss {cwire}
Cw_ref_park ref_park vss {cwire}
Cw_ref_p ref_p vss {cwire}
Cw_ref_n ref_n vss {cwire}
Cw_vref_top vref_top vss {cwire}
Cw_ref_high ref_high vss {cwire}
Cw_ref_low ref_low vss {cwire}
Cw_pos_t pos_t vss {cwire}
Cw_pos_x1 pos_x1 vss {cwire}
Cw_pos_x2 pos_x2 vss {cwire}
Cw_pos_a pos_a vss {cwire}
Cw_pos_b pos_b vss {cwire}
Cw_pos_an pos_an vss {cwire}
Cw_pos_bn pos_bn vss {cwire}
Cw_pos_l1m pos_l1m vss {cwire}
Cw_pos_q pos_q vss {cwire}
Cw_pos_qb pos_qb vss {cwire}
Cw_pos_l2m pos_l2m vss {cwire}
Cw_neg_t neg_t vss {cwire}
Cw_neg_x1 neg_x1 vss {cwire}
Cw_neg_x2 neg_x2 vss {cwire}
Cw_neg_a neg_a vss {cwire}
Cw_neg_b neg_b vss {cwire}
Cw_neg_an neg_an vss {cwire}
Cw_neg_bn neg_bn vss {cwire}
Cw_neg_l1m neg_l1m vss {cwire}
Cw_neg_q neg_q vss {cwire}
Cw_neg_qb neg_qb vss {cwire}
Cw_neg_l2m neg_l2m vss {cwire}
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

.subckt lock_detect up dn vint clk clear pd inside vlow vhigh vdd vss

* INPUT INVERTERS
Nn_clear clearb clear vss vss nmos_lvt l=20n nfin=2
Np_clear clearb clear vdd vdd pmos_lvt l=20n nfin=2   $ four reset gates
Nn_upb upb up vss vss nmos_lvt l=20n nfin=1   $ light load on the detector
Np_upb upb up vdd vdd pmos_lvt l=20n nfin=1
Nn_dnb dnb dn vss vss nmos_lvt l=20n nfin=1
Np_dnb dnb dn vdd vdd pmos_lvt l=20n nfin=1

* CLOCKS
* clkb and clkd stop in power-down. clkw also stops during clear, because
* the window comparators then see exactly equal inputs at vdd, and such an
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

* PUMP BIAS
Np_bias_on bias_top pd vdd vdd pmos_lvt l=20n nfin=1
Rbias bias_top nbias {620k*res_scale}   $ about 0.7 uA
Nn_bias_1 nbias nbias bias_m vss nmos_lvt l=20n nfin=7   $ sets the sinks at 15/7 of its current
Nn_bias_2 bias_m nbias vss vss nmos_lvt l=20n nfin=7
Nn_bias_off nbias pd vss vss nmos_lvt l=20n nfin=1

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

* INTEGRATORS
* Each pulse only discharges its own capacitor through a steered NMOS sink,
* so up and dn meet identical devices and no systematic pump mismatch enters
* the difference. The sum_*_ref nodes also take the reference charge, 1/15
* of the sink current for one clk period, which sets the window.
* Random mismatch between the sinks is not cancelled. It multiplies the
* common pulse width of about 40 ps, so the sinks must be chopped or much
* larger before this cell can hold a 3.5 ps window in silicon.

* up
Nn_up_s1 tail_up nbias up_m vss nmos_lvt l=20n nfin=15   $ about 1.7 uA at tt, stacked for output resistance
Nn_up_s2 up_m nbias vss vss nmos_lvt l=20n nfin=15
Nn_up_sw sum_up up tail_up vss nmos_lvt l=20n nfin=1
Nn_up_dump vdd upb tail_up vss nmos_lvt l=20n nfin=1
Nn_up_rsw sum_up ref_en rtail_up vss nmos_lvt l=20n nfin=1   $ dummy, matches the injection of the reference switch
Nn_up_rdump vdd ref_enb rtail_up vss nmos_lvt l=20n nfin=1
Np_up_reset sum_up clearb vdd vdd pmos_rvt l=20n nfin=2   $ rvt, low leakage into the sum
Cup sum_up vss {30f*cap_scale}

* dn
Nn_dn_s1 tail_dn nbias dn_m vss nmos_lvt l=20n nfin=15
Nn_dn_s2 dn_m nbias vss vss nmos_lvt l=20n nfin=15
Nn_dn_sw sum_dn dn tail_dn vss nmos_lvt l=20n nfin=1
Nn_dn_dump vdd dnb tail_dn vss nmos_lvt l=20n nfin=1
Nn_dn_rsw sum_dn ref_en rtail_dn vss nmos_lvt l=20n nfin=1
Nn_dn_rdump vdd ref_enb rtail_dn vss nmos_lvt l=20n nfin=1
Np_dn_reset sum_dn clearb vdd vdd pmos_rvt l=20n nfin=2
Cdn sum_dn vss {30f*cap_scale}

* up with reference
Nn_upr_s1 tail_upr nbias upr_m vss nmos_lvt l=20n nfin=15
Nn_upr_s2 upr_m nbias vss vss nmos_lvt l=20n nfin=15
Nn_upr_sw sum_up_ref up tail_upr vss nmos_lvt l=20n nfin=1
Nn_upr_dump vdd upb tail_upr vss nmos_lvt l=20n nfin=1
Nn_upr_r1 rtail_upr nbias rupr_m vss nmos_lvt l=20n nfin=1   $ 1/15 of the sink
Nn_upr_r2 rupr_m nbias vss vss nmos_lvt l=20n nfin=1
Nn_upr_rsw sum_up_ref ref_en rtail_upr vss nmos_lvt l=20n nfin=1
Nn_upr_rdump vdd ref_enb rtail_upr vss nmos_lvt l=20n nfin=1
Np_upr_reset sum_up_ref clearb vdd vdd pmos_rvt l=20n nfin=2
Cupr sum_up_ref vss {30f*cap_scale}

* dn with reference
Nn_dnr_s1 tail_dnr nbias dnr_m vss nmos_lvt l=20n nfin=15
Nn_dnr_s2 dnr_m nbias vss vss nmos_lvt l=20n nfin=15
Nn_dnr_sw sum_dn_ref dn tail_dnr vss nmos_lvt l=20n nfin=1
Nn_dnr_dump vdd dnb tail_dnr vss nmos_lvt l=20n nfin=1
Nn_dnr_r1 rtail_dnr nbias rdnr_m vss nmos_lvt l=20n nfin=1
Nn_dnr_r2 rdnr_m nbias vss vss nmos_lvt l=20n nfin=1
Nn_dnr_rsw sum_dn_ref ref_en rtail_dnr vss nmos_lvt l=20n nfin=1
Nn_dnr_rdump vdd ref_enb rtail_dnr vss nmos_lvt l=20n nfin=1
Np_dnr_reset sum_dn_ref clearb vdd vdd pmos_rvt l=20n nfin=2
Cdnr sum_dn_ref vss {30f*cap_scale}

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

* POSITIVE COMPARATOR (high while sum_up is above sum_dn_ref)
Nn_pos_tail pos_t clkw vss vss nmos_lvt l=20n nfin=2
Nn_pos_in1 pos_x1 sum_up pos_t vss nmos_lvt l=20n nfin=2   $ input pair, small to limit kickback on the sums
Nn_pos_in2 pos_x2 sum_dn_ref pos_t vss nmos_lvt l=20n nfin=2
Nn_pos_c1 pos_a pos_b pos_x1 vss nmos_lvt l=20n nfin=1
Nn_pos_c2 pos_b pos_a pos_x2 vss nmos_lvt l=20n nfin=1
Np_pos_c1 pos_a pos_b vdd vdd pmos_lvt l=20n nfin=1
Np_pos_c2 pos_b pos_a vdd vdd pmos_lvt l=20n nfin=1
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

* NEGATIVE COMPARATOR (high while sum_dn is above sum_up_ref)
Nn_neg_tail neg_t clkw vss vss nmos_lvt l=20n nfin=2
Nn_neg_in1 neg_x1 sum_dn neg_t vss nmos_lvt l=20n nfin=2
Nn_neg_in2 neg_x2 sum_up_ref neg_t vss nmos_lvt l=20n nfin=2
Nn_neg_c1 neg_a neg_b neg_x1 vss nmos_lvt l=20n nfin=1
Nn_neg_c2 neg_b neg_a neg_x2 vss nmos_lvt l=20n nfin=1
Np_neg_c1 neg_a neg_b vdd vdd pmos_lvt l=20n nfin=1
Np_neg_c2 neg_b neg_a vdd vdd pmos_lvt l=20n nfin=1
Np_neg_r1 neg_a clkw vdd vdd pmos_lvt l=20n nfin=1
Np_neg_r2 neg_b clkw vdd vdd pmos_lvt l=20n nfin=1
Np_neg_r3 neg_x1 clkw vdd vdd pmos_lvt l=20n nfin=1
Np_neg_r4 neg_x2 clkw vdd vdd pmos_lvt l=20n nfin=1
* buffers and set-reset latch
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
Cw_upb upb vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_clkb_m clkb_m vss {cwire}
Cw_clkd clkd vss {cwire}
Cw_clkw clkw vss {cwire}
Cw_clkw_m1 clkw_m1 vss {cwire}
Cw_clkw_m2 clkw_m2 vss {cwire}
Cw_bias_top bias_top vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_bias_m bias_m vss {cwire}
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
Cw_tail_up tail_up vss {cwire}
Cw_up_m up_m vss {cwire}
Cw_sum_up sum_up vss {cwire}
Cw_rtail_up rtail_up vss {cwire}
Cw_tail_dn tail_dn vss {cwire}
Cw_dn_m dn_m vss {cwire}
Cw_sum_dn sum_dn vss {cwire}
Cw_rtail_dn rtail_dn vss {cwire}
Cw_tail_upr tail_upr vss {cwire}
Cw_upr_m upr_m vss {cwire}
Cw_sum_up_ref sum_up_ref vss {cwire}
Cw_rtail_upr rtail_upr vss {cwire}
Cw_rupr_m rupr_m vss {cwire}
Cw_tail_dnr tail_dnr vss {cwire}
Cw_dnr_m dnr_m vss {cwire}
Cw_sum_dn_ref sum_dn_ref vss {cwire}
Cw_rtail_dnr rtail_dnr vss {cwire}
Cw_rdnr_m rdnr_m vss {cwire}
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
Cw_low_q low_q vss {cwire}
Cw_low_l1m low_l1m vss {cwire}
Cw_low_qb low_qb vss {cwire}
Cw_low_l2m low_l2m vss {cwire}
Cw_inside_b inside_b vss {cwire}
Cw_inside_m inside_m vss {cwire}
Cw_inside inside vss {cwire}
Cw_vlow vlow vss {cwire}
Cw_vhigh vhigh vss {cwire}

.ends

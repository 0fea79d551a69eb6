.subckt pfd ref fb en up upb dn dnb sense_up sense_dn vdd vss

* INPUT BUFFERS
* Two balanced inverters regenerate each input, so both set stages see the same
* edge and the detector decides near the half-supply crossings at the pins. With
* the set stages on the pins, a slower fb edge read 0.8 to 1.2 ps later at the
* detector than at the pins, because their nmos trip well below half supply.
Nref_buffer1_n ref_b ref vss vss nmos_lvt l=20n nfin=2 $ 4 fins of load on each pin
Nref_buffer1_p ref_b ref vdd vdd pmos_lvt l=20n nfin=2
Nref_buffer2_n ref_in ref_b vss vss nmos_lvt l=20n nfin=2
Nref_buffer2_p ref_in ref_b vdd vdd pmos_lvt l=20n nfin=2
Nfb_buffer1_n fb_b fb vss vss nmos_lvt l=20n nfin=2
Nfb_buffer1_p fb_b fb vdd vdd pmos_lvt l=20n nfin=2
Nfb_buffer2_n fb_in fb_b vss vss nmos_lvt l=20n nfin=2
Nfb_buffer2_p fb_in fb_b vdd vdd pmos_lvt l=20n nfin=2

* SET STAGES
* Each side is a TSPC stage with its data tied high. x is armed (high) while the
* clock is low and reset is low. The rising clock edge pulls qn low through the
* nmos stack. reset discharges x, which lifts qn again and keeps it high until
* the clock has fallen and x is armed once more.
* The keeper holds qn high between edges, which also gives the idle state a
* unique operating point with ref and fb low.
* ref_in and fb_in each drive 3 fins. The stack at 2 fins sets qn against the 1-fin
* keeper, and the 1-fin reset devices add to the reset delay.
Nref_arm_p1 ref_top reset vdd vdd pmos_lvt l=20n nfin=1
Nref_arm_p2 ref_x ref_in ref_top vdd pmos_lvt l=20n nfin=1
Nref_arm_n ref_x reset vss vss nmos_lvt l=20n nfin=1
Nref_set_p qn_ref ref_x vdd vdd pmos_lvt l=20n nfin=1
Nref_set_n1 qn_ref ref_in ref_mid vss nmos_lvt l=20n nfin=2
Nref_set_n2 ref_mid ref_x vss vss nmos_lvt l=20n nfin=2
Nref_keep qn_ref sense_up vdd vdd pmos_lvt l=20n nfin=1

Nfb_arm_p1 fb_top reset vdd vdd pmos_lvt l=20n nfin=1
Nfb_arm_p2 fb_x fb_in fb_top vdd pmos_lvt l=20n nfin=1
Nfb_arm_n fb_x reset vss vss nmos_lvt l=20n nfin=1
Nfb_set_p qn_fb fb_x vdd vdd pmos_lvt l=20n nfin=1
Nfb_set_n1 qn_fb fb_in fb_mid vss nmos_lvt l=20n nfin=2
Nfb_set_n2 fb_mid fb_x vss vss nmos_lvt l=20n nfin=2
Nfb_keep qn_fb sense_dn vdd vdd pmos_lvt l=20n nfin=1

* RESET
* Both qn low raise reset_req, and up and dn overlap for about 33 ps at tt and
* 44 ps at ss. That still turns every switch fully on, and a shorter overlap
* leaves less of the pumps' residual mismatch in each event.
Nreq_p1 req_mid qn_ref vdd vdd pmos_lvt l=20n nfin=2
Nreq_p2 reset_req qn_fb req_mid vdd pmos_lvt l=20n nfin=2
Nreq_n1 reset_req qn_ref vss vss nmos_lvt l=20n nfin=1
Nreq_n2 reset_req qn_fb vss vss nmos_lvt l=20n nfin=1
Ndelay1_n delay1 reset_req vss vss nmos_lvt l=20n nfin=2 $ 2 fins on the asserting edges
Ndelay1_p delay1 reset_req vdd vdd pmos_lvt l=20n nfin=1
Ndelay2_n delay2 delay1 vss vss nmos_lvt l=20n nfin=1
Ndelay2_p delay2 delay1 vdd vdd pmos_lvt l=20n nfin=2
Nresetb_n resetb delay2 vss vss nmos_lvt l=20n nfin=2
Nresetb_p resetb delay2 vdd vdd pmos_lvt l=20n nfin=1

* CLEAR
* A low en holds both set stages in reset. The top drives it from the counter's
* release, so every closed-loop run starts from a cleared detector.
Nreset_p reset resetb vdd vdd pmos_lvt l=20n nfin=1 $ four 1-fin gates
Nreset_en_p reset en vdd vdd pmos_lvt l=20n nfin=1
Nreset_n1 reset resetb reset_n vss nmos_lvt l=20n nfin=2 $ 2 fins each for the two-high stack
Nreset_n2 reset_n en vss vss nmos_lvt l=20n nfin=2

* UP OUTPUTS
* The first inverters on each side are balanced and also leave the cell as the
* lock detector's sense taps, so the width difference of sense_up and sense_dn
* is the phase error. Taps of their own on qn_ref and qn_fb slowed the reset
* request past a 50 ps overlap at ss.
Nup_in_n sense_up qn_ref vss vss nmos_lvt l=20n nfin=2 $ light load on qn_ref
Nup_in_p sense_up qn_ref vdd vdd pmos_lvt l=20n nfin=2
* The pass gate stands in for one inverter delay on the true side, so up and upb
* leave through the same number of stages.
Nup_pass_n up_b vdd sense_up vss nmos_lvt l=20n nfin=4
Nup_pass_p up_b vss sense_up vdd pmos_lvt l=20n nfin=4
Nup_true_n up_c up_b vss vss nmos_lvt l=20n nfin=6
Nup_true_p up_c up_b vdd vdd pmos_lvt l=20n nfin=6
Nup_inverse1_n up_d sense_up vss vss nmos_lvt l=20n nfin=4
Nup_inverse1_p up_d sense_up vdd vdd pmos_lvt l=20n nfin=4
Nup_inverse2_n up_e up_d vss vss nmos_lvt l=20n nfin=6
Nup_inverse2_p up_e up_d vdd vdd pmos_lvt l=20n nfin=6
* weak cross-coupled pair pulls the crossings together
Nup_keep1_n up_e up_c vss vss nmos_lvt l=20n nfin=2
Nup_keep1_p up_e up_c vdd vdd pmos_lvt l=20n nfin=2
Nup_keep2_n up_c up_e vss vss nmos_lvt l=20n nfin=2
Nup_keep2_p up_c up_e vdd vdd pmos_lvt l=20n nfin=2
* Strong pull-downs and weak pull-ups put the up/upb crossing low, so each pmos
* switch pair in the pumps makes before it breaks and the source node never
* floats. The upb pull-up is a little stronger than the up one, which trims the
* static offset of the integral pump to about 1 ps.
Nup_drive_n up up_c vss vss nmos_lvt l=20n nfin=8 $ pump_int switches and pump_prop's first driver stage
Nup_drive_p up up_c vdd vdd pmos_lvt l=20n nfin=3
Nupb_drive_n upb up_e vss vss nmos_lvt l=20n nfin=8
Nupb_drive_p upb up_e vdd vdd pmos_lvt l=20n nfin=4

* DOWN OUTPUTS
* Same stages as the up side. The drivers are mirrored, so the dn/dnb crossing
* sits high for the nmos switch pairs.
Ndn_in_n sense_dn qn_fb vss vss nmos_lvt l=20n nfin=2
Ndn_in_p sense_dn qn_fb vdd vdd pmos_lvt l=20n nfin=2
Ndn_pass_n dn_b vdd sense_dn vss nmos_lvt l=20n nfin=4
Ndn_pass_p dn_b vss sense_dn vdd pmos_lvt l=20n nfin=4
Ndn_true_n dn_c dn_b vss vss nmos_lvt l=20n nfin=6
Ndn_true_p dn_c dn_b vdd vdd pmos_lvt l=20n nfin=6
Ndn_inverse1_n dn_d sense_dn vss vss nmos_lvt l=20n nfin=4
Ndn_inverse1_p dn_d sense_dn vdd vdd pmos_lvt l=20n nfin=4
Ndn_inverse2_n dn_e dn_d vss vss nmos_lvt l=20n nfin=6
Ndn_inverse2_p dn_e dn_d vdd vdd pmos_lvt l=20n nfin=6
Ndn_keep1_n dn_e dn_c vss vss nmos_lvt l=20n nfin=2
Ndn_keep1_p dn_e dn_c vdd vdd pmos_lvt l=20n nfin=2
Ndn_keep2_n dn_c dn_e vss vss nmos_lvt l=20n nfin=2
Ndn_keep2_p dn_c dn_e vdd vdd pmos_lvt l=20n nfin=2
Ndn_drive_n dn dn_c vss vss nmos_lvt l=20n nfin=3
Ndn_drive_p dn dn_c vdd vdd pmos_lvt l=20n nfin=8
Ndnb_drive_n dnb dn_e vss vss nmos_lvt l=20n nfin=3
Ndnb_drive_p dnb dn_e vdd vdd pmos_lvt l=20n nfin=8

* WIRE LOAD
Cw_ref_b ref_b vss {cwire}
Cw_ref_in ref_in vss {cwire}
Cw_fb_b fb_b vss {cwire}
Cw_fb_in fb_in vss {cwire}
Cw_ref_top ref_top vss {cwire}
Cw_ref_x ref_x vss {cwire}
Cw_ref_mid ref_mid vss {cwire}
Cw_qn_ref qn_ref vss {cwire}
Cw_fb_top fb_top vss {cwire}
Cw_fb_x fb_x vss {cwire}
Cw_fb_mid fb_mid vss {cwire}
Cw_qn_fb qn_fb vss {cwire}
Cw_req_mid req_mid vss {cwire}
Cw_reset_req reset_req vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_resetb resetb vss {cwire}
Cw_reset reset vss {cwire}
Cw_reset_n reset_n vss {cwire}
Cw_sense_up sense_up vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_up_c up_c vss {cwire}
Cw_up_d up_d vss {cwire}
Cw_up_e up_e vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_sense_dn sense_dn vss {cwire}
Cw_dn_b dn_b vss {cwire}
Cw_dn_c dn_c vss {cwire}
Cw_dn_d dn_d vss {cwire}
Cw_dn_e dn_e vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends

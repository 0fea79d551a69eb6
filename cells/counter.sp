.subckt counter in p3 p2 p1 p0 s rstb mc fb vdd vss

* Every flop is a positive-edge TSPC stage on in. Stage one (x) follows its
* gate function while in is low, stage two (y) precharges while in is low and
* evaluates on the rising edge, and the output holds x as sampled at that edge.

* RELEASE SYNCHRONISER
* release_n samples rstb and is set while rstb is low. run follows one edge
* later and is cleared by release_n, so rstb alone fixes both at DC.
* The rstb pull-downs have 2 fins. Their gate load keeps rstb under half supply
* when a uic start steps the supply at time zero.
Nrelease_x_p1 release_x_top in vdd vdd pmos_lvt l=20n nfin=1 $ no timing pressure
Nrelease_x_p2 release_x rstb release_x_top vdd pmos_lvt l=20n nfin=1
Nrelease_x_n release_x rstb vss vss nmos_lvt l=20n nfin=2
Nrelease_y_p release_y in vdd vdd pmos_lvt l=20n nfin=1
Nrelease_y_n1 release_y release_x release_y_mid vss nmos_lvt l=20n nfin=2
Nrelease_y_n2 release_y_mid in vss vss nmos_lvt l=20n nfin=2
Nrelease_keep release_y release_n vdd vdd pmos_lvt l=20n nfin=1
Nrelease_q_p release_n release_y vdd vdd pmos_lvt l=20n nfin=1
Nrelease_q_n1 release_n in release_q_mid vss nmos_lvt l=20n nfin=1
Nrelease_q_n2 release_q_mid release_y release_q_low vss nmos_lvt l=20n nfin=1
Nrelease_q_n3 release_q_low rstb vss vss nmos_lvt l=20n nfin=2
Nrelease_set release_n rstb vdd vdd pmos_lvt l=20n nfin=1

Nrun_x_p1 run_x_top release_n vdd vdd pmos_lvt l=20n nfin=1 $ no timing pressure
Nrun_x_p2 run_x in run_x_top vdd pmos_lvt l=20n nfin=1
Nrun_x_n run_x release_n vss vss nmos_lvt l=20n nfin=1
Nrun_y_p run_y in vdd vdd pmos_lvt l=20n nfin=1
Nrun_y_n1 run_y run_x run_y_mid vss nmos_lvt l=20n nfin=2
Nrun_y_n2 run_y_mid in vss vss nmos_lvt l=20n nfin=2
Nrun_keep run_y run vdd vdd pmos_lvt l=20n nfin=1
Nrun_q_p1 run_q_top release_n vdd vdd pmos_lvt l=20n nfin=1
Nrun_q_p2 run run_y run_q_top vdd pmos_lvt l=20n nfin=1
Nrun_q_n1 run in run_q_mid vss nmos_lvt l=20n nfin=1
Nrun_q_n2 run_q_mid run_y vss vss nmos_lvt l=20n nfin=1
Nrun_clear run release_n vss vss nmos_lvt l=20n nfin=1
Nrun_n_p run_n run vdd vdd pmos_lvt l=20n nfin=1 $ eight reset gates
Nrun_n_n run_n run vss vss nmos_lvt l=20n nfin=1

* START VALUE
* The count starts at 8 - P. preset1 is high for P = 5 or 6 and preset2_n is low
* for P = 5 only. Codes are static, so every device has 1 fin.
Npreset1_p1 preset1_top p3 vdd vdd pmos_lvt l=20n nfin=1
Npreset1_p2 preset1 p1 preset1_top vdd pmos_lvt l=20n nfin=1
Npreset1_p3 preset1 p0 preset1_top vdd pmos_lvt l=20n nfin=1
Npreset1_n1 preset1 p1 preset1_mid vss nmos_lvt l=20n nfin=1
Npreset1_n2 preset1_mid p0 vss vss nmos_lvt l=20n nfin=1
Npreset1_n3 preset1 p3 vss vss nmos_lvt l=20n nfin=1
Npreset2_p1 preset2_n preset1 vdd vdd pmos_lvt l=20n nfin=1
Npreset2_p2 preset2_n p0 vdd vdd pmos_lvt l=20n nfin=1
Npreset2_n1 preset2_n preset1 preset2_mid vss nmos_lvt l=20n nfin=1
Npreset2_n2 preset2_mid p0 vss vss nmos_lvt l=20n nfin=1

* JOHNSON COUNT
* j3 j2 j1 j0 step through 0000 0001 0011 0111 1111 1110 1100 1000 (states 0 to
* 7) and fb is j3, high for four input cycles. The bits are stored in
* alternating polarity (j0, j1_n, j2, j3_n), so each shift is one inverting
* stage one and the inverter to fb makes the twist. While load is high, stage
* one takes the start value instead.
* In each pull-down branch the code or count input sits next to x and load or
* load_n below it. An input that rises while x floats low in the evaluate phase
* then couples into the stack node rather than into x.
* The keeper holds y high while x floats low in the evaluate phase. Without it,
* coupling from load lifted x by 0.25 V, y drained within one 1 GHz input cycle
* and the count slipped.
* Sizes: 2 fins on the three-high pmos stacks, 1 fin on the other stage-one
* devices, 2 fins on the y pull-down so that it settles before any input moves,
* and 1 fin on the outputs, which carry three to five gates.

* j0 = load ? NOT p3 : NOT j3
Nj0_x_p1 j0_x_top load vdd vdd pmos_lvt l=20n nfin=2
Nj0_x_p2 j0_x_top p3 vdd vdd pmos_lvt l=20n nfin=2
Nj0_x_p3 j0_x_mid load_n j0_x_top vdd pmos_lvt l=20n nfin=2
Nj0_x_p4 j0_x_mid fb j0_x_top vdd pmos_lvt l=20n nfin=2
Nj0_x_p5 j0_x in j0_x_mid vdd pmos_lvt l=20n nfin=2
Nj0_x_n1 j0_x p3 j0_x_preset vss nmos_lvt l=20n nfin=1
Nj0_x_n2 j0_x_preset load vss vss nmos_lvt l=20n nfin=1
Nj0_x_n3 j0_x fb j0_x_shift vss nmos_lvt l=20n nfin=1
Nj0_x_n4 j0_x_shift load_n vss vss nmos_lvt l=20n nfin=1
Nj0_y_p j0_y in vdd vdd pmos_lvt l=20n nfin=1
Nj0_y_n1 j0_y j0_x j0_y_mid vss nmos_lvt l=20n nfin=2
Nj0_y_n2 j0_y_mid in vss vss nmos_lvt l=20n nfin=2
Nj0_keep j0_y j0 vdd vdd pmos_lvt l=20n nfin=1
Nj0_q_p1 j0_q_top run_n vdd vdd pmos_lvt l=20n nfin=1
Nj0_q_p2 j0 j0_y j0_q_top vdd pmos_lvt l=20n nfin=1
Nj0_q_n1 j0 in j0_q_mid vss nmos_lvt l=20n nfin=1
Nj0_q_n2 j0_q_mid j0_y vss vss nmos_lvt l=20n nfin=1
Nj0_clear j0 run_n vss vss nmos_lvt l=20n nfin=1

* j1_n = load ? NOT preset1 : NOT j0
Nj1_x_p1 j1_x_top load vdd vdd pmos_lvt l=20n nfin=2
Nj1_x_p2 j1_x_top preset1 vdd vdd pmos_lvt l=20n nfin=2
Nj1_x_p3 j1_x_mid load_n j1_x_top vdd pmos_lvt l=20n nfin=2
Nj1_x_p4 j1_x_mid j0 j1_x_top vdd pmos_lvt l=20n nfin=2
Nj1_x_p5 j1_x in j1_x_mid vdd pmos_lvt l=20n nfin=2
Nj1_x_n1 j1_x preset1 j1_x_preset vss nmos_lvt l=20n nfin=1
Nj1_x_n2 j1_x_preset load vss vss nmos_lvt l=20n nfin=1
Nj1_x_n3 j1_x j0 j1_x_shift vss nmos_lvt l=20n nfin=1
Nj1_x_n4 j1_x_shift load_n vss vss nmos_lvt l=20n nfin=1
Nj1_y_p j1_y in vdd vdd pmos_lvt l=20n nfin=1
Nj1_y_n1 j1_y j1_x j1_y_mid vss nmos_lvt l=20n nfin=2
Nj1_y_n2 j1_y_mid in vss vss nmos_lvt l=20n nfin=2
Nj1_keep j1_y j1_n vdd vdd pmos_lvt l=20n nfin=1
Nj1_q_p j1_n j1_y vdd vdd pmos_lvt l=20n nfin=1
Nj1_q_n1 j1_n in j1_q_mid vss nmos_lvt l=20n nfin=1
Nj1_q_n2 j1_q_mid j1_y j1_q_low vss nmos_lvt l=20n nfin=1
Nj1_q_n3 j1_q_low run vss vss nmos_lvt l=20n nfin=1
Nj1_set j1_n run vdd vdd pmos_lvt l=20n nfin=1

* j2 = load ? NOT preset2_n : NOT j1_n
Nj2_x_p1 j2_x_top load vdd vdd pmos_lvt l=20n nfin=2
Nj2_x_p2 j2_x_top preset2_n vdd vdd pmos_lvt l=20n nfin=2
Nj2_x_p3 j2_x_mid load_n j2_x_top vdd pmos_lvt l=20n nfin=2
Nj2_x_p4 j2_x_mid j1_n j2_x_top vdd pmos_lvt l=20n nfin=2
Nj2_x_p5 j2_x in j2_x_mid vdd pmos_lvt l=20n nfin=2
Nj2_x_n1 j2_x preset2_n j2_x_preset vss nmos_lvt l=20n nfin=1
Nj2_x_n2 j2_x_preset load vss vss nmos_lvt l=20n nfin=1
Nj2_x_n3 j2_x j1_n j2_x_shift vss nmos_lvt l=20n nfin=1
Nj2_x_n4 j2_x_shift load_n vss vss nmos_lvt l=20n nfin=1
Nj2_y_p j2_y in vdd vdd pmos_lvt l=20n nfin=1
Nj2_y_n1 j2_y j2_x j2_y_mid vss nmos_lvt l=20n nfin=2
Nj2_y_n2 j2_y_mid in vss vss nmos_lvt l=20n nfin=2
Nj2_keep j2_y j2 vdd vdd pmos_lvt l=20n nfin=1
Nj2_q_p1 j2_q_top run_n vdd vdd pmos_lvt l=20n nfin=1
Nj2_q_p2 j2 j2_y j2_q_top vdd pmos_lvt l=20n nfin=1
Nj2_q_n1 j2 in j2_q_mid vss nmos_lvt l=20n nfin=1
Nj2_q_n2 j2_q_mid j2_y vss vss nmos_lvt l=20n nfin=1
Nj2_clear j2 run_n vss vss nmos_lvt l=20n nfin=1

* j3_n = NOT (load_n AND j2)
Nj3_x_p1 j3_x_top load_n vdd vdd pmos_lvt l=20n nfin=1
Nj3_x_p2 j3_x_top j2 vdd vdd pmos_lvt l=20n nfin=1
Nj3_x_p3 j3_x in j3_x_top vdd pmos_lvt l=20n nfin=1
Nj3_x_n1 j3_x j2 j3_x_mid vss nmos_lvt l=20n nfin=1
Nj3_x_n2 j3_x_mid load_n vss vss nmos_lvt l=20n nfin=1
Nj3_y_p j3_y in vdd vdd pmos_lvt l=20n nfin=1
Nj3_y_n1 j3_y j3_x j3_y_mid vss nmos_lvt l=20n nfin=2
Nj3_y_n2 j3_y_mid in vss vss nmos_lvt l=20n nfin=2
Nj3_keep j3_y j3_n vdd vdd pmos_lvt l=20n nfin=1
Nj3_q_p j3_n j3_y vdd vdd pmos_lvt l=20n nfin=1
Nj3_q_n1 j3_n in j3_q_mid vss nmos_lvt l=20n nfin=1
Nj3_q_n2 j3_q_mid j3_y j3_q_low vss nmos_lvt l=20n nfin=1
Nj3_q_n3 j3_q_low run vss vss nmos_lvt l=20n nfin=1
Nj3_set j3_n run vdd vdd pmos_lvt l=20n nfin=1

* FB DRIVER
* Three inverters give fb a 7 ps edge at tt, near the reference's at the
* detector's pins, because the detector reads a slower edge later, by about
* 0.2 ps per ps of rise time.
Nfb_a_p fb_a j3_n vdd vdd pmos_lvt l=20n nfin=1 $ light load on j3_n
Nfb_a_n fb_a j3_n vss vss nmos_lvt l=20n nfin=1
Nfb_b_p fb_b fb_a vdd vdd pmos_lvt l=20n nfin=2
Nfb_b_n fb_b fb_a vss vss nmos_lvt l=20n nfin=2
Nfb_p fb fb_b vdd vdd pmos_lvt l=20n nfin=2 $ detector input and j0, 6 fins
Nfb_n fb fb_b vss vss nmos_lvt l=20n nfin=2

* LOAD
* load is high through state 7, so the start value is taken on the edge that
* leaves it. The run_n term holds load high for one edge after the release.
* The first fb edge then comes P - 2 input edges after the edge that samples
* rstb high.
Nload_x_p1 load_x_top run_n vdd vdd pmos_lvt l=20n nfin=2 $ three-high stack
Nload_x_p2 load_x_mid j2 load_x_top vdd pmos_lvt l=20n nfin=2
Nload_x_p3 load_x_mid j1_n load_x_top vdd pmos_lvt l=20n nfin=2
Nload_x_p4 load_x in load_x_mid vdd pmos_lvt l=20n nfin=2
Nload_x_n1 load_x j2 load_x_low vss nmos_lvt l=20n nfin=1
Nload_x_n2 load_x_low j1_n vss vss nmos_lvt l=20n nfin=1
Nload_x_n3 load_x run_n vss vss nmos_lvt l=20n nfin=1
Nload_y_p load_y in vdd vdd pmos_lvt l=20n nfin=1
Nload_y_n1 load_y load_x load_y_mid vss nmos_lvt l=20n nfin=2
Nload_y_n2 load_y_mid in vss vss nmos_lvt l=20n nfin=2
Nload_keep load_y load_n vdd vdd pmos_lvt l=20n nfin=1
Nload_q_p1 load_q_top run_n vdd vdd pmos_lvt l=20n nfin=1
Nload_q_p2 load_n load_y load_q_top vdd pmos_lvt l=20n nfin=1
Nload_q_n1 load_n in load_q_mid vss nmos_lvt l=20n nfin=1
Nload_q_n2 load_q_mid load_y vss vss nmos_lvt l=20n nfin=1
Nload_clear load_n run_n vss vss nmos_lvt l=20n nfin=1
Nload_p load load_n vdd vdd pmos_lvt l=20n nfin=1 $ six gates
Nload_n load load_n vss vss nmos_lvt l=20n nfin=1

* MODULUS CONTROL
* mc is high through state 7 when s is set. It leaves the flop through one
* inverter to keep the loop through the prescaler short.
Nmc_x_p1 mc_x_top s vdd vdd pmos_lvt l=20n nfin=1
Nmc_x_p2 mc_x_top j2 vdd vdd pmos_lvt l=20n nfin=1
Nmc_x_p3 mc_x_top j1_n vdd vdd pmos_lvt l=20n nfin=1
Nmc_x_p4 mc_x in mc_x_top vdd pmos_lvt l=20n nfin=1
Nmc_x_n1 mc_x s mc_x_mid1 vss nmos_lvt l=20n nfin=1
Nmc_x_n2 mc_x_mid1 j2 mc_x_mid2 vss nmos_lvt l=20n nfin=1
Nmc_x_n3 mc_x_mid2 j1_n vss vss nmos_lvt l=20n nfin=1
Nmc_y_p mc_y in vdd vdd pmos_lvt l=20n nfin=1
Nmc_y_n1 mc_y mc_x mc_y_mid vss nmos_lvt l=20n nfin=2
Nmc_y_n2 mc_y_mid in vss vss nmos_lvt l=20n nfin=2
Nmc_keep mc_y mc_n vdd vdd pmos_lvt l=20n nfin=1
Nmc_q_p mc_n mc_y vdd vdd pmos_lvt l=20n nfin=1
Nmc_q_n1 mc_n in mc_q_mid vss nmos_lvt l=20n nfin=1
Nmc_q_n2 mc_q_mid mc_y mc_q_low vss nmos_lvt l=20n nfin=1
Nmc_q_n3 mc_q_low run vss vss nmos_lvt l=20n nfin=1
Nmc_set mc_n run vdd vdd pmos_lvt l=20n nfin=1
Nmc_p mc mc_n vdd vdd pmos_lvt l=20n nfin=1 $ two prescaler gates, 4 fins
Nmc_n mc mc_n vss vss nmos_lvt l=20n nfin=1

* WIRE LOAD
Cw_release_x release_x vss {cwire}
Cw_release_x_top release_x_top vss {cwire}
Cw_release_y release_y vss {cwire}
Cw_release_y_mid release_y_mid vss {cwire}
Cw_release_q_mid release_q_mid vss {cwire}
Cw_release_q_low release_q_low vss {cwire}
Cw_release_n release_n vss {cwire}
Cw_run_x run_x vss {cwire}
Cw_run_x_top run_x_top vss {cwire}
Cw_run_y run_y vss {cwire}
Cw_run_y_mid run_y_mid vss {cwire}
Cw_run_q_top run_q_top vss {cwire}
Cw_run_q_mid run_q_mid vss {cwire}
Cw_run run vss {cwire}
Cw_run_n run_n vss {cwire}
Cw_preset1 preset1 vss {cwire}
Cw_preset1_top preset1_top vss {cwire}
Cw_preset1_mid preset1_mid vss {cwire}
Cw_preset2_n preset2_n vss {cwire}
Cw_preset2_mid preset2_mid vss {cwire}
Cw_j0_x j0_x vss {cwire}
Cw_j0_x_top j0_x_top vss {cwire}
Cw_j0_x_mid j0_x_mid vss {cwire}
Cw_j0_x_preset j0_x_preset vss {cwire}
Cw_j0_x_shift j0_x_shift vss {cwire}
Cw_j0_y j0_y vss {cwire}
Cw_j0_y_mid j0_y_mid vss {cwire}
Cw_j0_q_top j0_q_top vss {cwire}
Cw_j0_q_mid j0_q_mid vss {cwire}
Cw_j0 j0 vss {cwire}
Cw_j1_x j1_x vss {cwire}
Cw_j1_x_top j1_x_top vss {cwire}
Cw_j1_x_mid j1_x_mid vss {cwire}
Cw_j1_x_preset j1_x_preset vss {cwire}
Cw_j1_x_shift j1_x_shift vss {cwire}
Cw_j1_y j1_y vss {cwire}
Cw_j1_y_mid j1_y_mid vss {cwire}
Cw_j1_q_mid j1_q_mid vss {cwire}
Cw_j1_q_low j1_q_low vss {cwire}
Cw_j1_n j1_n vss {cwire}
Cw_j2_x j2_x vss {cwire}
Cw_j2_x_top j2_x_top vss {cwire}
Cw_j2_x_mid j2_x_mid vss {cwire}
Cw_j2_x_preset j2_x_preset vss {cwire}
Cw_j2_x_shift j2_x_shift vss {cwire}
Cw_j2_y j2_y vss {cwire}
Cw_j2_y_mid j2_y_mid vss {cwire}
Cw_j2_q_top j2_q_top vss {cwire}
Cw_j2_q_mid j2_q_mid vss {cwire}
Cw_j2 j2 vss {cwire}
Cw_j3_x j3_x vss {cwire}
Cw_j3_x_top j3_x_top vss {cwire}
Cw_j3_x_mid j3_x_mid vss {cwire}
Cw_j3_y j3_y vss {cwire}
Cw_j3_y_mid j3_y_mid vss {cwire}
Cw_j3_q_mid j3_q_mid vss {cwire}
Cw_j3_q_low j3_q_low vss {cwire}
Cw_j3_n j3_n vss {cwire}
Cw_fb_a fb_a vss {cwire}
Cw_fb_b fb_b vss {cwire}
Cw_fb fb vss {cwire}
Cw_load_x load_x vss {cwire}
Cw_load_x_top load_x_top vss {cwire}
Cw_load_x_mid load_x_mid vss {cwire}
Cw_load_x_low load_x_low vss {cwire}
Cw_load_y load_y vss {cwire}
Cw_load_y_mid load_y_mid vss {cwire}
Cw_load_q_top load_q_top vss {cwire}
Cw_load_q_mid load_q_mid vss {cwire}
Cw_load_n load_n vss {cwire}
Cw_load load vss {cwire}
Cw_mc_x mc_x vss {cwire}
Cw_mc_x_top mc_x_top vss {cwire}
Cw_mc_x_mid1 mc_x_mid1 vss {cwire}
Cw_mc_x_mid2 mc_x_mid2 vss {cwire}
Cw_mc_y mc_y vss {cwire}
Cw_mc_y_mid mc_y_mid vss {cwire}
Cw_mc_q_mid mc_q_mid vss {cwire}
Cw_mc_q_low mc_q_low vss {cwire}
Cw_mc_n mc_n vss {cwire}
Cw_mc mc vss {cwire}
.ends

.subckt counter in p3 p2 p1 p0 s rstb mc fb vdd vss

* RELEASE SYNCHRONISER
* rstb clears run at once, with no clock, and its release reaches run on the
* second in edge.
Xsync1 vss vdd in vdd rstb vdd rstb_n DFFASRHQNx1_ASAP7_75t_R $ x1, one gate load
Xsync2 vss vdd in rstb_n vdd rstb run DFFASRHQNx1_ASAP7_75t_R $ x1, three reset pins

* LOAD VALUE
* The count runs from 8 - P up to 7 and fb is its top bit. For P = 5 to 8 the
* start value needs only p1 and p0, so p3 and p2 are not connected.
Xload1 vss vdd p1 p0 load1 XOR2xp5_ASAP7_75t_R $ static decode

* STATE
* While run is low, tc is held high and fb low, so the first edge after the
* release loads the count whatever c1 and c0 hold.
Xtc vss vdd in eq6_n run vdd tc DFFASRHQNx1_ASAP7_75t_R $ x1, 286 ps cycle at 7 GHz
Xc0 vss vdd in d0 c0 DFFHQNx1_ASAP7_75t_R $ x1, 286 ps cycle at 7 GHz
Xc1 vss vdd in d1 c1 DFFHQNx1_ASAP7_75t_R $ x1, 286 ps cycle at 7 GHz
Xc2 vss vdd in d2 vdd run fb DFFASRHQNx1_ASAP7_75t_R $ x1, drives one detector clock pin

* NEXT STATE
Xtc_n vss vdd tc tc_n INVx1_ASAP7_75t_R $ three gate loads
Xc0_n vss vdd c0 c0_n INVx1_ASAP7_75t_R $ three gate loads
Xeq6 vss vdd fb c1 c0_n eq6_n NAND3xp33_ASAP7_75t_R $ smallest, one load
Xsum1 vss vdd c1 c0 sum1 XOR2xp5_ASAP7_75t_R $ smallest, one load
Xd0 vss vdd tc p0 c0_n tc_n d0 AOI22xp5_ASAP7_75t_R $ smallest, one load
Xd1 vss vdd tc load1 sum1 tc_n d1 AOI22xp5_ASAP7_75t_R $ smallest, one load
Xd2 vss vdd tc_n c1 c0 tc_n fb d2 AOI32xp33_ASAP7_75t_R $ smallest, one load

* MODULUS CONTROL
* mc is high in state 7 when s is set. It comes straight from a flop to keep
* the loop through the prescaler short.
Xmc_n vss vdd c0_n c1 fb s mc_n NAND4xp25_ASAP7_75t_R $ smallest, one load
Xmc vss vdd in mc_n vdd run mc DFFASRHQNx1_ASAP7_75t_R $ x1, two gate loads

* WIRE LOAD
Cw_rstb_n rstb_n vss {cwire}
Cw_run run vss {cwire}
Cw_load1 load1 vss {cwire}
Cw_tc tc vss {cwire}
Cw_tc_n tc_n vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c0_n c0_n vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_eq6_n eq6_n vss {cwire}
Cw_sum1 sum1 vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_mc_n mc_n vss {cwire}
Cw_mc mc vss {cwire}
Cw_fb fb vss {cwire}
.ends

.subckt dcc in inb trim4 trim3 trim2 trim1 trim0 out outb vdd vss
* TRIM COMPLEMENTS
Ntrim_n4 trim4b trim4 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Ntrim_p4 trim4b trim4 vdd vdd pmos_lvt l=20n nfin=1
Ntrim_n3 trim3b trim3 vss vss nmos_lvt l=20n nfin=1
Ntrim_p3 trim3b trim3 vdd vdd pmos_lvt l=20n nfin=1
Ntrim_n2 trim2b trim2 vss vss nmos_lvt l=20n nfin=1
Ntrim_p2 trim2b trim2 vdd vdd pmos_lvt l=20n nfin=1
Ntrim_n1 trim1b trim1 vss vss nmos_lvt l=20n nfin=1
Ntrim_p1 trim1b trim1 vdd vdd pmos_lvt l=20n nfin=1
Ntrim_n0 trim0b trim0 vss vss nmos_lvt l=20n nfin=1
Ntrim_p0 trim0b trim0 vdd vdd pmos_lvt l=20n nfin=1

* INPUT INVERTERS
Nin_n in_a in vss vss nmos_lvt l=20n nfin=2 $ ring tap load limit
Nin_p in_a in vdd vdd pmos_lvt l=20n nfin=2
Ninb_n inb_a inb vss vss nmos_lvt l=20n nfin=2
Ninb_p inb_a inb vdd vdd pmos_lvt l=20n nfin=2

* PREDRIVERS
Npre_na pre_a in_a vss vss nmos_lvt l=20n nfin=6 $ fanout about 3 each side
Npre_pa pre_a in_a vdd vdd pmos_lvt l=20n nfin=6
Npre_nb pre_b inb_a vss vss nmos_lvt l=20n nfin=6
Npre_pb pre_b inb_a vdd vdd pmos_lvt l=20n nfin=6

* STARVED STAGE, IN PATH
* Code up strengthens the pull-down and weakens the pull-up here, so out gets a
* longer high time. The inb path has its banks the other way round, because the
* cross-coupled pair below averages the two paths.
Nsa_n slow_a pre_a foot_a vss nmos_lvt l=20n nfin=14 $ well above the bank
Nsa_p slow_a pre_a head_a vdd pmos_lvt l=20n nfin=22
Nfa_base foot_a vdd vss vss nmos_lvt l=20n nfin=2 $ sets the range
Nfa_4 foot_a trim4 vss vss nmos_lvt l=20n nfin=8
Nfa_3 foot_a trim3 vss vss nmos_lvt l=20n nfin=4
Nfa_2 foot_a trim2 vss vss nmos_lvt l=20n nfin=2
Nfa_1 foot_a trim1 vss vss nmos_lvt l=20n nfin=1
Nfa_0a foot_a trim0 foot_a0 vss nmos_lvt l=20n nfin=1 $ stacked half fin
Nfa_0b foot_a0 trim0 vss vss nmos_lvt l=20n nfin=1
Nha_base head_a vss vdd vdd pmos_lvt l=20n nfin=3 $ sets the range
Nha_4 head_a trim4 vdd vdd pmos_lvt l=20n nfin=8
Nha_3 head_a trim3 vdd vdd pmos_lvt l=20n nfin=4
Nha_2 head_a trim2 vdd vdd pmos_lvt l=20n nfin=2
Nha_1 head_a trim1 vdd vdd pmos_lvt l=20n nfin=1
Nha_0a head_a trim0 head_a0 vdd pmos_lvt l=20n nfin=1 $ stacked half fin
Nha_0b head_a0 trim0 vdd vdd pmos_lvt l=20n nfin=1

* STARVED STAGE, INB PATH
Nsb_n slow_b pre_b foot_b vss nmos_lvt l=20n nfin=14
Nsb_p slow_b pre_b head_b vdd pmos_lvt l=20n nfin=22
Nfb_base foot_b vdd vss vss nmos_lvt l=20n nfin=2
Nfb_4 foot_b trim4b vss vss nmos_lvt l=20n nfin=8
Nfb_3 foot_b trim3b vss vss nmos_lvt l=20n nfin=4
Nfb_2 foot_b trim2b vss vss nmos_lvt l=20n nfin=2
Nfb_1 foot_b trim1b vss vss nmos_lvt l=20n nfin=1
Nfb_0a foot_b trim0b foot_b0 vss nmos_lvt l=20n nfin=1
Nfb_0b foot_b0 trim0b vss vss nmos_lvt l=20n nfin=1
Nhb_base head_b vss vdd vdd pmos_lvt l=20n nfin=3
Nhb_4 head_b trim4b vdd vdd pmos_lvt l=20n nfin=8
Nhb_3 head_b trim3b vdd vdd pmos_lvt l=20n nfin=4
Nhb_2 head_b trim2b vdd vdd pmos_lvt l=20n nfin=2
Nhb_1 head_b trim1b vdd vdd pmos_lvt l=20n nfin=1
Nhb_0a head_b trim0b head_b0 vdd pmos_lvt l=20n nfin=1
Nhb_0b head_b0 trim0b vdd vdd pmos_lvt l=20n nfin=1

* SLOW NODE CAPACITORS
* MOS capacitors rather than ideal ones keep the trim step from taking the
* capacitor spread on top of the transistor corner.
Ncap_na vss slow_a vss vss nmos_lvt l=20n nfin=28 $ about 0.4 % step
Ncap_pa vdd slow_a vdd vdd pmos_lvt l=20n nfin=28
Ncap_nb vss slow_b vss vss nmos_lvt l=20n nfin=28
Ncap_pb vdd slow_b vdd vdd pmos_lvt l=20n nfin=28

* RESTORE
Nra_n out slow_a vss vss nmos_lvt l=20n nfin=18 $ delay matching on slow edges
Nra_p out slow_a vdd vdd pmos_lvt l=20n nfin=22
Nrb_n outb slow_b vss vss nmos_lvt l=20n nfin=18
Nrb_p outb slow_b vdd vdd pmos_lvt l=20n nfin=22

* CROSS-COUPLED PAIR
Nxa_n out outb vss vss nmos_lvt l=20n nfin=16 $ averages the two paths
Nxa_p out outb vdd vdd pmos_lvt l=20n nfin=16
Nxb_n outb out vss vss nmos_lvt l=20n nfin=16
Nxb_p outb out vdd vdd pmos_lvt l=20n nfin=16

* WIRE LOAD
Cw_trim4b trim4b vss {cwire}
Cw_trim3b trim3b vss {cwire}
Cw_trim2b trim2b vss {cwire}
Cw_trim1b trim1b vss {cwire}
Cw_trim0b trim0b vss {cwire}
Cw_in_a in_a vss {cwire}
Cw_inb_a inb_a vss {cwire}
Cw_pre_a pre_a vss {cwire}
Cw_pre_b pre_b vss {cwire}
Cw_foot_a foot_a vss {cwire}
Cw_foot_b foot_b vss {cwire}
Cw_foot_a0 foot_a0 vss {cwire}
Cw_foot_b0 foot_b0 vss {cwire}
Cw_head_a head_a vss {cwire}
Cw_head_b head_b vss {cwire}
Cw_head_a0 head_a0 vss {cwire}
Cw_head_b0 head_b0 vss {cwire}
Cw_slow_a slow_a vss {cwire}
Cw_slow_b slow_b vss {cwire}
Cw_out out vss {cwire}
Cw_outb outb vss {cwire}
.ends

.subckt quad_buffer in out vdd vss
* FIRST STAGE
Nfirst_n mid in vss vss nmos_lvt l=20n nfin=10 $ balances rise and fall at out
Nfirst_p mid in vdd vdd pmos_lvt l=20n nfin=12

* DRIVER
* Four-high stacks give the slow edges at a small load with enough gate area
* for the delay matching.
Ndrive_n1 out mid stack_n1 vss nmos_lvt l=20n nfin=5 $ 15 to 25 ps edges
Ndrive_n2 stack_n1 mid stack_n2 vss nmos_lvt l=20n nfin=5
Ndrive_n3 stack_n2 mid stack_n3 vss nmos_lvt l=20n nfin=5
Ndrive_n4 stack_n3 mid vss vss nmos_lvt l=20n nfin=5
Ndrive_p1 out mid stack_p1 vdd pmos_lvt l=20n nfin=7
Ndrive_p2 stack_p1 mid stack_p2 vdd pmos_lvt l=20n nfin=7
Ndrive_p3 stack_p2 mid stack_p3 vdd pmos_lvt l=20n nfin=7
Ndrive_p4 stack_p3 mid vdd vdd pmos_lvt l=20n nfin=7

* WIRE LOAD
Cw_mid mid vss {cwire}
Cw_stack_n1 stack_n1 vss {cwire}
Cw_stack_n2 stack_n2 vss {cwire}
Cw_stack_n3 stack_n3 vss {cwire}
Cw_stack_p1 stack_p1 vss {cwire}
Cw_stack_p2 stack_p2 vss {cwire}
Cw_stack_p3 stack_p3 vss {cwire}
Cw_out out vss {cwire}
.ends

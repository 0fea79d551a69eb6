.subckt prescaler in mc out vdd vss

* CLOCK BUFFER
Nmp_ckb ckb in vdd vdd pmos_lvt l=20n nfin=2 $ input load limit
Nmn_ckb ckb in vss vss nmos_lvt l=20n nfin=2 $ input load limit
Nmp_clk clk ckb vdd vdd pmos_lvt l=20n nfin=4 $ eight clocked gates
Nmn_clk clk ckb vss vss nmos_lvt l=20n nfin=3 $ eight clocked gates

* FIRST FLOP, A = NOR(A, B)
Nmp_a1b a1_top b vdd vdd pmos_lvt l=20n nfin=3 $ three-high stack
Nmp_a1a a1_mid a a1_top vdd pmos_lvt l=20n nfin=3 $ three-high stack
Nmp_a1c xa clk a1_mid vdd pmos_lvt l=20n nfin=3 $ three-high stack
Nmn_a1a xa a vss vss nmos_lvt l=20n nfin=1 $ no opposing pull-up
Nmn_a1b xa b vss vss nmos_lvt l=20n nfin=1 $ no opposing pull-up
Nmp_a2c ya clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nmn_a2x ya xa a2_mid vss nmos_lvt l=20n nfin=2 $ beats feedback into xa
Nmn_a2c a2_mid clk vss vss nmos_lvt l=20n nfin=2 $ beats feedback into xa
Nmp_a3y a ya vdd vdd pmos_lvt l=20n nfin=2 $ two flops and out
Nmn_a3c a clk a3_mid vss nmos_lvt l=20n nfin=2 $ two flops and out
Nmn_a3y a3_mid ya vss vss nmos_lvt l=20n nfin=2 $ two flops and out

* SECOND FLOP, BB = NAND(A, MC)
Nmp_b1a b1_top a vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up
Nmp_b1m b1_top mc vdd vdd pmos_lvt l=20n nfin=2 $ parallel pull-up
Nmp_b1c xb clk b1_top vdd pmos_lvt l=20n nfin=3 $ shared by both branches
Nmn_b1m xb mc b1_mid vss nmos_lvt l=20n nfin=2 $ late input next to xb
Nmn_b1a b1_mid a vss vss nmos_lvt l=20n nfin=2 $ two-high stack
Nmp_b2c yb clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nmn_b2x yb xb b2_mid vss nmos_lvt l=20n nfin=2 $ beats a rising into xb
Nmn_b2c b2_mid clk vss vss nmos_lvt l=20n nfin=2 $ beats a rising into xb
Nmp_b3y bb yb vdd vdd pmos_lvt l=20n nfin=1 $ one inverter load
Nmn_b3c bb clk b3_mid vss nmos_lvt l=20n nfin=1 $ one inverter load
Nmn_b3y b3_mid yb vss vss nmos_lvt l=20n nfin=1 $ one inverter load
Nmp_b b bb vdd vdd pmos_lvt l=20n nfin=1 $ one nor input
Nmn_b b bb vss vss nmos_lvt l=20n nfin=1 $ one nor input

* OUTPUT
* out rises on the clock edge that samples mc, which gives the counter two input
* cycles to settle mc for the next decision.
Nmp_out out a vdd vdd pmos_lvt l=20n nfin=3 $ seven counter clock pins
Nmn_out out a vss vss nmos_lvt l=20n nfin=3 $ seven counter clock pins

* WIRE LOAD
Cw_ckb ckb vss {cwire}
Cw_clk clk vss {cwire}
Cw_a1_top a1_top vss {cwire}
Cw_a1_mid a1_mid vss {cwire}
Cw_xa xa vss {cwire}
Cw_ya ya vss {cwire}
Cw_a2_mid a2_mid vss {cwire}
Cw_a a vss {cwire}
Cw_a3_mid a3_mid vss {cwire}
Cw_b1_top b1_top vss {cwire}
Cw_b1_mid b1_mid vss {cwire}
Cw_xb xb vss {cwire}
Cw_yb yb vss {cwire}
Cw_b2_mid b2_mid vss {cwire}
Cw_bb bb vss {cwire}
Cw_b3_mid b3_mid vss {cwire}
Cw_b b vss {cwire}
Cw_out out vss {cwire}
.ends

.subckt mux_load clk vdd vss
* CLOCKED DEVICES
* The data devices are held on, so the clocked pair switches the stack and the
* output and the clock gate sees the Miller charge of a working mux half.
Nclock_n stack_n clk vss vss nmos_lvt l=20n nfin=4 $ one mux half
Ndata_n mux_out vdd stack_n vss nmos_lvt l=20n nfin=4
Nclock_p stack_p clk vdd vdd pmos_lvt l=20n nfin=4
Ndata_p mux_out vss stack_p vdd pmos_lvt l=20n nfin=4

* WIRE AND OUTPUT LOAD
Cwire clk vss {1f*cap_scale} $ route to the mux
Cout mux_out vss {0.5f*cap_scale} $ next stage
Cw_stack_n stack_n vss {cwire}
Cw_stack_p stack_p vss {cwire}
Cw_mux_out mux_out vss {cwire}
.ends

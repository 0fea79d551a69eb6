* Two subcircuits with a capacitor named Cint, so the reader must take the one in pump_int.
.subckt other a b
Cint a b {9p*cap_scale}
.ends
.subckt pump_int up upb dn dnb nbias pbias code3 code2 code1 code0 hold vmid vint vdd vss
Npark_n vint hold vmid vss nmos_lvt l=20n nfin=2
Cint vint vss {4p*cap_scale}
Cw_holdb holdb vss {cwire}
.ends

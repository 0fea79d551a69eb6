.subckt ring vtail vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss

* TAIL
* three in series for output resistance, 48 times the bias replica, wide
* enough to stay saturated with 0.29 V across it at ss
Nmt1 t1 vtail vdd vdd pmos_lvt l=20n nfin=1152
Nmt2 t2 vtail t1 vdd pmos_lvt l=20n nfin=1152
Nmt3 vring vtail t2 vdd pmos_lvt l=20n nfin=1152
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_vring vring vss {cwire}

* DELAY STAGES
* Each inverter drives n(j+5) from n(j), so node k lags n0 by k*45 degrees and
* the four differential stages close with one crossover. Pairs are stacked for
* flicker noise, and 210/168 fins give equal rise and fall at mid-band current.
Nsp0a sp0 n0 vring vring pmos_slvt l=20n nfin=210
Nsp0b n5 n0 sp0 vring pmos_slvt l=20n nfin=210
Nsn0a sn0 n0 vss vss nmos_slvt l=20n nfin=168
Nsn0b n5 n0 sn0 vss nmos_slvt l=20n nfin=168
Nsp1a sp1 n1 vring vring pmos_slvt l=20n nfin=210
Nsp1b n6 n1 sp1 vring pmos_slvt l=20n nfin=210
Nsn1a sn1 n1 vss vss nmos_slvt l=20n nfin=168
Nsn1b n6 n1 sn1 vss nmos_slvt l=20n nfin=168
Nsp2a sp2 n2 vring vring pmos_slvt l=20n nfin=210
Nsp2b n7 n2 sp2 vring pmos_slvt l=20n nfin=210
Nsn2a sn2 n2 vss vss nmos_slvt l=20n nfin=168
Nsn2b n7 n2 sn2 vss nmos_slvt l=20n nfin=168
Nsp3a sp3 n3 vring vring pmos_slvt l=20n nfin=210
Nsp3b n0 n3 sp3 vring pmos_slvt l=20n nfin=210
Nsn3a sn3 n3 vss vss nmos_slvt l=20n nfin=168
Nsn3b n0 n3 sn3 vss nmos_slvt l=20n nfin=168
Nsp4a sp4 n4 vring vring pmos_slvt l=20n nfin=210
Nsp4b n1 n4 sp4 vring pmos_slvt l=20n nfin=210
Nsn4a sn4 n4 vss vss nmos_slvt l=20n nfin=168
Nsn4b n1 n4 sn4 vss nmos_slvt l=20n nfin=168
Nsp5a sp5 n5 vring vring pmos_slvt l=20n nfin=210
Nsp5b n2 n5 sp5 vring pmos_slvt l=20n nfin=210
Nsn5a sn5 n5 vss vss nmos_slvt l=20n nfin=168
Nsn5b n2 n5 sn5 vss nmos_slvt l=20n nfin=168
Nsp6a sp6 n6 vring vring pmos_slvt l=20n nfin=210
Nsp6b n3 n6 sp6 vring pmos_slvt l=20n nfin=210
Nsn6a sn6 n6 vss vss nmos_slvt l=20n nfin=168
Nsn6b n3 n6 sn6 vss nmos_slvt l=20n nfin=168
Nsp7a sp7 n7 vring vring pmos_slvt l=20n nfin=210
Nsp7b n4 n7 sp7 vring pmos_slvt l=20n nfin=210
Nsn7a sn7 n7 vss vss nmos_slvt l=20n nfin=168
Nsn7b n4 n7 sn7 vss nmos_slvt l=20n nfin=168

Cw_sp0 sp0 vss {cwire}
Cw_sn0 sn0 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_sp3 sp3 vss {cwire}
Cw_sn3 sn3 vss {cwire}
Cw_sp4 sp4 vss {cwire}
Cw_sn4 sn4 vss {cwire}
Cw_sp5 sp5 vss {cwire}
Cw_sn5 sn5 vss {cwire}
Cw_sp6 sp6 vss {cwire}
Cw_sn6 sn6 vss {cwire}
Cw_sp7 sp7 vss {cwire}
Cw_sn7 sn7 vss {cwire}

* KEEPERS
* about a third of a stage inverter
Nkp0 n4 n0 vring vring pmos_slvt l=20n nfin=42
Nkn0 n4 n0 vss vss nmos_slvt l=20n nfin=36
Nkp1 n5 n1 vring vring pmos_slvt l=20n nfin=42
Nkn1 n5 n1 vss vss nmos_slvt l=20n nfin=36
Nkp2 n6 n2 vring vring pmos_slvt l=20n nfin=42
Nkn2 n6 n2 vss vss nmos_slvt l=20n nfin=36
Nkp3 n7 n3 vring vring pmos_slvt l=20n nfin=42
Nkn3 n7 n3 vss vss nmos_slvt l=20n nfin=36
Nkp4 n0 n4 vring vring pmos_slvt l=20n nfin=42
Nkn4 n0 n4 vss vss nmos_slvt l=20n nfin=36
Nkp5 n1 n5 vring vring pmos_slvt l=20n nfin=42
Nkn5 n1 n5 vss vss nmos_slvt l=20n nfin=36
Nkp6 n2 n6 vring vring pmos_slvt l=20n nfin=42
Nkn6 n2 n6 vss vss nmos_slvt l=20n nfin=36
Nkp7 n3 n7 vring vring pmos_slvt l=20n nfin=42
Nkn7 n3 n7 vss vss nmos_slvt l=20n nfin=36

Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}

* BAND CODE
* A high bit opens its switches, so band 31 carries the least capacitance.
* Each driver grows with the switch gates it carries.
Nbp4 bandb4 band4 vdd vdd pmos_lvt l=20n nfin=8
Nbn4 bandb4 band4 vss vss nmos_lvt l=20n nfin=8
Nbp3 bandb3 band3 vdd vdd pmos_lvt l=20n nfin=4
Nbn3 bandb3 band3 vss vss nmos_lvt l=20n nfin=4
Nbp2 bandb2 band2 vdd vdd pmos_lvt l=20n nfin=2
Nbn2 bandb2 band2 vss vss nmos_lvt l=20n nfin=2
Nbp1 bandb1 band1 vdd vdd pmos_lvt l=20n nfin=1
Nbn1 bandb1 band1 vss vss nmos_lvt l=20n nfin=1
Nbp0 bandb0 band0 vdd vdd pmos_lvt l=20n nfin=1
Nbn0 bandb0 band0 vss vss nmos_lvt l=20n nfin=1
Cw_bandb4 bandb4 vss {cwire}
Cw_bandb3 bandb3 vss {cwire}
Cw_bandb2 bandb2 vss {cwire}
Cw_bandb1 bandb1 vss {cwire}
Cw_bandb0 bandb0 vss {cwire}

* BAND CAPACITORS
* The 3.3 fF unit puts band 0 below 3.125 GHz at the vlow threshold with fast
* devices at 125 C and 0.735 V, where the threshold rises with the supply.
* Switch fins scale with the capacitor. The resistors hold every plate at 0 V
* in both states, so a band change moves no plate charge. An open plate swings
* about 0.17 V below ground, where rvt switches leak a tenth of what lvt ones
* do. Each resistor stays several times the reactance of its plate at 5 GHz.
Cb0_0 n0 c0_0 {3.3e-15*cap_scale}
Nw0_0 c0_0 bandb0 vss vss nmos_rvt l=20n nfin=10
Rw0_0 c0_0 vss {200e3*res_scale}
Cw_c0_0 c0_0 vss {cwire}
Cb0_1 n0 c0_1 {6.6e-15*cap_scale}
Nw0_1 c0_1 bandb1 vss vss nmos_rvt l=20n nfin=20
Rw0_1 c0_1 vss {100e3*res_scale}
Cw_c0_1 c0_1 vss {cwire}
Cb0_2 n0 c0_2 {13.2e-15*cap_scale}
Nw0_2 c0_2 bandb2 vss vss nmos_rvt l=20n nfin=40
Rw0_2 c0_2 vss {50e3*res_scale}
Cw_c0_2 c0_2 vss {cwire}
Cb0_3 n0 c0_3 {26.4e-15*cap_scale}
Nw0_3 c0_3 bandb3 vss vss nmos_rvt l=20n nfin=80
Rw0_3 c0_3 vss {25e3*res_scale}
Cw_c0_3 c0_3 vss {cwire}
Cb0_4 n0 c0_4 {52.8e-15*cap_scale}
Nw0_4 c0_4 bandb4 vss vss nmos_rvt l=20n nfin=160
Rw0_4 c0_4 vss {12.5e3*res_scale}
Cw_c0_4 c0_4 vss {cwire}
Cb1_0 n1 c1_0 {3.3e-15*cap_scale}
Nw1_0 c1_0 bandb0 vss vss nmos_rvt l=20n nfin=10
Rw1_0 c1_0 vss {200e3*res_scale}
Cw_c1_0 c1_0 vss {cwire}
Cb1_1 n1 c1_1 {6.6e-15*cap_scale}
Nw1_1 c1_1 bandb1 vss vss nmos_rvt l=20n nfin=20
Rw1_1 c1_1 vss {100e3*res_scale}
Cw_c1_1 c1_1 vss {cwire}
Cb1_2 n1 c1_2 {13.2e-15*cap_scale}
Nw1_2 c1_2 bandb2 vss vss nmos_rvt l=20n nfin=40
Rw1_2 c1_2 vss {50e3*res_scale}
Cw_c1_2 c1_2 vss {cwire}
Cb1_3 n1 c1_3 {26.4e-15*cap_scale}
Nw1_3 c1_3 bandb3 vss vss nmos_rvt l=20n nfin=80
Rw1_3 c1_3 vss {25e3*res_scale}
Cw_c1_3 c1_3 vss {cwire}
Cb1_4 n1 c1_4 {52.8e-15*cap_scale}
Nw1_4 c1_4 bandb4 vss vss nmos_rvt l=20n nfin=160
Rw1_4 c1_4 vss {12.5e3*res_scale}
Cw_c1_4 c1_4 vss {cwire}
Cb2_0 n2 c2_0 {3.3e-15*cap_scale}
Nw2_0 c2_0 bandb0 vss vss nmos_rvt l=20n nfin=10
Rw2_0 c2_0 vss {200e3*res_scale}
Cw_c2_0 c2_0 vss {cwire}
Cb2_1 n2 c2_1 {6.6e-15*cap_scale}
Nw2_1 c2_1 bandb1 vss vss nmos_rvt l=20n nfin=20
Rw2_1 c2_1 vss {100e3*res_scale}
Cw_c2_1 c2_1 vss {cwire}
Cb2_2 n2 c2_2 {13.2e-15*cap_scale}
Nw2_2 c2_2 bandb2 vss vss nmos_rvt l=20n nfin=40
Rw2_2 c2_2 vss {50e3*res_scale}
Cw_c2_2 c2_2 vss {cwire}
Cb2_3 n2 c2_3 {26.4e-15*cap_scale}
Nw2_3 c2_3 bandb3 vss vss nmos_rvt l=20n nfin=80
Rw2_3 c2_3 vss {25e3*res_scale}
Cw_c2_3 c2_3 vss {cwire}
Cb2_4 n2 c2_4 {52.8e-15*cap_scale}
Nw2_4 c2_4 bandb4 vss vss nmos_rvt l=20n nfin=160
Rw2_4 c2_4 vss {12.5e3*res_scale}
Cw_c2_4 c2_4 vss {cwire}
Cb3_0 n3 c3_0 {3.3e-15*cap_scale}
Nw3_0 c3_0 bandb0 vss vss nmos_rvt l=20n nfin=10
Rw3_0 c3_0 vss {200e3*res_scale}
Cw_c3_0 c3_0 vss {cwire}
Cb3_1 n3 c3_1 {6.6e-15*cap_scale}
Nw3_1 c3_1 bandb1 vss vss nmos_rvt l=20n nfin=20
Rw3_1 c3_1 vss {100e3*res_scale}
Cw_c3_1 c3_1 vss {cwire}
Cb3_2 n3 c3_2 {13.2e-15*cap_scale}
Nw3_2 c3_2 bandb2 vss vss nmos_rvt l=20n nfin=40
Rw3_2 c3_2 vss {50e3*res_scale}
Cw_c3_2 c3_2 vss {cwire}
Cb3_3 n3 c3_3 {26.4e-15*cap_scale}
Nw3_3 c3_3 bandb3 vss vss nmos_rvt l=20n nfin=80
Rw3_3 c3_3 vss {25e3*res_scale}
Cw_c3_3 c3_3 vss {cwire}
Cb3_4 n3 c3_4 {52.8e-15*cap_scale}
Nw3_4 c3_4 bandb4 vss vss nmos_rvt l=20n nfin=160
Rw3_4 c3_4 vss {12.5e3*res_scale}
Cw_c3_4 c3_4 vss {cwire}
Cb4_0 n4 c4_0 {3.3e-15*cap_scale}
Nw4_0 c4_0 bandb0 vss vss nmos_rvt l=20n nfin=10
Rw4_0 c4_0 vss {200e3*res_scale}
Cw_c4_0 c4_0 vss {cwire}
Cb4_1 n4 c4_1 {6.6e-15*cap_scale}
Nw4_1 c4_1 bandb1 vss vss nmos_rvt l=20n nfin=20
Rw4_1 c4_1 vss {100e3*res_scale}
Cw_c4_1 c4_1 vss {cwire}
Cb4_2 n4 c4_2 {13.2e-15*cap_scale}
Nw4_2 c4_2 bandb2 vss vss nmos_rvt l=20n nfin=40
Rw4_2 c4_2 vss {50e3*res_scale}
Cw_c4_2 c4_2 vss {cwire}
Cb4_3 n4 c4_3 {26.4e-15*cap_scale}
Nw4_3 c4_3 bandb3 vss vss nmos_rvt l=20n nfin=80
Rw4_3 c4_3 vss {25e3*res_scale}
Cw_c4_3 c4_3 vss {cwire}
Cb4_4 n4 c4_4 {52.8e-15*cap_scale}
Nw4_4 c4_4 bandb4 vss vss nmos_rvt l=20n nfin=160
Rw4_4 c4_4 vss {12.5e3*res_scale}
Cw_c4_4 c4_4 vss {cwire}
Cb5_0 n5 c5_0 {3.3e-15*cap_scale}
Nw5_0 c5_0 bandb0 vss vss nmos_rvt l=20n nfin=10
Rw5_0 c5_0 vss {200e3*res_scale}
Cw_c5_0 c5_0 vss {cwire}
Cb5_1 n5 c5_1 {6.6e-15*cap_scale}
Nw5_1 c5_1 bandb1 vss vss nmos_rvt l=20n nfin=20
Rw5_1 c5_1 vss {100e3*res_scale}
Cw_c5_1 c5_1 vss {cwire}
Cb5_2 n5 c5_2 {13.2e-15*cap_scale}
Nw5_2 c5_2 bandb2 vss vss nmos_rvt l=20n nfin=40
Rw5_2 c5_2 vss {50e3*res_scale}
Cw_c5_2 c5_2 vss {cwire}
Cb5_3 n5 c5_3 {26.4e-15*cap_scale}
Nw5_3 c5_3 bandb3 vss vss nmos_rvt l=20n nfin=80
Rw5_3 c5_3 vss {25e3*res_scale}
Cw_c5_3 c5_3 vss {cwire}
Cb5_4 n5 c5_4 {52.8e-15*cap_scale}
Nw5_4 c5_4 bandb4 vss vss nmos_rvt l=20n nfin=160
Rw5_4 c5_4 vss {12.5e3*res_scale}
Cw_c5_4 c5_4 vss {cwire}
Cb6_0 n6 c6_0 {3.3e-15*cap_scale}
Nw6_0 c6_0 bandb0 vss vss nmos_rvt l=20n nfin=10
Rw6_0 c6_0 vss {200e3*res_scale}
Cw_c6_0 c6_0 vss {cwire}
Cb6_1 n6 c6_1 {6.6e-15*cap_scale}
Nw6_1 c6_1 bandb1 vss vss nmos_rvt l=20n nfin=20
Rw6_1 c6_1 vss {100e3*res_scale}
Cw_c6_1 c6_1 vss {cwire}
Cb6_2 n6 c6_2 {13.2e-15*cap_scale}
Nw6_2 c6_2 bandb2 vss vss nmos_rvt l=20n nfin=40
Rw6_2 c6_2 vss {50e3*res_scale}
Cw_c6_2 c6_2 vss {cwire}
Cb6_3 n6 c6_3 {26.4e-15*cap_scale}
Nw6_3 c6_3 bandb3 vss vss nmos_rvt l=20n nfin=80
Rw6_3 c6_3 vss {25e3*res_scale}
Cw_c6_3 c6_3 vss {cwire}
Cb6_4 n6 c6_4 {52.8e-15*cap_scale}
Nw6_4 c6_4 bandb4 vss vss nmos_rvt l=20n nfin=160
Rw6_4 c6_4 vss {12.5e3*res_scale}
Cw_c6_4 c6_4 vss {cwire}
Cb7_0 n7 c7_0 {3.3e-15*cap_scale}
Nw7_0 c7_0 bandb0 vss vss nmos_rvt l=20n nfin=10
Rw7_0 c7_0 vss {200e3*res_scale}
Cw_c7_0 c7_0 vss {cwire}
Cb7_1 n7 c7_1 {6.6e-15*cap_scale}
Nw7_1 c7_1 bandb1 vss vss nmos_rvt l=20n nfin=20
Rw7_1 c7_1 vss {100e3*res_scale}
Cw_c7_1 c7_1 vss {cwire}
Cb7_2 n7 c7_2 {13.2e-15*cap_scale}
Nw7_2 c7_2 bandb2 vss vss nmos_rvt l=20n nfin=40
Rw7_2 c7_2 vss {50e3*res_scale}
Cw_c7_2 c7_2 vss {cwire}
Cb7_3 n7 c7_3 {26.4e-15*cap_scale}
Nw7_3 c7_3 bandb3 vss vss nmos_rvt l=20n nfin=80
Rw7_3 c7_3 vss {25e3*res_scale}
Cw_c7_3 c7_3 vss {cwire}
Cb7_4 n7 c7_4 {52.8e-15*cap_scale}
Nw7_4 c7_4 bandb4 vss vss nmos_rvt l=20n nfin=160
Rw7_4 c7_4 vss {12.5e3*res_scale}
Cw_c7_4 c7_4 vss {cwire}

* SWING RESTORERS
* The restorers run from vdd through a header on the tail gate, so power-down
* (vtail at vdd) also ends their crowbar current at the trip point.
Nmh vrest vtail vdd vdd pmos_lvt l=20n nfin=48 $ under 20 mV drop at 60 uA
Crest vrest vss {100e-15*cap_scale}
Cw_vrest vrest vss {cwire}

* p(k) inverts n(k+4). Each input idles at its own trip point through the
* feedback resistor, and 75 kohm with 8 fF keeps the coupling corner far below
* the lowest band at ff, where a shorter time constant broke the duty cycle.
* The inverters carry one lvt 2+2 load with their trip point near vdd/2.
Cc0 n4 g0 {8e-15*cap_scale}
Rf0 p0 g0 {75e3*res_scale}
Nrp0 p0 g0 vrest vdd pmos_lvt l=20n nfin=4
Nrn0 p0 g0 vss vss nmos_lvt l=20n nfin=3
Cc1 n5 g1 {8e-15*cap_scale}
Rf1 p1 g1 {75e3*res_scale}
Nrp1 p1 g1 vrest vdd pmos_lvt l=20n nfin=4
Nrn1 p1 g1 vss vss nmos_lvt l=20n nfin=3
Cc2 n6 g2 {8e-15*cap_scale}
Rf2 p2 g2 {75e3*res_scale}
Nrp2 p2 g2 vrest vdd pmos_lvt l=20n nfin=4
Nrn2 p2 g2 vss vss nmos_lvt l=20n nfin=3
Cc3 n7 g3 {8e-15*cap_scale}
Rf3 p3 g3 {75e3*res_scale}
Nrp3 p3 g3 vrest vdd pmos_lvt l=20n nfin=4
Nrn3 p3 g3 vss vss nmos_lvt l=20n nfin=3
Cc4 n0 g4 {8e-15*cap_scale}
Rf4 p4 g4 {75e3*res_scale}
Nrp4 p4 g4 vrest vdd pmos_lvt l=20n nfin=4
Nrn4 p4 g4 vss vss nmos_lvt l=20n nfin=3
Cc5 n1 g5 {8e-15*cap_scale}
Rf5 p5 g5 {75e3*res_scale}
Nrp5 p5 g5 vrest vdd pmos_lvt l=20n nfin=4
Nrn5 p5 g5 vss vss nmos_lvt l=20n nfin=3
Cc6 n2 g6 {8e-15*cap_scale}
Rf6 p6 g6 {75e3*res_scale}
Nrp6 p6 g6 vrest vdd pmos_lvt l=20n nfin=4
Nrn6 p6 g6 vss vss nmos_lvt l=20n nfin=3
Cc7 n3 g7 {8e-15*cap_scale}
Rf7 p7 g7 {75e3*res_scale}
Nrp7 p7 g7 vrest vdd pmos_lvt l=20n nfin=4
Nrn7 p7 g7 vss vss nmos_lvt l=20n nfin=3

Cw_g0 g0 vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_g5 g5 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_g6 g6 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_g7 g7 vss {cwire}
Cw_p7 p7 vss {cwire}
.ends

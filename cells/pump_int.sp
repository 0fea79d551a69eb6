.subckt pump_int up upb dn dnb nbias pbias code3 code2 code1 code0 hold vmid vint vdd vss
* CONTROL COMPLEMENTS
Nholdb_n holdb hold vss vss nmos_lvt l=20n nfin=1
Nholdb_p holdb hold vdd vdd pmos_lvt l=20n nfin=1
Ncode3b_n code3b code3 vss vss nmos_lvt l=20n nfin=1
Ncode3b_p code3b code3 vdd vdd pmos_lvt l=20n nfin=1
Ncode2b_n code2b code2 vss vss nmos_lvt l=20n nfin=1
Ncode2b_p code2b code2 vdd vdd pmos_lvt l=20n nfin=1
Ncode1b_n code1b code1 vss vss nmos_lvt l=20n nfin=1
Ncode1b_p code1b code1 vdd vdd pmos_lvt l=20n nfin=1
Ncode0b_n code0b code0 vss vss nmos_lvt l=20n nfin=1
Ncode0b_p code0b code0 vdd vdd pmos_lvt l=20n nfin=1

* LOCAL BIAS
* Both halves hang off one reference (pbias) through a local nmos and pmos diode,
* so the up and down currents match whatever the ratio of pbias to nbias is.
* nbias is not used here.
Ncopy_p1 nref pbias copy_p vdd pmos_lvt l=20n nfin=2 $ copy of the bias stack, 10 uA
Ncopy_p2 copy_p pbias vdd vdd pmos_lvt l=20n nfin=2
Ndiode_n1 nref nref diode_n1 vss nmos_lvt l=20n nfin=64 $ four sink units
Ndiode_n2 diode_n1 nref diode_n2 vss nmos_lvt l=20n nfin=16
Ndiode_n3 diode_n2 nref diode_n3 vss nmos_lvt l=20n nfin=16
Ndiode_n4 diode_n3 nref vss vss nmos_lvt l=20n nfin=16
Nmirror_n1 pref nref mirror_n1 vss nmos_lvt l=20n nfin=64 $ same as the diode
Nmirror_n2 mirror_n1 nref mirror_n2 vss nmos_lvt l=20n nfin=16
Nmirror_n3 mirror_n2 nref mirror_n3 vss nmos_lvt l=20n nfin=16
Nmirror_n4 mirror_n3 nref vss vss nmos_lvt l=20n nfin=16
Ndiode_p1 pref pref diode_p1 vdd pmos_lvt l=20n nfin=64 $ four source units
Ndiode_p2 diode_p1 pref diode_p2 vdd pmos_lvt l=20n nfin=16
Ndiode_p3 diode_p2 pref diode_p3 vdd pmos_lvt l=20n nfin=16
Ndiode_p4 diode_p3 pref vdd vdd pmos_lvt l=20n nfin=16

* hold collapses both gate lines
Nhold_n nref hold vss vss nmos_lvt l=20n nfin=1
Nhold_p pref holdb vdd vdd pmos_lvt l=20n nfin=1

* SEGMENT GATES
Npass_p3 gate_p3 code3b pref vdd pmos_lvt l=20n nfin=1
Noff_p3 gate_p3 code3 vdd vdd pmos_lvt l=20n nfin=1
Npass_p2 gate_p2 code2b pref vdd pmos_lvt l=20n nfin=1
Noff_p2 gate_p2 code2 vdd vdd pmos_lvt l=20n nfin=1
Npass_p1 gate_p1 code1b pref vdd pmos_lvt l=20n nfin=1
Noff_p1 gate_p1 code1 vdd vdd pmos_lvt l=20n nfin=1
Npass_p0 gate_p0 code0b pref vdd pmos_lvt l=20n nfin=1
Noff_p0 gate_p0 code0 vdd vdd pmos_lvt l=20n nfin=1
Npass_n3 gate_n3 code3 nref vss nmos_lvt l=20n nfin=1
Noff_n3 gate_n3 code3b vss vss nmos_lvt l=20n nfin=1
Npass_n2 gate_n2 code2 nref vss nmos_lvt l=20n nfin=1
Noff_n2 gate_n2 code2b vss vss nmos_lvt l=20n nfin=1
Npass_n1 gate_n1 code1 nref vss nmos_lvt l=20n nfin=1
Noff_n1 gate_n1 code1b vss vss nmos_lvt l=20n nfin=1
Npass_n0 gate_n0 code0 nref vss nmos_lvt l=20n nfin=1
Noff_n0 gate_n0 code0b vss vss nmos_lvt l=20n nfin=1

* UP SOURCES
* A unit is four devices in series at 0.6 uA per fin with the top one four times
* wider. The wide top device acts as a cascode, which keeps the source within
* 2 % from vint = 0.20 to 0.45 V with only 0.2 V across it at ss.
Nup3_1 source_p gate_p3 up3_1 vdd pmos_lvt l=20n nfin=128 $ eight units
Nup3_2 up3_1 gate_p3 up3_2 vdd pmos_lvt l=20n nfin=32
Nup3_3 up3_2 gate_p3 up3_3 vdd pmos_lvt l=20n nfin=32
Nup3_4 up3_3 gate_p3 vdd vdd pmos_lvt l=20n nfin=32
Nup2_1 source_p gate_p2 up2_1 vdd pmos_lvt l=20n nfin=64 $ four units
Nup2_2 up2_1 gate_p2 up2_2 vdd pmos_lvt l=20n nfin=16
Nup2_3 up2_2 gate_p2 up2_3 vdd pmos_lvt l=20n nfin=16
Nup2_4 up2_3 gate_p2 vdd vdd pmos_lvt l=20n nfin=16
Nup1_1 source_p gate_p1 up1_1 vdd pmos_lvt l=20n nfin=32 $ two units
Nup1_2 up1_1 gate_p1 up1_2 vdd pmos_lvt l=20n nfin=8
Nup1_3 up1_2 gate_p1 up1_3 vdd pmos_lvt l=20n nfin=8
Nup1_4 up1_3 gate_p1 vdd vdd pmos_lvt l=20n nfin=8
Nup0_1 source_p gate_p0 up0_1 vdd pmos_lvt l=20n nfin=16 $ one unit, 2.5 uA
Nup0_2 up0_1 gate_p0 up0_2 vdd pmos_lvt l=20n nfin=4
Nup0_3 up0_2 gate_p0 up0_3 vdd pmos_lvt l=20n nfin=4
Nup0_4 up0_3 gate_p0 vdd vdd pmos_lvt l=20n nfin=4

* DOWN SINKS
Ndn3_1 source_n gate_n3 dn3_1 vss nmos_lvt l=20n nfin=128 $ eight units
Ndn3_2 dn3_1 gate_n3 dn3_2 vss nmos_lvt l=20n nfin=32
Ndn3_3 dn3_2 gate_n3 dn3_3 vss nmos_lvt l=20n nfin=32
Ndn3_4 dn3_3 gate_n3 vss vss nmos_lvt l=20n nfin=32
Ndn2_1 source_n gate_n2 dn2_1 vss nmos_lvt l=20n nfin=64 $ four units
Ndn2_2 dn2_1 gate_n2 dn2_2 vss nmos_lvt l=20n nfin=16
Ndn2_3 dn2_2 gate_n2 dn2_3 vss nmos_lvt l=20n nfin=16
Ndn2_4 dn2_3 gate_n2 vss vss nmos_lvt l=20n nfin=16
Ndn1_1 source_n gate_n1 dn1_1 vss nmos_lvt l=20n nfin=32 $ two units
Ndn1_2 dn1_1 gate_n1 dn1_2 vss nmos_lvt l=20n nfin=8
Ndn1_3 dn1_2 gate_n1 dn1_3 vss nmos_lvt l=20n nfin=8
Ndn1_4 dn1_3 gate_n1 vss vss nmos_lvt l=20n nfin=8
Ndn0_1 source_n gate_n0 dn0_1 vss nmos_lvt l=20n nfin=16 $ one unit, 2.5 uA
Ndn0_2 dn0_1 gate_n0 dn0_2 vss nmos_lvt l=20n nfin=4
Ndn0_3 dn0_2 gate_n0 dn0_3 vss nmos_lvt l=20n nfin=4
Ndn0_4 dn0_3 gate_n0 vss vss nmos_lvt l=20n nfin=4

* STEERING
Nsteer_up vint upb source_p vdd pmos_slvt l=20n nfin=16 $ 17 mV drop at vint = 0.45 V, ss, code 8
Nsteer_up_dummy dummy up source_p vdd pmos_slvt l=20n nfin=16 $ twin of the output switch
Nsteer_dn vint dn source_n vss nmos_slvt l=20n nfin=16 $ same gate load as the up pair
Nsteer_dn_dummy dummy dnb source_n vss nmos_slvt l=20n nfin=16

* DUMMY FOLLOWER
* The idle currents land on the dummy node, which must sit within a few mV of vint.
* The source nodes carry about 10 fF, and every mV between dummy and vint becomes a
* fixed charge per cycle that the loop can only cancel with a static phase offset.
* The switches' own edges leave such a charge too, which held the balance 2.3 ps
* early at the sense taps at tt with the dummy on vint. The output sink therefore
* sets the dummy 1.0 to 2.4 mV below vint at the N = 16 lock point, which cancels
* most of it.
* Both input drains see a diode, so drain-induced barrier lowering cannot skew the pair.
Ntail_p tail pref vdd vdd pmos_lvt l=20n nfin=6 $ about 12 uA
Nin_plus side_a vint tail vdd pmos_slvt l=20n nfin=40 $ weak inversion up to vint = 0.45 V at ss
Nin_minus side_b dummy tail vdd pmos_slvt l=20n nfin=40
Nside_a1 side_a side_a side_a1 vss nmos_slvt l=20n nfin=64 $ low diode voltage keeps the pair saturated at 0.20 V
Nside_a2 side_a1 side_a vss vss nmos_slvt l=20n nfin=16
Nside_b1 side_b side_b side_b1 vss nmos_slvt l=20n nfin=64
Nside_b2 side_b1 side_b vss vss nmos_slvt l=20n nfin=16
Nturn_n1 turn side_b turn_n1 vss nmos_slvt l=20n nfin=64 $ side b turned up to the pmos output
Nturn_n2 turn_n1 side_b vss vss nmos_slvt l=20n nfin=16
Nturn_p1 turn turn turn_p1 vdd pmos_lvt l=20n nfin=64
Nturn_p2 turn_p1 turn vdd vdd pmos_lvt l=20n nfin=16
Nout_p1 dummy turn out_p1 vdd pmos_lvt l=20n nfin=256 $ four times the side current
Nout_p2 out_p1 turn vdd vdd pmos_lvt l=20n nfin=64
Nout_n1 dummy side_a out_n1 vss nmos_slvt l=20n nfin=282 $ 10 % over the pull-up, moves the balance 1.75 ps later at tt
Nout_n2 out_n1 side_a vss vss nmos_slvt l=20n nfin=70
Cdummy dummy vss {50f*cap_scale} $ rides out one-sided pulses

* PARK
Npark_n vint hold vmid vss nmos_lvt l=20n nfin=2
Npark_p vint holdb vmid vdd pmos_lvt l=20n nfin=2

* INTEGRAL CAPACITOR
Cint vint vss {4p*cap_scale}

* WIRE LOAD
Cw_holdb holdb vss {cwire}
Cw_code3b code3b vss {cwire}
Cw_code2b code2b vss {cwire}
Cw_code1b code1b vss {cwire}
Cw_code0b code0b vss {cwire}
Cw_nref nref vss {cwire}
Cw_pref pref vss {cwire}
Cw_copy_p copy_p vss {cwire}
Cw_diode_n1 diode_n1 vss {cwire}
Cw_diode_n2 diode_n2 vss {cwire}
Cw_diode_n3 diode_n3 vss {cwire}
Cw_mirror_n1 mirror_n1 vss {cwire}
Cw_mirror_n2 mirror_n2 vss {cwire}
Cw_mirror_n3 mirror_n3 vss {cwire}
Cw_diode_p1 diode_p1 vss {cwire}
Cw_diode_p2 diode_p2 vss {cwire}
Cw_diode_p3 diode_p3 vss {cwire}
Cw_gate_p3 gate_p3 vss {cwire}
Cw_gate_p2 gate_p2 vss {cwire}
Cw_gate_p1 gate_p1 vss {cwire}
Cw_gate_p0 gate_p0 vss {cwire}
Cw_gate_n3 gate_n3 vss {cwire}
Cw_gate_n2 gate_n2 vss {cwire}
Cw_gate_n1 gate_n1 vss {cwire}
Cw_gate_n0 gate_n0 vss {cwire}
Cw_up3_1 up3_1 vss {cwire}
Cw_up3_2 up3_2 vss {cwire}
Cw_up3_3 up3_3 vss {cwire}
Cw_up2_1 up2_1 vss {cwire}
Cw_up2_2 up2_2 vss {cwire}
Cw_up2_3 up2_3 vss {cwire}
Cw_up1_1 up1_1 vss {cwire}
Cw_up1_2 up1_2 vss {cwire}
Cw_up1_3 up1_3 vss {cwire}
Cw_up0_1 up0_1 vss {cwire}
Cw_up0_2 up0_2 vss {cwire}
Cw_up0_3 up0_3 vss {cwire}
Cw_dn3_1 dn3_1 vss {cwire}
Cw_dn3_2 dn3_2 vss {cwire}
Cw_dn3_3 dn3_3 vss {cwire}
Cw_dn2_1 dn2_1 vss {cwire}
Cw_dn2_2 dn2_2 vss {cwire}
Cw_dn2_3 dn2_3 vss {cwire}
Cw_dn1_1 dn1_1 vss {cwire}
Cw_dn1_2 dn1_2 vss {cwire}
Cw_dn1_3 dn1_3 vss {cwire}
Cw_dn0_1 dn0_1 vss {cwire}
Cw_dn0_2 dn0_2 vss {cwire}
Cw_dn0_3 dn0_3 vss {cwire}
Cw_source_p source_p vss {cwire}
Cw_source_n source_n vss {cwire}
Cw_tail tail vss {cwire}
Cw_side_a side_a vss {cwire}
Cw_side_a1 side_a1 vss {cwire}
Cw_side_b side_b vss {cwire}
Cw_side_b1 side_b1 vss {cwire}
Cw_turn turn vss {cwire}
Cw_turn_n1 turn_n1 vss {cwire}
Cw_turn_p1 turn_p1 vss {cwire}
Cw_out_p1 out_p1 vss {cwire}
Cw_out_n1 out_n1 vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_vint vint vss {cwire}
.ends

.subckt pump_prop up upb dn dnb nbias pbias code3 code2 code1 code0 en vring vdd vss
* CONTROL COMPLEMENTS
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1
Ncode3b_n code3b code3 vss vss nmos_lvt l=20n nfin=1
Ncode3b_p code3b code3 vdd vdd pmos_lvt l=20n nfin=1
Ncode2b_n code2b code2 vss vss nmos_lvt l=20n nfin=1
Ncode2b_p code2b code2 vdd vdd pmos_lvt l=20n nfin=1
Ncode1b_n code1b code1 vss vss nmos_lvt l=20n nfin=1
Ncode1b_p code1b code1 vdd vdd pmos_lvt l=20n nfin=1
Ncode0b_n code0b code0 vss vss nmos_lvt l=20n nfin=1
Ncode0b_p code0b code0 vdd vdd pmos_lvt l=20n nfin=1

* LOCAL BIAS
* One reference (pbias) sets both halves through a local nmos and pmos diode.
* nbias is not used here.
Ncopy_p1 nref pbias copy_p vdd pmos_lvt l=20n nfin=2 $ copy of the bias stack, 10 uA
Ncopy_p2 copy_p pbias vdd vdd pmos_lvt l=20n nfin=2
Ndiode_n1 nref nref diode_n vss nmos_lvt l=20n nfin=10 $ one sixth of a sink unit
Ndiode_n2 diode_n nref vss vss nmos_lvt l=20n nfin=5
Nmirror_n1 pref nref mirror_n vss nmos_lvt l=20n nfin=10 $ same as the diode
Nmirror_n2 mirror_n nref vss vss nmos_lvt l=20n nfin=5
Ndiode_p1 pref pref diode_p vdd pmos_lvt l=20n nfin=40 $ one sixth of a source unit
Ndiode_p2 diode_p pref vdd vdd pmos_lvt l=20n nfin=20

* en low collapses both gate lines
Nen_n nref enb vss vss nmos_lvt l=20n nfin=1
Nen_p pref en vdd vdd pmos_lvt l=20n nfin=1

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

* GATE BYPASS
* The top devices couple the source nodes into the gate lines, which sit behind
* one-fin pass switches. Without these capacitors one pulse lifted gate_p3 by
* 30 mV, and the gate took about a nanosecond to recover.
Cbypass_p3 gate_p3 vdd {1.6p*cap_scale}
Cbypass_p2 gate_p2 vdd {0.8p*cap_scale}
Cbypass_p1 gate_p1 vdd {0.4p*cap_scale}
Cbypass_p0 gate_p0 vdd {0.2p*cap_scale}
Cbypass_n3 gate_n3 vss {0.8p*cap_scale}
Cbypass_n2 gate_n2 vss {0.4p*cap_scale}
Cbypass_n1 gate_n1 vss {0.2p*cap_scale}
Cbypass_n0 gate_n0 vss {0.1p*cap_scale}

* UP SOURCES
* A unit (60 uA) is a pair in series, the lower device at 0.5 uA per fin and the
* top one twice as wide. At vring = 0.55 V and ss only about 0.11 V is left
* across the source and its switch, and this density keeps the droop near 10 %.
Nup3_1 source_p gate_p3 up3_1 vdd pmos_lvt l=20n nfin=1920 $ eight units
Nup3_2 up3_1 gate_p3 vdd vdd pmos_lvt l=20n nfin=960
Nup2_1 source_p gate_p2 up2_1 vdd pmos_lvt l=20n nfin=960 $ four units
Nup2_2 up2_1 gate_p2 vdd vdd pmos_lvt l=20n nfin=480
Nup1_1 source_p gate_p1 up1_1 vdd pmos_lvt l=20n nfin=480 $ two units
Nup1_2 up1_1 gate_p1 vdd vdd pmos_lvt l=20n nfin=240
Nup0_1 source_p gate_p0 up0_1 vdd pmos_lvt l=20n nfin=240 $ one unit
Nup0_2 up0_1 gate_p0 vdd vdd pmos_lvt l=20n nfin=120

* DOWN SINKS
* vring leaves the sinks at least 0.3 V, so they run at 2 uA per fin.
Ndn3_1 source_n gate_n3 dn3_1 vss nmos_lvt l=20n nfin=480 $ eight units
Ndn3_2 dn3_1 gate_n3 vss vss nmos_lvt l=20n nfin=240
Ndn2_1 source_n gate_n2 dn2_1 vss nmos_lvt l=20n nfin=240 $ four units
Ndn2_2 dn2_1 gate_n2 vss vss nmos_lvt l=20n nfin=120
Ndn1_1 source_n gate_n1 dn1_1 vss nmos_lvt l=20n nfin=120 $ two units
Ndn1_2 dn1_1 gate_n1 vss vss nmos_lvt l=20n nfin=60
Ndn0_1 source_n gate_n0 dn0_1 vss nmos_lvt l=20n nfin=60 $ one unit
Ndn0_2 dn0_1 gate_n0 vss vss nmos_lvt l=20n nfin=30

* STEERING
Nsteer_up vring upb source_p vdd pmos_slvt l=20n nfin=320 $ 15 mV drop at vring = 0.55 V, ss, code 8
Nsteer_up_dummy dummy up source_p vdd pmos_slvt l=20n nfin=320 $ twin of the output switch
Nsteer_dn vring dn source_n vss nmos_slvt l=20n nfin=320 $ same gate load as the up pair
Nsteer_dn_dummy dummy dnb source_n vss nmos_slvt l=20n nfin=320

* DUMMY FOLLOWER
* The idle currents land on the dummy node, which is held at the mean of vring.
* If the two differ, each switching edge moves the 100 fF of the source nodes and
* both switches of a pair conduct for a moment, so charge passes between vring
* and the dummy node and the proportional gain drops with the skew.
Rmean vring vring_mean {200k*res_scale} $ follower sees the mean of vring only
Cmean vring_mean vss {0.5p*cap_scale}
Ntail_n tail nref vss vss nmos_lvt l=20n nfin=8 $ about 25 uA
Nin_plus side_a vring_mean tail vss nmos_slvt l=20n nfin=40 $ weak inversion from vring = 0.35 V
Nin_minus side_b dummy tail vss nmos_slvt l=20n nfin=40
Nside_a1 side_a side_a side_a1 vdd pmos_slvt l=20n nfin=64 $ low diode voltage keeps the pair saturated at 0.55 V
Nside_a2 side_a1 side_a vdd vdd pmos_slvt l=20n nfin=16
Nside_b1 side_b side_b side_b1 vdd pmos_slvt l=20n nfin=64
Nside_b2 side_b1 side_b vdd vdd pmos_slvt l=20n nfin=16
Nturn_p1 turn side_b turn_p1 vdd pmos_slvt l=20n nfin=64 $ side b turned down to the nmos output
Nturn_p2 turn_p1 side_b vdd vdd pmos_slvt l=20n nfin=16
Nturn_n1 turn turn turn_n1 vss nmos_lvt l=20n nfin=64
Nturn_n2 turn_n1 turn vss vss nmos_lvt l=20n nfin=16
Nout_p1 dummy side_a out_p1 vdd pmos_slvt l=20n nfin=256 $ four times the side current
Nout_p2 out_p1 side_a vdd vdd pmos_slvt l=20n nfin=64
Nout_n1 dummy turn out_n1 vss nmos_lvt l=20n nfin=256 $ four times the side current
Nout_n2 out_n1 turn vss vss nmos_lvt l=20n nfin=64
Cdummy dummy vss {1p*cap_scale} $ holds the node through one-sided pulses

* WIRE LOAD
Cw_enb enb vss {cwire}
Cw_code3b code3b vss {cwire}
Cw_code2b code2b vss {cwire}
Cw_code1b code1b vss {cwire}
Cw_code0b code0b vss {cwire}
Cw_nref nref vss {cwire}
Cw_pref pref vss {cwire}
Cw_copy_p copy_p vss {cwire}
Cw_diode_n diode_n vss {cwire}
Cw_mirror_n mirror_n vss {cwire}
Cw_diode_p diode_p vss {cwire}
Cw_gate_p3 gate_p3 vss {cwire}
Cw_gate_p2 gate_p2 vss {cwire}
Cw_gate_p1 gate_p1 vss {cwire}
Cw_gate_p0 gate_p0 vss {cwire}
Cw_gate_n3 gate_n3 vss {cwire}
Cw_gate_n2 gate_n2 vss {cwire}
Cw_gate_n1 gate_n1 vss {cwire}
Cw_gate_n0 gate_n0 vss {cwire}
Cw_up3_1 up3_1 vss {cwire}
Cw_dn3_1 dn3_1 vss {cwire}
Cw_up2_1 up2_1 vss {cwire}
Cw_dn2_1 dn2_1 vss {cwire}
Cw_up1_1 up1_1 vss {cwire}
Cw_dn1_1 dn1_1 vss {cwire}
Cw_up0_1 up0_1 vss {cwire}
Cw_dn0_1 dn0_1 vss {cwire}
Cw_source_p source_p vss {cwire}
Cw_source_n source_n vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_vring_mean vring_mean vss {cwire}
Cw_tail tail vss {cwire}
Cw_side_a side_a vss {cwire}
Cw_side_a1 side_a1 vss {cwire}
Cw_side_b side_b vss {cwire}
Cw_side_b1 side_b1 vss {cwire}
Cw_turn turn vss {cwire}
Cw_turn_p1 turn_p1 vss {cwire}
Cw_turn_n1 turn_n1 vss {cwire}
Cw_out_p1 out_p1 vss {cwire}
Cw_out_n1 out_n1 vss {cwire}
Cw_vring vring vss {cwire}
.ends

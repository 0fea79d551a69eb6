.subckt pump_prop up upb dn dnb nbias pbias vtail code3 code2 code1 code0 en vring vdd vss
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

* UP REFERENCE
* A copy of the ring tail sets the up unit, so the pump stays a fixed fraction of
* the tail current over vint and corner. Only the copy's gates sit on vtail, to
* keep the switching edges off the ring's bias. pbias is not used here.
Ncopy_1 copy_1 vtail vdd vdd pmos_lvt l=20n nfin=52 $ 1/22 of the ring tail, one unit at vint = 0.325 V
Ncopy_2 copy_2 vtail copy_1 vdd pmos_lvt l=20n nfin=52
Ncopy_3 copy_n vtail copy_2 vdd pmos_lvt l=20n nfin=52
Ncopy_n1 copy_n copy_n copy_s vss nmos_lvt l=20n nfin=12 $ drain near vring, as the tail's
Ncopy_n2 copy_s copy_n vss vss nmos_lvt l=20n nfin=12
Nref_sink1 pref copy_n ref_sink vss nmos_lvt l=20n nfin=12 $ 1:1 with the copy
Nref_sink2 ref_sink copy_n vss vss nmos_lvt l=20n nfin=12
Ndiode_p1 pref pref diode_p vdd pmos_lvt l=20n nfin=240 $ one up unit, low impedance for the gate lines
Ndiode_p2 diode_p pref vdd vdd pmos_lvt l=20n nfin=120

* PULL-DOWN AT START
* The diode pulls pref up hard but down only with the reference sink. When pref
* starts high the tenth-size copy carries less than a 1/24 sink from the same
* reference, sense falls and Npull drains the gate lines. Near the working point
* Npull is off. The sense sink follows the reference, so with the tail off
* (vtail at vdd) the pull-down stays off as well and the up half stays off.
Nsense_p1 sense pref sense_p vdd pmos_lvt l=20n nfin=24 $ a tenth of the diode
Nsense_p2 sense_p pref vdd vdd pmos_lvt l=20n nfin=12
Nsense_n1 sense copy_n sense_n1 vss nmos_lvt l=20n nfin=1 $ four high, 1/24 of the reference
Nsense_n2 sense_n1 copy_n sense_n2 vss nmos_lvt l=20n nfin=1
Nsense_n3 sense_n2 copy_n sense_n3 vss nmos_lvt l=20n nfin=1
Nsense_n4 sense_n3 copy_n vss vss nmos_lvt l=20n nfin=1
Npull_gate_p pull_gate sense vdd vdd pmos_lvt l=20n nfin=1
Npull_gate_n pull_gate sense vss vss nmos_lvt l=20n nfin=1
Npull pref pull_gate vss vss nmos_lvt l=20n nfin=4 $ many times the reference sink

* REPLICA
* One up unit and its switch run into rep_d, which the cascode holds at vring,
* and the down diode takes their current. The sinks then match the sources at
* the working vring, headroom droop included. vcas is vring less one cascode
* Vsg at the cascode's current density, filtered by Clevel. The level diode
* draws its 15 uA from vring, which only shifts the ring's DC point.
Nrep_1 rep_s pref rep_1 vdd pmos_lvt l=20n nfin=240 $ one up unit
Nrep_2 rep_1 pref vdd vdd pmos_lvt l=20n nfin=120
Nrep_switch rep_d vss rep_s vdd pmos_slvt l=20n nfin=32 $ ring switch density at code 10
Ncascode rep_n vcas rep_d vdd pmos_slvt l=20n nfin=64 $ 1 uA per fin, as the level diode
Nlevel vcas vcas vring vdd pmos_slvt l=20n nfin=16
Nlevel_sink1 vcas rep_n level_sink vss nmos_lvt l=20n nfin=10 $ a sixth of the down diode
Nlevel_sink2 level_sink rep_n vss vss nmos_lvt l=20n nfin=5
Clevel vcas vss {0.1p*cap_scale}
Ndiode_n1 rep_n rep_n diode_n vss nmos_lvt l=20n nfin=60 $ one down unit
Ndiode_n2 diode_n rep_n vss vss nmos_lvt l=20n nfin=30

* The nbias leg keeps a current in the level diode while the replica is off.
* Without it a start with vcas high held the replica, and so the sinks, off.
Nlevel_start1 vcas nbias level_start vss nmos_lvt l=20n nfin=1 $ 5 uA
Nlevel_start2 level_start nbias vss vss nmos_lvt l=20n nfin=1

* SEGMENT GATES
* The gate lines stay biased while en is low, so en needs no settling time.
Npass_p3 gate_p3 code3b pref vdd pmos_slvt l=20n nfin=48 $ slvt conducts at Vsg = pref
Noff_p3 gate_p3 code3 vdd vdd pmos_lvt l=20n nfin=2
Npass_p2 gate_p2 code2b pref vdd pmos_slvt l=20n nfin=24
Noff_p2 gate_p2 code2 vdd vdd pmos_lvt l=20n nfin=2
Npass_p1 gate_p1 code1b pref vdd pmos_slvt l=20n nfin=12
Noff_p1 gate_p1 code1 vdd vdd pmos_lvt l=20n nfin=2
Npass_p0 gate_p0 code0b pref vdd pmos_slvt l=20n nfin=6
Noff_p0 gate_p0 code0 vdd vdd pmos_lvt l=20n nfin=2
Npass_n3 gate_n3 code3 rep_n vss nmos_slvt l=20n nfin=16 $ scaled with the gate load like the p side
Noff_n3 gate_n3 code3b vss vss nmos_lvt l=20n nfin=2
Npass_n2 gate_n2 code2 rep_n vss nmos_slvt l=20n nfin=8
Noff_n2 gate_n2 code2b vss vss nmos_lvt l=20n nfin=2
Npass_n1 gate_n1 code1 rep_n vss nmos_slvt l=20n nfin=4
Noff_n1 gate_n1 code1b vss vss nmos_lvt l=20n nfin=2
Npass_n0 gate_n0 code0 rep_n vss nmos_slvt l=20n nfin=2
Noff_n0 gate_n0 code0b vss vss nmos_lvt l=20n nfin=2

* GATE BYPASS
* Against the source nodes' coupling through the 1920-fin drains, small enough
* that the lines settle within about a nanosecond of pref.
Cbypass_p3 gate_p3 vdd {100f*cap_scale}
Cbypass_p2 gate_p2 vdd {50f*cap_scale}
Cbypass_p1 gate_p1 vdd {25f*cap_scale}
Cbypass_p0 gate_p0 vdd {12.5f*cap_scale}
Cbypass_n3 gate_n3 vss {100f*cap_scale}
Cbypass_n2 gate_n2 vss {50f*cap_scale}
Cbypass_n1 gate_n1 vss {25f*cap_scale}
Cbypass_n0 gate_n0 vss {12.5f*cap_scale}

* UP SOURCES
* A unit (about 60 uA at vint = 0.325 V) is a pair in series, the lower device
* at 0.5 uA per fin and the top one twice as wide. At vring = 0.55 V and ss only
* about 0.11 V is left across the source and its switch, and the replica carries
* the same droop to the sinks.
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

* SWITCH DRIVERS
* Each switch gate is two stages from the detector output that drives the same
* switch in pump_int, so both pumps see the detector's skew the same way round.
* A low en holds both ring switches off and both dummy switches on.
* Each steering pair makes before it breaks, by about 8 ps at tt. While both
* switches of a pair conduct, the dummy is tied to vring, which the leading edge
* has kicked away from it, so part of a short pulse flows back: a 15 ps overlap
* took about 1.2 fC from every skewed event. With no overlap short pulses gained
* 2 to 3 ps instead, because the lagging pulse of a skewed event leaves the
* detector about 4 ps shorter than those of a zero-error event.
Nup_on_p1 up_on_p enb vdd vdd pmos_lvt l=20n nfin=12 $ ring_p falls first
Nup_on_p2 up_on upb up_on_p vdd pmos_lvt l=20n nfin=12
Nup_on_n1 up_on upb vss vss nmos_lvt l=20n nfin=4
Nup_on_n2 up_on enb vss vss nmos_lvt l=20n nfin=2
Nup_off_p1 up_off up vdd vdd pmos_lvt l=20n nfin=5 $ this stage trims the phase hit at zero error
Nup_off_p2 up_off en vdd vdd pmos_lvt l=20n nfin=2
Nup_off_n1 up_off up up_off_n vss nmos_lvt l=20n nfin=8
Nup_off_n2 up_off_n en vss vss nmos_lvt l=20n nfin=8
Ndn_on_n1 dn_on dn dn_on_n vss nmos_lvt l=20n nfin=14 $ mirror of the up side
Ndn_on_n2 dn_on_n en vss vss nmos_lvt l=20n nfin=14
Ndn_on_p1 dn_on dn vdd vdd pmos_lvt l=20n nfin=4
Ndn_on_p2 dn_on en vdd vdd pmos_lvt l=20n nfin=2
Ndn_off_p1 dn_off_p enb vdd vdd pmos_lvt l=20n nfin=7 $ sizes on this side set the dn overlap
Ndn_off_p2 dn_off dnb dn_off_p vdd pmos_lvt l=20n nfin=7
Ndn_off_n1 dn_off dnb vss vss nmos_lvt l=20n nfin=7
Ndn_off_n2 dn_off enb vss vss nmos_lvt l=20n nfin=2
Nring_p_n ring_p up_on vss vss nmos_lvt l=20n nfin=32 $ 160-fin switch gate
Nring_p_p ring_p up_on vdd vdd pmos_lvt l=20n nfin=20
Ndummy_p_n dummy_p up_off vss vss nmos_lvt l=20n nfin=32
Ndummy_p_p dummy_p up_off vdd vdd pmos_lvt l=20n nfin=20
Nring_n_p ring_n dn_on vdd vdd pmos_lvt l=20n nfin=32
Nring_n_n ring_n dn_on vss vss nmos_lvt l=20n nfin=16
Ndummy_n_p dummy_n dn_off vdd vdd pmos_lvt l=20n nfin=32
Ndummy_n_n dummy_n dn_off vss vss nmos_lvt l=20n nfin=16

* STEERING
* The switches are kept small because their edge charge, not the current, sets
* the gain of short pulses. 320 fins made a 20 ps pulse move the ring by a
* quarter less per picosecond than a 200 ps one.
Nsteer_up vring ring_p source_p vdd pmos_slvt l=20n nfin=160 $ up current 13 % lower at vring = 0.55 V than at 0.45 V, ss, code 8
Nsteer_up_dummy dummy dummy_p source_p vdd pmos_slvt l=20n nfin=160 $ twin of the output switch
Nsteer_dn vring ring_n source_n vss nmos_slvt l=20n nfin=160 $ same gate load as the up pair
Nsteer_dn_dummy dummy dummy_n source_n vss nmos_slvt l=20n nfin=160

* DUMMY FOLLOWER
* The idle currents land on the dummy node, which is held at the mean of vring.
* About 0.2 fC per millivolt between the two is shared into vring at each
* switching edge, so the follower is a two-stage amplifier with a class-A output
* that holds the node within about 2 mV at every corner.
Rmean vring vring_mean {2k*res_scale} $ 0.2 ns, tracks vring's start-up and ignores its ripple
Cmean vring_mean vss {100f*cap_scale}
Ntail_1 tail nbias tail_n vss nmos_lvt l=20n nfin=8 $ 40 uA
Ntail_2 tail_n nbias vss vss nmos_lvt l=20n nfin=8
Nin_dummy side_a dummy tail vss nmos_slvt l=20n nfin=40 $ weak inversion from vring = 0.35 V
Nin_mean amp_out vring_mean tail vss nmos_slvt l=20n nfin=40
Nload_a1 side_a side_a load_a vdd pmos_slvt l=20n nfin=256 $ low diode voltage keeps the pair saturated at 0.55 V, ss
Nload_a2 load_a side_a vdd vdd pmos_slvt l=20n nfin=64
Nload_b1 amp_out side_a load_b vdd pmos_slvt l=20n nfin=256
Nload_b2 load_b side_a vdd vdd pmos_slvt l=20n nfin=64
Nout_p1 dummy amp_out out_p vdd pmos_slvt l=20n nfin=2560 $ ten loads, 200 uA
Nout_p2 out_p amp_out vdd vdd pmos_slvt l=20n nfin=640
Nout_n1 dummy nbias out_n vss nmos_lvt l=20n nfin=40 $ 200 uA standing sink
Nout_n2 out_n nbias vss vss nmos_lvt l=20n nfin=40
Ccomp amp_out comp {250f*cap_scale} $ about 360 MHz unity gain, below the 600 MHz dummy pole
Rzero comp dummy {200*res_scale}
Cdummy dummy vss {1.5p*cap_scale} $ 20 mV for a 50 ps one-sided pulse

* WIRE LOAD
Cw_enb enb vss {cwire}
Cw_code3b code3b vss {cwire}
Cw_code2b code2b vss {cwire}
Cw_code1b code1b vss {cwire}
Cw_code0b code0b vss {cwire}
Cw_copy_1 copy_1 vss {cwire}
Cw_copy_2 copy_2 vss {cwire}
Cw_copy_n copy_n vss {cwire}
Cw_copy_s copy_s vss {cwire}
Cw_pref pref vss {cwire}
Cw_ref_sink ref_sink vss {cwire}
Cw_diode_p diode_p vss {cwire}
Cw_sense sense vss {cwire}
Cw_sense_p sense_p vss {cwire}
Cw_sense_n1 sense_n1 vss {cwire}
Cw_sense_n2 sense_n2 vss {cwire}
Cw_sense_n3 sense_n3 vss {cwire}
Cw_pull_gate pull_gate vss {cwire}
Cw_rep_s rep_s vss {cwire}
Cw_rep_1 rep_1 vss {cwire}
Cw_rep_d rep_d vss {cwire}
Cw_rep_n rep_n vss {cwire}
Cw_vcas vcas vss {cwire}
Cw_level_sink level_sink vss {cwire}
Cw_level_start level_start vss {cwire}
Cw_diode_n diode_n vss {cwire}
Cw_gate_p3 gate_p3 vss {cwire}
Cw_gate_p2 gate_p2 vss {cwire}
Cw_gate_p1 gate_p1 vss {cwire}
Cw_gate_p0 gate_p0 vss {cwire}
Cw_gate_n3 gate_n3 vss {cwire}
Cw_gate_n2 gate_n2 vss {cwire}
Cw_gate_n1 gate_n1 vss {cwire}
Cw_gate_n0 gate_n0 vss {cwire}
Cw_up3_1 up3_1 vss {cwire}
Cw_up2_1 up2_1 vss {cwire}
Cw_up1_1 up1_1 vss {cwire}
Cw_up0_1 up0_1 vss {cwire}
Cw_dn3_1 dn3_1 vss {cwire}
Cw_dn2_1 dn2_1 vss {cwire}
Cw_dn1_1 dn1_1 vss {cwire}
Cw_dn0_1 dn0_1 vss {cwire}
Cw_up_on up_on vss {cwire}
Cw_up_on_p up_on_p vss {cwire}
Cw_up_off up_off vss {cwire}
Cw_up_off_n up_off_n vss {cwire}
Cw_dn_on dn_on vss {cwire}
Cw_dn_on_n dn_on_n vss {cwire}
Cw_dn_off dn_off vss {cwire}
Cw_dn_off_p dn_off_p vss {cwire}
Cw_ring_p ring_p vss {cwire}
Cw_dummy_p dummy_p vss {cwire}
Cw_ring_n ring_n vss {cwire}
Cw_dummy_n dummy_n vss {cwire}
Cw_source_p source_p vss {cwire}
Cw_source_n source_n vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_vring_mean vring_mean vss {cwire}
Cw_tail tail vss {cwire}
Cw_tail_n tail_n vss {cwire}
Cw_side_a side_a vss {cwire}
Cw_load_a load_a vss {cwire}
Cw_load_b load_b vss {cwire}
Cw_amp_out amp_out vss {cwire}
Cw_comp comp vss {cwire}
Cw_out_p out_p vss {cwire}
Cw_out_n out_n vss {cwire}
Cw_vring vring vss {cwire}
.ends

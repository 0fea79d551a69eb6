.subckt bias vint pd vtail nbias pbias vmid vdd vss

* POWER-DOWN
Nmpp pdb pd vdd vdd pmos_lvt l=20n nfin=1 $ static control
Nmpn pdb pd vss vss nmos_lvt l=20n nfin=1
Nmd1 pcore pdb vdd vdd pmos_lvt l=20n nfin=1 $ core off
Nmd2 ncore pd vss vss nmos_lvt l=20n nfin=1
Nmd3 vtail pdb vdd vdd pmos_lvt l=20n nfin=4 $ stops the ring tail
Nmd4 amp pd vss vss nmos_lvt l=20n nfin=1

* CONSTANT-GM CORE
* The NMOS pair runs in weak inversion, so the current is kT/q*ln(8)/Rs. Its rise
* with temperature cancels the resistor spread of the slow and fast corners.
* Each stack has a low-threshold device at its drain end, which holds the drain
* of the devices below it, so the current moves about 0.1 per volt with vdd
* against 0.4 for a stack of one flavour. The core runs at 40 uA because its
* noise reaches the ring tail through the offset sink.
Nmc1a pa pcore vdd vdd pmos_rvt l=20n nfin=32 $ 1:1 mirror
Nmc1b pa2 pcore pa vdd pmos_lvt l=20n nfin=32
Nmc1c pcore pcore pa2 vdd pmos_slvt l=20n nfin=32
Nmc2a pb pcore vdd vdd pmos_rvt l=20n nfin=32
Nmc2b pb2 pcore pb vdd pmos_lvt l=20n nfin=32
Nmc2c ncore pcore pb2 vdd pmos_slvt l=20n nfin=32
Nmc3a nca ncore vss vss nmos_lvt l=20n nfin=128 $ weak inversion at 40 uA
Nmc3b nca2 ncore nca vss nmos_lvt l=20n nfin=128
Nmc3c ncore ncore nca2 vss nmos_slvt l=20n nfin=128
Nmc4a ncb ncore sres vss nmos_lvt l=20n nfin=1024 $ eight times Nmc3
Nmc4b ncb2 ncore ncb vss nmos_lvt l=20n nfin=1024
Nmc4c pcore ncore ncb2 vss nmos_slvt l=20n nfin=1024
Rs sres vss {1531*res_scale}

* START-UP
* The rvt stack sources well under a microamp, so Nms8 holds the kick gate low
* once the core runs.
Nms1 kick vss s1 vdd pmos_rvt l=20n nfin=1
Nms2 s1 vss s2 vdd pmos_rvt l=20n nfin=1
Nms3 s2 vss s3 vdd pmos_rvt l=20n nfin=1
Nms4 s3 vss s4 vdd pmos_rvt l=20n nfin=1
Nms5 s4 vss s5 vdd pmos_rvt l=20n nfin=1
Nms6 s5 vss vdd vdd pmos_rvt l=20n nfin=1
Nms7 kick pd vss vss nmos_lvt l=20n nfin=1
Nms8 kick ncore vss vss nmos_slvt l=20n nfin=8 $ strong sense at the weak-inversion gate
Nms9 pcore kick vss vss nmos_rvt l=20n nfin=1 $ low leakage while off

* PUMP BIAS OUTPUTS
* 10 uA diode stacks, two lvt nfin=2 in series, the pumps' mirror reference.
* The mirrors from the core copy its stacks.
Nmo1a oa pcore vdd vdd pmos_rvt l=20n nfin=8 $ a quarter of the core
Nmo1b oa2 pcore oa vdd pmos_lvt l=20n nfin=8
Nmo1c nbias pcore oa2 vdd pmos_slvt l=20n nfin=8
Nmo2a ob nbias vss vss nmos_lvt l=20n nfin=2
Nmo2b nbias nbias ob vss nmos_lvt l=20n nfin=2
Nmo3a od ncore vss vss nmos_lvt l=20n nfin=32 $ a quarter of the core
Nmo3b od2 ncore od vss nmos_lvt l=20n nfin=32
Nmo3c pbias ncore od2 vss nmos_slvt l=20n nfin=32
Nmo4a oc pbias vdd vdd pmos_lvt l=20n nfin=2
Nmo4b pbias pbias oc vdd pmos_lvt l=20n nfin=2
Cnbias nbias vss {50e-15*cap_scale}
Cpbias pbias vdd {50e-15*cap_scale}

* REPLICA LOOP
* The amplifier holds vrep at vint less about 40 mV, so the replica carries
* vrep/Rv plus the 8 uA offset sink, and the ring tail 48 times that. The
* replica's drain is vrep itself, which sits at or a little under vring over the
* vint range, so the replica never has less headroom than the tail and both
* follow vdd alike.
Nma1 atail pbias vdd vdd pmos_lvt l=20n nfin=2 $ about 12 uA
Nma2 amin vint atail vdd pmos_slvt l=20n nfin=48 $ three times Nma3 for the 40 mV offset, low vsg for vint up to 0.45 V
Nma3 amp vrep atail vdd pmos_slvt l=20n nfin=16
Nma4 ama amin vss vss nmos_slvt l=20n nfin=8 $ stacked for gain
Nma5 amin amin ama vss nmos_slvt l=20n nfin=8
Nma6 amb amin vss vss nmos_slvt l=20n nfin=8
Nma7 amp amin amb vss nmos_slvt l=20n nfin=8
Ccomp amp vss {1000e-15*cap_scale} $ under 16 % overshoot on a vint step at ff, the pole over 150 MHz at ss

Nmg1 g1 vtail vdd vdd pmos_lvt l=20n nfin=48 $ diode, twice the replica, holds the second pole high
Nmg2 g2 vtail g1 vdd pmos_lvt l=20n nfin=48
Nmg3 vtail vtail g2 vdd pmos_lvt l=20n nfin=48
Nmx vtail amp vss vss nmos_slvt l=20n nfin=48 $ low gate voltage for amplifier headroom

Nmr1 r1 vtail vdd vdd pmos_lvt l=20n nfin=24 $ 1/48 of the ring tail
Nmr2 r2 vtail r1 vdd pmos_lvt l=20n nfin=24
Nmr3 vrep vtail r2 vdd pmos_lvt l=20n nfin=24
Rv vrep vss {14e3*res_scale}
Nmo5a oe ncore vss vss nmos_lvt l=20n nfin=26 $ about 8 uA, narrows the fine range
Nmo5b oe2 ncore oe vss nmos_lvt l=20n nfin=26
Nmo5c vrep ncore oe2 vss nmos_slvt l=20n nfin=26

* PARK VOLTAGE
R1 vdd vmid {13.75e3*res_scale}
R2 vmid mlow {11.25e3*res_scale}
Nmm mlow pdb vss vss nmos_lvt l=20n nfin=8 $ small against R2

* WIRE LOAD
Cw_pdb pdb vss {cwire}
Cw_pa pa vss {cwire}
Cw_pa2 pa2 vss {cwire}
Cw_pb pb vss {cwire}
Cw_pb2 pb2 vss {cwire}
Cw_pcore pcore vss {cwire}
Cw_ncore ncore vss {cwire}
Cw_sres sres vss {cwire}
Cw_nca nca vss {cwire}
Cw_ncb ncb vss {cwire}
Cw_nca2 nca2 vss {cwire}
Cw_ncb2 ncb2 vss {cwire}
Cw_kick kick vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_oa oa vss {cwire}
Cw_oa2 oa2 vss {cwire}
Cw_ob ob vss {cwire}
Cw_oc oc vss {cwire}
Cw_od od vss {cwire}
Cw_od2 od2 vss {cwire}
Cw_oe oe vss {cwire}
Cw_oe2 oe2 vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_atail atail vss {cwire}
Cw_amin amin vss {cwire}
Cw_ama ama vss {cwire}
Cw_amb amb vss {cwire}
Cw_amp amp vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_vtail vtail vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_vrep vrep vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_mlow mlow vss {cwire}
.ends

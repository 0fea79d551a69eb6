.subckt monitor i ib q qb sel1 sel0 swap dac5 dac4 dac3 dac2 dac1 dac0 clk pd dec vdd vss

* sel1 sel0 decode
*   00  I against Q
*   01  duty of I
*   10  duty of Q
*   11  duty of Ib
* The XOR pair reads the first input (I, Ib or low) against the second (Q or low).
* A tied input turns the pair into the clock against its own inversion.

* CONTROL DECODE
Nmnpd pdb pd vss vss nmos_lvt l=20n nfin=1
Nmppd pdb pd vdd vdd pmos_lvt l=20n nfin=1
Nmns1 sel1b sel1 vss vss nmos_lvt l=20n nfin=4
Nmps1 sel1b sel1 vdd vdd pmos_lvt l=20n nfin=4
Nmns1i sel1i sel1b vss vss nmos_lvt l=20n nfin=4
Nmps1i sel1i sel1b vdd vdd pmos_lvt l=20n nfin=4
Nmns0 sel0b sel0 vss vss nmos_lvt l=20n nfin=4
Nmps0 sel0b sel0 vdd vdd pmos_lvt l=20n nfin=4
Nmns0i sel0i sel0b vss vss nmos_lvt l=20n nfin=4
Nmps0i sel0i sel0b vdd vdd pmos_lvt l=20n nfin=4
Nmnsw swapb swap vss vss nmos_lvt l=20n nfin=4
Nmpsw swapb swap vdd vdd pmos_lvt l=20n nfin=4
Nmnswi swapi swapb vss vss nmos_lvt l=20n nfin=4
Nmpswi swapi swapb vdd vdd pmos_lvt l=20n nfin=4

* The gate lines of the selection carry both inputs, so each is held by a
* capacitor. Without them an edge of one input moves the other by 0.3 ps.
Cdsel1b sel1b vss {20f*cap_scale}
Cdsel1i sel1i vss {20f*cap_scale}
Cdsel0b sel0b vss {20f*cap_scale}
Cdsel0i sel0i vss {20f*cap_scale}
Cdswapb swapb vss {20f*cap_scale}
Cdswapi swapi vss {20f*cap_scale}

* input enables, low in power-down
Nmnei1 en_i pd vss vss nmos_lvt l=20n nfin=1
Nmnei2 en_i sel1 vss vss nmos_lvt l=20n nfin=1
Nmpei1 en_i_s pd vdd vdd pmos_lvt l=20n nfin=1
Nmpei2 en_i sel1 en_i_s vdd pmos_lvt l=20n nfin=1
Nmndi dis_i en_i vss vss nmos_lvt l=20n nfin=1
Nmpdi dis_i en_i vdd vdd pmos_lvt l=20n nfin=1

Nmneq1 en_q pd vss vss nmos_lvt l=20n nfin=1
Nmneq2 en_q sel0 vss vss nmos_lvt l=20n nfin=1
Nmpeq1 en_q_s pd vdd vdd pmos_lvt l=20n nfin=1
Nmpeq2 en_q sel0 en_q_s vdd pmos_lvt l=20n nfin=1
Nmndq dis_q en_q vss vss nmos_lvt l=20n nfin=1
Nmpdq dis_q en_q vdd vdd pmos_lvt l=20n nfin=1

Nmneb1 en_ib pd vss vss nmos_lvt l=20n nfin=1
Nmneb2 en_ib sel1b vss vss nmos_lvt l=20n nfin=1
Nmneb3 en_ib sel0b vss vss nmos_lvt l=20n nfin=1
Nmpeb1 en_ib_s1 pd vdd vdd pmos_lvt l=20n nfin=1
Nmpeb2 en_ib_s2 sel1b en_ib_s1 vdd pmos_lvt l=20n nfin=1
Nmpeb3 en_ib sel0b en_ib_s2 vdd pmos_lvt l=20n nfin=1
Nmndb dis_ib en_ib vss vss nmos_lvt l=20n nfin=1
Nmpdb dis_ib en_ib vdd vdd pmos_lvt l=20n nfin=1

* rail exchange of the second input, quadrature with swap only
Nmnrx1 rxc sel1 vss vss nmos_lvt l=20n nfin=1
Nmnrx2 rxc sel0 vss vss nmos_lvt l=20n nfin=1
Nmnrx3 rxc swapb vss vss nmos_lvt l=20n nfin=1
Nmprx1 rxc_s1 sel1 vdd vdd pmos_lvt l=20n nfin=1
Nmprx2 rxc_s2 sel0 rxc_s1 vdd pmos_lvt l=20n nfin=1
Nmprx3 rxc swapb rxc_s2 vdd pmos_lvt l=20n nfin=1
Nmnrxb rxcb rxc vss vss nmos_lvt l=20n nfin=4
Nmprxb rxcb rxc vdd vdd pmos_lvt l=20n nfin=4
Cdrxc rxc vss {20f*cap_scale}
Cdrxcb rxcb vss {20f*cap_scale}

* comparator clock, held low in power-down
Nmnck clkb clk vss vss nmos_lvt l=20n nfin=1
Nmpck clkb clk vdd vdd pmos_lvt l=20n nfin=1
Nmnck1 ck clkb vss vss nmos_lvt l=20n nfin=2
Nmnck2 ck pd vss vss nmos_lvt l=20n nfin=2
Nmpck1 ck_s pd vdd vdd pmos_lvt l=20n nfin=4
Nmpck2 ck clkb ck_s vdd pmos_lvt l=20n nfin=4

* ladder code complements
Nmnd5 dac5b dac5 vss vss nmos_lvt l=20n nfin=1
Nmpd5 dac5b dac5 vdd vdd pmos_lvt l=20n nfin=1
Nmnd4 dac4b dac4 vss vss nmos_lvt l=20n nfin=1
Nmpd4 dac4b dac4 vdd vdd pmos_lvt l=20n nfin=1
Nmnd3 dac3b dac3 vss vss nmos_lvt l=20n nfin=1
Nmpd3 dac3b dac3 vdd vdd pmos_lvt l=20n nfin=1
Nmnd2 dac2b dac2 vss vss nmos_lvt l=20n nfin=1
Nmpd2 dac2b dac2 vdd vdd pmos_lvt l=20n nfin=1
Nmnd1 dac1b dac1 vss vss nmos_lvt l=20n nfin=1
Nmpd1 dac1b dac1 vdd vdd pmos_lvt l=20n nfin=1
Nmnd0 dac0b dac0 vss vss nmos_lvt l=20n nfin=1
Nmpd0 dac0b dac0 vdd vdd pmos_lvt l=20n nfin=1

* INPUT INVERTERS
* One nfin=2 inverter per clock. The header turns a clock that is not selected
* off, the footer is always on to keep both stacks alike, and the output is
* then clamped low. qb has an inverter that is never enabled, to load the
* four phases alike.
Nmphi ri_u dis_i vdd vdd pmos_lvt l=20n nfin=10
Nmpri ri i ri_u vdd pmos_lvt l=20n nfin=2
Nmnri ri i ri_d vss nmos_lvt l=20n nfin=2
Nmnfi ri_d vdd vss vss nmos_lvt l=20n nfin=6
Nmnci ri dis_i vss vss nmos_lvt l=20n nfin=1
Nmnki ri_u dis_i vss vss nmos_lvt l=20n nfin=1

Nmphb rib_u dis_ib vdd vdd pmos_lvt l=20n nfin=10
Nmprb rib ib rib_u vdd pmos_lvt l=20n nfin=2
Nmnrb rib ib rib_d vss nmos_lvt l=20n nfin=2
Nmnfb rib_d vdd vss vss nmos_lvt l=20n nfin=6
Nmncb rib dis_ib vss vss nmos_lvt l=20n nfin=1
Nmnkb rib_u dis_ib vss vss nmos_lvt l=20n nfin=1

Nmphq rq_u dis_q vdd vdd pmos_lvt l=20n nfin=10
Nmprq rq q rq_u vdd pmos_lvt l=20n nfin=2
Nmnrq rq q rq_d vss nmos_lvt l=20n nfin=2
Nmnfq rq_d vdd vss vss nmos_lvt l=20n nfin=6
Nmncq rq dis_q vss vss nmos_lvt l=20n nfin=1
Nmnkq rq_u dis_q vss vss nmos_lvt l=20n nfin=1

Nmphd rqb_u vdd vdd vdd pmos_lvt l=20n nfin=10
Nmprd rqb qb rqb_u vdd pmos_lvt l=20n nfin=2
Nmnrd rqb qb rqb_d vss nmos_lvt l=20n nfin=2
Nmnfd rqb_d vdd vss vss nmos_lvt l=20n nfin=6
Nmncd rqb vdd vss vss nmos_lvt l=20n nfin=1
Nmnkd rqb_u vdd vss vss nmos_lvt l=20n nfin=1

* LEAF DRIVERS
* Every leaf of the selection has its own driver, so that no driver in use
* carries a leaf that is switched off further on. p is the clock, n its
* inversion one stage later. Spare inverters give every input inverter the
* same load.
Nmnpia pia ri vss vss nmos_lvt l=20n nfin=1
Nmppia pia ri vdd vdd pmos_lvt l=20n nfin=1
Nmnpib pib ri vss vss nmos_lvt l=20n nfin=1
Nmppib pib ri vdd vdd pmos_lvt l=20n nfin=1
Nmnpic pic ri vss vss nmos_lvt l=20n nfin=1
Nmppic pic ri vdd vdd pmos_lvt l=20n nfin=1
Nmnti ti ri vss vss nmos_lvt l=20n nfin=1
Nmpti ti ri vdd vdd pmos_lvt l=20n nfin=1
Nmnni ni ti vss vss nmos_lvt l=20n nfin=1
Nmpni ni ti vdd vdd pmos_lvt l=20n nfin=1

Nmnpqa pqa rq vss vss nmos_lvt l=20n nfin=1
Nmppqa pqa rq vdd vdd pmos_lvt l=20n nfin=1
Nmnpqb pqb rq vss vss nmos_lvt l=20n nfin=1
Nmppqb pqb rq vdd vdd pmos_lvt l=20n nfin=1
Nmnpqc pqc rq vss vss nmos_lvt l=20n nfin=1
Nmppqc pqc rq vdd vdd pmos_lvt l=20n nfin=1
Nmntq tq rq vss vss nmos_lvt l=20n nfin=1
Nmptq tq rq vdd vdd pmos_lvt l=20n nfin=1
Nmnnq nq tq vss vss nmos_lvt l=20n nfin=1
Nmpnq nq tq vdd vdd pmos_lvt l=20n nfin=1

Nmnpba pba rib vss vss nmos_lvt l=20n nfin=1
Nmppba pba rib vdd vdd pmos_lvt l=20n nfin=1
Nmntb tb rib vss vss nmos_lvt l=20n nfin=1
Nmptb tb rib vdd vdd pmos_lvt l=20n nfin=1
Nmnnb nb tb vss vss nmos_lvt l=20n nfin=1
Nmpnb nb tb vdd vdd pmos_lvt l=20n nfin=1
Nmnub ub rib vss vss nmos_lvt l=20n nfin=1
Nmpub ub rib vdd vdd pmos_lvt l=20n nfin=1
Nmnvb vb rib vss vss nmos_lvt l=20n nfin=1
Nmpvb vb rib vdd vdd pmos_lvt l=20n nfin=1

Nmnud ud rqb vss vss nmos_lvt l=20n nfin=1
Nmpud ud rqb vdd vdd pmos_lvt l=20n nfin=1
Nmnvd vd rqb vss vss nmos_lvt l=20n nfin=1
Nmpvd vd rqb vdd vdd pmos_lvt l=20n nfin=1
Nmnwd wd rqb vss vss nmos_lvt l=20n nfin=1
Nmpwd wd rqb vdd vdd pmos_lvt l=20n nfin=1
Nmntd td rqb vss vss nmos_lvt l=20n nfin=1
Nmptd td rqb vdd vdd pmos_lvt l=20n nfin=1

* INPUT SELECTION
* The first input picks by swap, then sel0, then sel1. swap exchanges I and Q
* for quadrature. For a duty reading it feeds the clock in with the opposite
* polarity, so everything behind the first level sees rise and fall exchanged
* and its asymmetry cancels in the mean of the two readings. Each leaf has a
* buffer that drives the rest of the tree.
*   sel  swap low  swap high
*   00   I         Q
*   01   I         not I
*   10   Q         not Q
*   11   Ib        not Ib
Nmnf00a f00 swapb pia vss nmos_lvt l=20n nfin=2
Nmpf00a f00 swapi pia vdd pmos_lvt l=20n nfin=2
Nmnf00b f00 swapi pqa vss nmos_lvt l=20n nfin=2
Nmpf00b f00 swapb pqa vdd pmos_lvt l=20n nfin=2
Nmnl00 f00b f00 vss vss nmos_lvt l=20n nfin=2
Nmpl00 f00b f00 vdd vdd pmos_lvt l=20n nfin=2
Nmnf01a f01 swapb pib vss nmos_lvt l=20n nfin=2
Nmpf01a f01 swapi pib vdd pmos_lvt l=20n nfin=2
Nmnf01b f01 swapi ni vss nmos_lvt l=20n nfin=2
Nmpf01b f01 swapb ni vdd pmos_lvt l=20n nfin=2
Nmnl01 f01b f01 vss vss nmos_lvt l=20n nfin=2
Nmpl01 f01b f01 vdd vdd pmos_lvt l=20n nfin=2
Nmnf10a f10 swapb pqb vss nmos_lvt l=20n nfin=2
Nmpf10a f10 swapi pqb vdd pmos_lvt l=20n nfin=2
Nmnf10b f10 swapi nq vss nmos_lvt l=20n nfin=2
Nmpf10b f10 swapb nq vdd pmos_lvt l=20n nfin=2
Nmnl10 f10b f10 vss vss nmos_lvt l=20n nfin=2
Nmpl10 f10b f10 vdd vdd pmos_lvt l=20n nfin=2
Nmnf11a f11 swapb pba vss nmos_lvt l=20n nfin=2
Nmpf11a f11 swapi pba vdd pmos_lvt l=20n nfin=2
Nmnf11b f11 swapi nb vss nmos_lvt l=20n nfin=2
Nmpf11b f11 swapb nb vdd pmos_lvt l=20n nfin=2
Nmnl11 f11b f11 vss vss nmos_lvt l=20n nfin=2
Nmpl11 f11b f11 vdd vdd pmos_lvt l=20n nfin=2
Nmnf0a f0 sel0b f00b vss nmos_lvt l=20n nfin=4
Nmpf0a f0 sel0i f00b vdd pmos_lvt l=20n nfin=4
Nmnf0b f0 sel0i f01b vss nmos_lvt l=20n nfin=4
Nmpf0b f0 sel0b f01b vdd pmos_lvt l=20n nfin=4
Nmnf1a f1 sel0b f10b vss nmos_lvt l=20n nfin=4
Nmpf1a f1 sel0i f10b vdd pmos_lvt l=20n nfin=4
Nmnf1b f1 sel0i f11b vss nmos_lvt l=20n nfin=4
Nmpf1b f1 sel0b f11b vdd pmos_lvt l=20n nfin=4
Nmnfl0 fa sel1b f0 vss nmos_lvt l=20n nfin=4
Nmpfl0 fa sel1i f0 vdd pmos_lvt l=20n nfin=4
Nmnfl1 fa sel1i f1 vss nmos_lvt l=20n nfin=4
Nmpfl1 fa sel1b f1 vdd pmos_lvt l=20n nfin=4

* The second input is Q or I in quadrature and held at the idle level
* otherwise, through three levels like the first.
Nmns00a s00 swapb pqc vss nmos_lvt l=20n nfin=2
Nmps00a s00 swapi pqc vdd pmos_lvt l=20n nfin=2
Nmns00b s00 swapi pic vss nmos_lvt l=20n nfin=2
Nmps00b s00 swapb pic vdd pmos_lvt l=20n nfin=2
Nmnm00 s00b s00 vss vss nmos_lvt l=20n nfin=2
Nmpm00 s00b s00 vdd vdd pmos_lvt l=20n nfin=2
Nmns0a s0 sel0b s00b vss nmos_lvt l=20n nfin=4
Nmps0a s0 sel0i s00b vdd pmos_lvt l=20n nfin=4
Nmns0b s0 sel0i vdd vss nmos_lvt l=20n nfin=4
Nmps0b s0 sel0b vdd vdd pmos_lvt l=20n nfin=4
Nmnsa0 sa sel1b s0 vss nmos_lvt l=20n nfin=4
Nmpsa0 sa sel1i s0 vdd pmos_lvt l=20n nfin=4
Nmnsa1 sa sel1i vdd vss nmos_lvt l=20n nfin=4
Nmpsa1 sa sel1b vdd vdd pmos_lvt l=20n nfin=4

* rails of both inputs
* Each rail is two stages from the tree, one of them a gate held on, and weak
* cross-coupled inverters pull the crossings of the pair together.
Nmnfr fab fa vss vss nmos_lvt l=20n nfin=4
Nmpfr fab fa vdd vdd pmos_lvt l=20n nfin=4
Nmnft fat fab vss vss nmos_lvt l=20n nfin=4
Nmpft fat fab vdd vdd pmos_lvt l=20n nfin=4
Nmnfg fad vdd fa vss nmos_lvt l=20n nfin=4
Nmpfg fad vss fa vdd pmos_lvt l=20n nfin=4
Nmnfc fac fad vss vss nmos_lvt l=20n nfin=4
Nmpfc fac fad vdd vdd pmos_lvt l=20n nfin=4
Nmnfk1 fac fat vss vss nmos_lvt l=20n nfin=1
Nmpfk1 fac fat vdd vdd pmos_lvt l=20n nfin=1
Nmnfk2 fat fac vss vss nmos_lvt l=20n nfin=1
Nmpfk2 fat fac vdd vdd pmos_lvt l=20n nfin=1

Nmnsr sab sa vss vss nmos_lvt l=20n nfin=4
Nmpsr sab sa vdd vdd pmos_lvt l=20n nfin=4
Nmnst sat sab vss vss nmos_lvt l=20n nfin=4
Nmpst sat sab vdd vdd pmos_lvt l=20n nfin=4
Nmnsg sad vdd sa vss nmos_lvt l=20n nfin=4
Nmpsg sad vss sa vdd pmos_lvt l=20n nfin=4
Nmnsc sac sad vss vss nmos_lvt l=20n nfin=4
Nmpsc sac sad vdd vdd pmos_lvt l=20n nfin=4
Nmnsk1 sac sat vss vss nmos_lvt l=20n nfin=1
Nmpsk1 sac sat vdd vdd pmos_lvt l=20n nfin=1
Nmnsk2 sat sac vss vss nmos_lvt l=20n nfin=1
Nmpsk2 sat sac vdd vdd pmos_lvt l=20n nfin=1

* RAIL EXCHANGE
* In quadrature swap turns the XOR gate into XNOR by exchanging the rails of
* the second input. The first input passes an equal pair of gates held on.
Nmnwa0 ra vdd fat vss nmos_lvt l=20n nfin=4
Nmpwa0 ra vss fat vdd pmos_lvt l=20n nfin=4
Nmnwa1 ra vss fac vss nmos_lvt l=20n nfin=4
Nmpwa1 ra vdd fac vdd pmos_lvt l=20n nfin=4
Nmnwab0 rab vdd fac vss nmos_lvt l=20n nfin=4
Nmpwab0 rab vss fac vdd pmos_lvt l=20n nfin=4
Nmnwab1 rab vss fat vss nmos_lvt l=20n nfin=4
Nmpwab1 rab vdd fat vdd pmos_lvt l=20n nfin=4

Nmnwb0 rb rxcb sat vss nmos_lvt l=20n nfin=4
Nmpwb0 rb rxc sat vdd pmos_lvt l=20n nfin=4
Nmnwb1 rb rxc sac vss nmos_lvt l=20n nfin=4
Nmpwb1 rb rxcb sac vdd pmos_lvt l=20n nfin=4
Nmnwbb0 rbb rxcb sac vss nmos_lvt l=20n nfin=4
Nmpwbb0 rbb rxc sac vdd pmos_lvt l=20n nfin=4
Nmnwbb1 rbb rxc sat vss nmos_lvt l=20n nfin=4
Nmpwbb1 rbb rxcb sat vdd pmos_lvt l=20n nfin=4

* XOR AND XNOR
* Each output is two pass-gate multiplexers in parallel, one selected by each
* input, so both inputs act alike. The two outputs use the same gates with the
* rails of the second input exchanged, and they drive the averagers directly.
Nmnxa0 xo ra rbb vss nmos_lvt l=20n nfin=2
Nmpxa0 xo rab rbb vdd pmos_lvt l=20n nfin=2
Nmnxa1 xo rab rb vss nmos_lvt l=20n nfin=2
Nmpxa1 xo ra rb vdd pmos_lvt l=20n nfin=2
Nmnxb0 xo rb rab vss nmos_lvt l=20n nfin=2
Nmpxb0 xo rbb rab vdd pmos_lvt l=20n nfin=2
Nmnxb1 xo rbb ra vss nmos_lvt l=20n nfin=2
Nmpxb1 xo rb ra vdd pmos_lvt l=20n nfin=2

Nmnya0 xn ra rb vss nmos_lvt l=20n nfin=2
Nmpya0 xn rab rb vdd pmos_lvt l=20n nfin=2
Nmnya1 xn rab rbb vss nmos_lvt l=20n nfin=2
Nmpya1 xn ra rbb vdd pmos_lvt l=20n nfin=2
Nmnyb0 xn rb ra vss nmos_lvt l=20n nfin=2
Nmpyb0 xn rbb ra vdd pmos_lvt l=20n nfin=2
Nmnyb1 xn rbb rab vss nmos_lvt l=20n nfin=2
Nmpyb1 xn rb rab vdd pmos_lvt l=20n nfin=2

* AVERAGERS
* First pole 40 ns (25.6 ns at ff), second pole 20 ns against ripple.
* 1M keeps the gate on-resistance out of the mean. The comparator gates
* hang on 20 fF behind 20k, like the ladder side, so that its kickback
* moves all four gates alike.
Rxo1 xo p1 {1meg*res_scale}
Cxo1 p1 vss {40f*cap_scale}
Rxo2 p1 p2 {500k*res_scale}
Cxo2 p2 vss {40f*cap_scale}
Rxo3 p2 pavg {20k*res_scale}
Cxo3 pavg vss {20f*cap_scale}

Rxn1 xn n1 {1meg*res_scale}
Cxn1 n1 vss {40f*cap_scale}
Rxn2 n1 n2 {500k*res_scale}
Cxn2 n2 vss {40f*cap_scale}
Rxn3 n2 navg {20k*res_scale}
Cxn3 navg vss {20f*cap_scale}

* REFERENCE LADDER
* One LSB is vdd/480. Top and bottom resistors of 212 units centre the
* 56-unit string on vdd/2.
Nmplh ltop pd vdd vdd pmos_lvt l=20n nfin=8
Rltop ltop t56 {10.6k*res_scale}
Rlad55 t56 t55 {50*res_scale}
Rlad54 t55 t54 {50*res_scale}
Rlad53 t54 t53 {50*res_scale}
Rlad52 t53 t52 {50*res_scale}
Rlad51 t52 t51 {50*res_scale}
Rlad50 t51 t50 {50*res_scale}
Rlad49 t50 t49 {50*res_scale}
Rlad48 t49 t48 {50*res_scale}
Rlad47 t48 t47 {50*res_scale}
Rlad46 t47 t46 {50*res_scale}
Rlad45 t46 t45 {50*res_scale}
Rlad44 t45 t44 {50*res_scale}
Rlad43 t44 t43 {50*res_scale}
Rlad42 t43 t42 {50*res_scale}
Rlad41 t42 t41 {50*res_scale}
Rlad40 t41 t40 {50*res_scale}
Rlad39 t40 t39 {50*res_scale}
Rlad38 t39 t38 {50*res_scale}
Rlad37 t38 t37 {50*res_scale}
Rlad36 t37 t36 {50*res_scale}
Rlad35 t36 t35 {50*res_scale}
Rlad34 t35 t34 {50*res_scale}
Rlad33 t34 t33 {50*res_scale}
Rlad32 t33 t32 {50*res_scale}
Rlad31 t32 t31 {50*res_scale}
Rlad30 t31 t30 {50*res_scale}
Rlad29 t30 t29 {50*res_scale}
Rlad28 t29 t28 {50*res_scale}
Rlad27 t28 t27 {50*res_scale}
Rlad26 t27 t26 {50*res_scale}
Rlad25 t26 t25 {50*res_scale}
Rlad24 t25 t24 {50*res_scale}
Rlad23 t24 t23 {50*res_scale}
Rlad22 t23 t22 {50*res_scale}
Rlad21 t22 t21 {50*res_scale}
Rlad20 t21 t20 {50*res_scale}
Rlad19 t20 t19 {50*res_scale}
Rlad18 t19 t18 {50*res_scale}
Rlad17 t18 t17 {50*res_scale}
Rlad16 t17 t16 {50*res_scale}
Rlad15 t16 t15 {50*res_scale}
Rlad14 t15 t14 {50*res_scale}
Rlad13 t14 t13 {50*res_scale}
Rlad12 t13 t12 {50*res_scale}
Rlad11 t12 t11 {50*res_scale}
Rlad10 t11 t10 {50*res_scale}
Rlad9 t10 t9 {50*res_scale}
Rlad8 t9 t8 {50*res_scale}
Rlad7 t8 t7 {50*res_scale}
Rlad6 t7 t6 {50*res_scale}
Rlad5 t6 t5 {50*res_scale}
Rlad4 t5 t4 {50*res_scale}
Rlad3 t4 t3 {50*res_scale}
Rlad2 t3 t2 {50*res_scale}
Rlad1 t2 t1 {50*res_scale}
Rlad0 t1 t0 {50*res_scale}
Rlbot t0 lbot {10.6k*res_scale}
Nmnlf lbot pdb vss vss nmos_lvt l=20n nfin=8

* upper tap t(8*dac[5:3])
Nmnh0a hp0 dac3b t0 vss nmos_lvt l=20n nfin=2
Nmph0a hp0 dac3 t0 vdd pmos_lvt l=20n nfin=2
Nmnh0b hp0 dac3 t8 vss nmos_lvt l=20n nfin=2
Nmph0b hp0 dac3b t8 vdd pmos_lvt l=20n nfin=2
Nmnh1a hp1 dac3b t16 vss nmos_lvt l=20n nfin=2
Nmph1a hp1 dac3 t16 vdd pmos_lvt l=20n nfin=2
Nmnh1b hp1 dac3 t24 vss nmos_lvt l=20n nfin=2
Nmph1b hp1 dac3b t24 vdd pmos_lvt l=20n nfin=2
Nmnh2a hp2 dac3b t32 vss nmos_lvt l=20n nfin=2
Nmph2a hp2 dac3 t32 vdd pmos_lvt l=20n nfin=2
Nmnh2b hp2 dac3 t40 vss nmos_lvt l=20n nfin=2
Nmph2b hp2 dac3b t40 vdd pmos_lvt l=20n nfin=2
Nmnh3a hp3 dac3b t48 vss nmos_lvt l=20n nfin=2
Nmph3a hp3 dac3 t48 vdd pmos_lvt l=20n nfin=2
Nmnh3b hp3 dac3 t56 vss nmos_lvt l=20n nfin=2
Nmph3b hp3 dac3b t56 vdd pmos_lvt l=20n nfin=2
Nmnh4a hp4 dac4b hp0 vss nmos_lvt l=20n nfin=2
Nmph4a hp4 dac4 hp0 vdd pmos_lvt l=20n nfin=2
Nmnh4b hp4 dac4 hp1 vss nmos_lvt l=20n nfin=2
Nmph4b hp4 dac4b hp1 vdd pmos_lvt l=20n nfin=2
Nmnh5a hp5 dac4b hp2 vss nmos_lvt l=20n nfin=2
Nmph5a hp5 dac4 hp2 vdd pmos_lvt l=20n nfin=2
Nmnh5b hp5 dac4 hp3 vss nmos_lvt l=20n nfin=2
Nmph5b hp5 dac4b hp3 vdd pmos_lvt l=20n nfin=2
Nmnh6a refp dac5b hp4 vss nmos_lvt l=20n nfin=2
Nmph6a refp dac5 hp4 vdd pmos_lvt l=20n nfin=2
Nmnh6b refp dac5 hp5 vss nmos_lvt l=20n nfin=2
Nmph6b refp dac5b hp5 vdd pmos_lvt l=20n nfin=2

* lower tap t(32-dac[2:0])
Nmnl0a hn0 dac0b t32 vss nmos_lvt l=20n nfin=2
Nmpl0a hn0 dac0 t32 vdd pmos_lvt l=20n nfin=2
Nmnl0b hn0 dac0 t31 vss nmos_lvt l=20n nfin=2
Nmpl0b hn0 dac0b t31 vdd pmos_lvt l=20n nfin=2
Nmnl1a hn1 dac0b t30 vss nmos_lvt l=20n nfin=2
Nmpl1a hn1 dac0 t30 vdd pmos_lvt l=20n nfin=2
Nmnl1b hn1 dac0 t29 vss nmos_lvt l=20n nfin=2
Nmpl1b hn1 dac0b t29 vdd pmos_lvt l=20n nfin=2
Nmnl2a hn2 dac0b t28 vss nmos_lvt l=20n nfin=2
Nmpl2a hn2 dac0 t28 vdd pmos_lvt l=20n nfin=2
Nmnl2b hn2 dac0 t27 vss nmos_lvt l=20n nfin=2
Nmpl2b hn2 dac0b t27 vdd pmos_lvt l=20n nfin=2
Nmnl3a hn3 dac0b t26 vss nmos_lvt l=20n nfin=2
Nmpl3a hn3 dac0 t26 vdd pmos_lvt l=20n nfin=2
Nmnl3b hn3 dac0 t25 vss nmos_lvt l=20n nfin=2
Nmpl3b hn3 dac0b t25 vdd pmos_lvt l=20n nfin=2
Nmnl4a hn4 dac1b hn0 vss nmos_lvt l=20n nfin=2
Nmpl4a hn4 dac1 hn0 vdd pmos_lvt l=20n nfin=2
Nmnl4b hn4 dac1 hn1 vss nmos_lvt l=20n nfin=2
Nmpl4b hn4 dac1b hn1 vdd pmos_lvt l=20n nfin=2
Nmnl5a hn5 dac1b hn2 vss nmos_lvt l=20n nfin=2
Nmpl5a hn5 dac1 hn2 vdd pmos_lvt l=20n nfin=2
Nmnl5b hn5 dac1 hn3 vss nmos_lvt l=20n nfin=2
Nmpl5b hn5 dac1b hn3 vdd pmos_lvt l=20n nfin=2
Nmnl6a refn dac2b hn4 vss nmos_lvt l=20n nfin=2
Nmpl6a refn dac2 hn4 vdd pmos_lvt l=20n nfin=2
Nmnl6b refn dac2 hn5 vss nmos_lvt l=20n nfin=2
Nmpl6b refn dac2b hn5 vdd pmos_lvt l=20n nfin=2

* ladder pair to the comparator, crossed by swap
Nmnra0 rx swapb refn vss nmos_lvt l=20n nfin=2
Nmpra0 rx swap refn vdd pmos_lvt l=20n nfin=2
Nmnra1 rx swap refp vss nmos_lvt l=20n nfin=2
Nmpra1 rx swapb refp vdd pmos_lvt l=20n nfin=2
Nmnrb0 ry swapb refp vss nmos_lvt l=20n nfin=2
Nmprb0 ry swap refp vdd pmos_lvt l=20n nfin=2
Nmnrb1 ry swap refn vss nmos_lvt l=20n nfin=2
Nmprb1 ry swapb refn vdd pmos_lvt l=20n nfin=2
Crx rx vss {20f*cap_scale}
Cry ry vss {20f*cap_scale}

* COMPARATOR
* StrongARM with two input pairs. Side x discharges faster when
* pavg + rx > navg + ry. Large input pairs keep the offset inside the ladder range.
Nmntl tail ck vss vss nmos_lvt l=20n nfin=16
Nmnip dx pavg tail vss nmos_lvt l=20n nfin=48
Nmnir dx rx tail vss nmos_lvt l=20n nfin=48
Nmnin dy navg tail vss nmos_lvt l=20n nfin=48
Nmniq dy ry tail vss nmos_lvt l=20n nfin=48
Nmnlx ox oy dx vss nmos_lvt l=20n nfin=8
Nmnly oy ox dy vss nmos_lvt l=20n nfin=8
Nmplx ox oy vdd vdd pmos_lvt l=20n nfin=8
Nmply oy ox vdd vdd pmos_lvt l=20n nfin=8
Nmpcx ox ck vdd vdd pmos_lvt l=20n nfin=4
Nmpcy oy ck vdd vdd pmos_lvt l=20n nfin=4
Nmpdx dx ck vdd vdd pmos_lvt l=20n nfin=4
Nmpdy dy ck vdd vdd pmos_lvt l=20n nfin=4

* decision latch, holds through reset
Nmpq1 lq ox vdd vdd pmos_lvt l=20n nfin=2
Nmpq2 lq lqb vdd vdd pmos_lvt l=20n nfin=2
Nmnq1 lq ox lq_s vss nmos_lvt l=20n nfin=2
Nmnq2 lq_s lqb vss vss nmos_lvt l=20n nfin=2
Nmpqb1 lqb oy vdd vdd pmos_lvt l=20n nfin=2
Nmpqb2 lqb lq vdd vdd pmos_lvt l=20n nfin=2
Nmnqb1 lqb oy lqb_s vss nmos_lvt l=20n nfin=2
Nmnqb2 lqb_s lq vss vss nmos_lvt l=20n nfin=2

* decision sense follows swap
Nmnm0 dm swapb lqb vss nmos_lvt l=20n nfin=2
Nmpm0 dm swap lqb vdd pmos_lvt l=20n nfin=2
Nmnm1 dm swap lq vss nmos_lvt l=20n nfin=2
Nmpm1 dm swapb lq vdd pmos_lvt l=20n nfin=2
Nmndec dec dm vss vss nmos_lvt l=20n nfin=2
Nmpdec dec dm vdd vdd pmos_lvt l=20n nfin=2

* WIRE LOAD
Cw_pdb pdb vss {cwire}
Cw_sel1b sel1b vss {cwire}
Cw_sel1i sel1i vss {cwire}
Cw_sel0b sel0b vss {cwire}
Cw_sel0i sel0i vss {cwire}
Cw_swapb swapb vss {cwire}
Cw_swapi swapi vss {cwire}
Cw_en_i en_i vss {cwire}
Cw_en_i_s en_i_s vss {cwire}
Cw_dis_i dis_i vss {cwire}
Cw_en_q en_q vss {cwire}
Cw_en_q_s en_q_s vss {cwire}
Cw_dis_q dis_q vss {cwire}
Cw_en_ib en_ib vss {cwire}
Cw_en_ib_s1 en_ib_s1 vss {cwire}
Cw_en_ib_s2 en_ib_s2 vss {cwire}
Cw_dis_ib dis_ib vss {cwire}
Cw_rxc rxc vss {cwire}
Cw_rxc_s1 rxc_s1 vss {cwire}
Cw_rxc_s2 rxc_s2 vss {cwire}
Cw_rxcb rxcb vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_ck ck vss {cwire}
Cw_ck_s ck_s vss {cwire}
Cw_dac5b dac5b vss {cwire}
Cw_dac4b dac4b vss {cwire}
Cw_dac3b dac3b vss {cwire}
Cw_dac2b dac2b vss {cwire}
Cw_dac1b dac1b vss {cwire}
Cw_dac0b dac0b vss {cwire}
Cw_ri_u ri_u vss {cwire}
Cw_ri ri vss {cwire}
Cw_ri_d ri_d vss {cwire}
Cw_rib_u rib_u vss {cwire}
Cw_rib rib vss {cwire}
Cw_rib_d rib_d vss {cwire}
Cw_rq_u rq_u vss {cwire}
Cw_rq rq vss {cwire}
Cw_rq_d rq_d vss {cwire}
Cw_rqb_u rqb_u vss {cwire}
Cw_rqb rqb vss {cwire}
Cw_rqb_d rqb_d vss {cwire}
Cw_pia pia vss {cwire}
Cw_pib pib vss {cwire}
Cw_pic pic vss {cwire}
Cw_ti ti vss {cwire}
Cw_ni ni vss {cwire}
Cw_pqa pqa vss {cwire}
Cw_pqb pqb vss {cwire}
Cw_pqc pqc vss {cwire}
Cw_tq tq vss {cwire}
Cw_nq nq vss {cwire}
Cw_pba pba vss {cwire}
Cw_tb tb vss {cwire}
Cw_nb nb vss {cwire}
Cw_ub ub vss {cwire}
Cw_vb vb vss {cwire}
Cw_ud ud vss {cwire}
Cw_vd vd vss {cwire}
Cw_wd wd vss {cwire}
Cw_td td vss {cwire}
Cw_f00 f00 vss {cwire}
Cw_f00b f00b vss {cwire}
Cw_f01 f01 vss {cwire}
Cw_f01b f01b vss {cwire}
Cw_f10 f10 vss {cwire}
Cw_f10b f10b vss {cwire}
Cw_f11 f11 vss {cwire}
Cw_f11b f11b vss {cwire}
Cw_f0 f0 vss {cwire}
Cw_f1 f1 vss {cwire}
Cw_fa fa vss {cwire}
Cw_s00 s00 vss {cwire}
Cw_s00b s00b vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_sa sa vss {cwire}
Cw_fab fab vss {cwire}
Cw_fat fat vss {cwire}
Cw_fad fad vss {cwire}
Cw_fac fac vss {cwire}
Cw_sab sab vss {cwire}
Cw_sat sat vss {cwire}
Cw_sad sad vss {cwire}
Cw_sac sac vss {cwire}
Cw_ra ra vss {cwire}
Cw_rab rab vss {cwire}
Cw_rb rb vss {cwire}
Cw_rbb rbb vss {cwire}
Cw_xo xo vss {cwire}
Cw_xn xn vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_pavg pavg vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_navg navg vss {cwire}
Cw_ltop ltop vss {cwire}
Cw_t56 t56 vss {cwire}
Cw_t55 t55 vss {cwire}
Cw_t54 t54 vss {cwire}
Cw_t53 t53 vss {cwire}
Cw_t52 t52 vss {cwire}
Cw_t51 t51 vss {cwire}
Cw_t50 t50 vss {cwire}
Cw_t49 t49 vss {cwire}
Cw_t48 t48 vss {cwire}
Cw_t47 t47 vss {cwire}
Cw_t46 t46 vss {cwire}
Cw_t45 t45 vss {cwire}
Cw_t44 t44 vss {cwire}
Cw_t43 t43 vss {cwire}
Cw_t42 t42 vss {cwire}
Cw_t41 t41 vss {cwire}
Cw_t40 t40 vss {cwire}
Cw_t39 t39 vss {cwire}
Cw_t38 t38 vss {cwire}
Cw_t37 t37 vss {cwire}
Cw_t36 t36 vss {cwire}
Cw_t35 t35 vss {cwire}
Cw_t34 t34 vss {cwire}
Cw_t33 t33 vss {cwire}
Cw_t32 t32 vss {cwire}
Cw_t31 t31 vss {cwire}
Cw_t30 t30 vss {cwire}
Cw_t29 t29 vss {cwire}
Cw_t28 t28 vss {cwire}
Cw_t27 t27 vss {cwire}
Cw_t26 t26 vss {cwire}
Cw_t25 t25 vss {cwire}
Cw_t24 t24 vss {cwire}
Cw_t23 t23 vss {cwire}
Cw_t22 t22 vss {cwire}
Cw_t21 t21 vss {cwire}
Cw_t20 t20 vss {cwire}
Cw_t19 t19 vss {cwire}
Cw_t18 t18 vss {cwire}
Cw_t17 t17 vss {cwire}
Cw_t16 t16 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_lbot lbot vss {cwire}
Cw_hp0 hp0 vss {cwire}
Cw_hp1 hp1 vss {cwire}
Cw_hp2 hp2 vss {cwire}
Cw_hp3 hp3 vss {cwire}
Cw_hp4 hp4 vss {cwire}
Cw_hp5 hp5 vss {cwire}
Cw_refp refp vss {cwire}
Cw_hn0 hn0 vss {cwire}
Cw_hn1 hn1 vss {cwire}
Cw_hn2 hn2 vss {cwire}
Cw_hn3 hn3 vss {cwire}
Cw_hn4 hn4 vss {cwire}
Cw_hn5 hn5 vss {cwire}
Cw_refn refn vss {cwire}
Cw_rx rx vss {cwire}
Cw_ry ry vss {cwire}
Cw_tail tail vss {cwire}
Cw_dx dx vss {cwire}
Cw_dy dy vss {cwire}
Cw_ox ox vss {cwire}
Cw_oy oy vss {cwire}
Cw_lq lq vss {cwire}
Cw_lqb lqb vss {cwire}
Cw_lq_s lq_s vss {cwire}
Cw_lqb_s lqb_s vss {cwire}
Cw_dm dm vss {cwire}
Cw_dec dec vss {cwire}

.ends monitor

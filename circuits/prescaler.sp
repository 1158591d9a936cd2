* TSPC divide-by-4/5 prescaler with reset
.subckt prescaler VDD VSS CKDCO MC DIV_RST CKD4 mis=0

* The states (a b c) run 000 100 110 010 when dividing by 4. MC high at the DCO edge where b
* falls sets c and adds the state 001, so the next CKD4 cycle is five DCO periods long.
* Reset holds 010, so b and CKD4 fall on the first CKDCO rising edge after release.
* Every flop output rests high in reset, forced through its middle node, so the clock may be
* stopped in either state.

* Clock buffer
Nclock_n1 clock_n CKDCO VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: small load on the DCO tap
Nclock_p1 clock_n CKDCO VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the pull-down
Nclock_n2 clock clock_n VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 4 fins: drives twelve clock gates in 5 ps
Nclock_p2 clock clock_n VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 4 fins: matches the pull-down

* Flop A, next a_bar = nand(b_bar, c_bar)
Na1_p1 ax_p b_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: charges ax within half a cycle
Na1_p2 ax_p c_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: same as its twin
Na1_p3 ax clock ax_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: series clock device
Na1_n1 ax b_bar ax_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: two-high stack
Na1_n2 ax_n c_bar VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: two-high stack
Na2_p1 ay_p DIV_RST VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: reset cuts the precharge
Na2_p2 ay clock ay_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: precharge through two devices
Na2_n1 ay ax ay_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast ay fall keeps the output glitch small
Na2_n2 ay_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
Na2_n3 ay DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Na3_p1 a_bar ay VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives flop B input
Na3_n1 a_bar ay aq_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the ay race
Na3_n2 aq_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* Flop B, next b = not a_bar
Nb1_p1 bx_p a_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: charges bx within half a cycle
Nb1_p2 bx clock bx_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: series clock device
Nb1_n1 bx a_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: single device to ground
Nb2_p1 by_p DIV_RST VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: reset cuts the precharge
Nb2_p2 by clock by_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: precharge through two devices
Nb2_n1 by bx by_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast by fall keeps the output glitch small
Nb2_n2 by_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
Nb2_n3 by DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Nb3_p1 b by VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives flop C and the b_bar inverter
Nb3_n1 b by bq_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the by race
Nb3_n2 bq_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* Flop C, next c_bar = nand(b, MC)
Nc1_p1 cx_p b VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: charges cx within half a cycle
Nc1_p2 cx_p MC VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: same as its twin
Nc1_p3 cx clock cx_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: series clock device
Nc1_n1 cx b cx_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: two-high stack
Nc1_n2 cx_n MC VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: two-high stack
Nc2_p1 cy_p DIV_RST VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: reset cuts the precharge
Nc2_p2 cy clock cy_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: precharge through two devices
Nc2_n1 cy cx cy_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast cy fall keeps the output glitch small
Nc2_n2 cy_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
Nc2_n3 cy DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Nc3_p1 c_bar cy VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives flop A input
Nc3_n1 c_bar cy cq_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the cy race
Nc3_n2 cq_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* Output and feedback
Nbbar_n b_bar b VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: feeds flop A and the CKD4 driver
Nbbar_p b_bar b VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the pull-down
Nckd4_n CKD4 b_bar VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: about 3 fF of wire and logic input
Nckd4_p CKD4 b_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the pull-down

* Wire load
Cclock_n clock_n VSS {0.15f*cap_scale}
Cclock clock VSS {0.15f*cap_scale}
Cax_p ax_p VSS {0.15f*cap_scale}
Cax ax VSS {0.15f*cap_scale}
Cax_n ax_n VSS {0.15f*cap_scale}
Cay_p ay_p VSS {0.15f*cap_scale}
Cay ay VSS {0.15f*cap_scale}
Cay_n ay_n VSS {0.15f*cap_scale}
Caq_n aq_n VSS {0.15f*cap_scale}
Ca_bar a_bar VSS {0.15f*cap_scale}
Cbx_p bx_p VSS {0.15f*cap_scale}
Cbx bx VSS {0.15f*cap_scale}
Cby_p by_p VSS {0.15f*cap_scale}
Cby by VSS {0.15f*cap_scale}
Cby_n by_n VSS {0.15f*cap_scale}
Cbq_n bq_n VSS {0.15f*cap_scale}
Cb b VSS {0.15f*cap_scale}
Ccx_p cx_p VSS {0.15f*cap_scale}
Ccx cx VSS {0.15f*cap_scale}
Ccx_n cx_n VSS {0.15f*cap_scale}
Ccy_p cy_p VSS {0.15f*cap_scale}
Ccy cy VSS {0.15f*cap_scale}
Ccy_n cy_n VSS {0.15f*cap_scale}
Ccq_n cq_n VSS {0.15f*cap_scale}
Cc_bar c_bar VSS {0.15f*cap_scale}
Cb_bar b_bar VSS {0.15f*cap_scale}

.ends prescaler

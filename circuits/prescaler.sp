* TSPC divide-by-4/5 prescaler with reset
.subckt prescaler VDD VSS CKDCO MC DIV_RST DIV_P0 DIV_P1 CKD4 mis=0

* The states (a b c) run 000 100 110 010 when dividing by 4. MC high at the DCO edge where b
* falls sets c and adds the state 001, so the next CKD4 cycle is five DCO periods long.
* Reset holds 010, so b and CKD4 fall on the first CKDCO rising edge after the flops are
* released. Every flop output rests high in reset, forced through its middle node, so the clock
* may be stopped in either state.
* The flops are released by DIV_RST itself or by a start chain that lets it through 1 to 3 DCO
* edges later, picked by DIV_P1:0, so the whole count moves in whole DCO periods.

* Clock buffer
Nclock_n1 clock_n CKDCO VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: small load on the DCO tap
Nclock_p1 clock_n CKDCO VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the pull-down
Nclock_n2 clock clock_n VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 4 fins: drives the 22 clock gates of flops and start chain
Nclock_p2 clock clock_n VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 4 fins: matches the pull-down

* Flop A, next a_bar = nand(b_bar, c_bar)
Na1_p1 ax_p b_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: charges ax within half a cycle
Na1_p2 ax_p c_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: same as its twin
Na1_p3 ax clock ax_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: series clock device
Na1_n1 ax b_bar ax_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: two-high stack
Na1_n2 ax_n c_bar VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: two-high stack
Na2_p1 ay_p hold VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: reset cuts the precharge
Na2_p2 ay clock ay_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: precharge through two devices
Na2_n1 ay ax ay_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast ay fall keeps the output glitch small
Na2_n2 ay_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
Na2_n3 ay hold VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Na3_p1 a_bar ay VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives flop B input
Na3_n1 a_bar ay aq_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the ay race
Na3_n2 aq_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* Flop B, next b = not a_bar
Nb1_p1 bx_p a_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: charges bx within half a cycle
Nb1_p2 bx clock bx_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: series clock device
Nb1_n1 bx a_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: single device to ground
Nb2_p1 by_p hold VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: reset cuts the precharge
Nb2_p2 by clock by_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: precharge through two devices
Nb2_n1 by bx by_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast by fall keeps the output glitch small
Nb2_n2 by_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
Nb2_n3 by hold VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Nb3_p1 b by VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives flop C and the b_bar inverter
Nb3_n1 b by bq_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the by race
Nb3_n2 bq_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* Flop C, next c_bar = nand(b, MC)
Nc1_p1 cx_p b VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: charges cx within half a cycle
Nc1_p2 cx_p MC VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: same as its twin
Nc1_p3 cx clock cx_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: series clock device
Nc1_n1 cx b cx_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: two-high stack
Nc1_n2 cx_n MC VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: two-high stack
Nc2_p1 cy_p hold VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: reset cuts the precharge
Nc2_p2 cy clock cy_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: precharge through two devices
Nc2_n1 cy cx cy_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast cy fall keeps the output glitch small
Nc2_n2 cy_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
Nc2_n3 cy hold VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Nc3_p1 c_bar cy VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives flop A input
Nc3_n1 c_bar cy cq_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the cy race
Nc3_n2 cq_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* Output and feedback
Nbbar_n b_bar b VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: feeds flop A and the CKD4 driver
Nbbar_p b_bar b VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the pull-down
Nckd4_n CKD4 b_bar VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: about 3 fF of wire and logic input
Nckd4_p CKD4 b_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the pull-down

* Start chain, first stage
* Its input is constant, so only the precharge and output stages are kept. start1 falls on the
* first clock rising edge that follows a low phase after release.
Ns1_p1 s1y_p DIV_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
Ns1_p2 s1y clock s1y_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a half cycle to precharge one gate pair
Ns1_n1 s1y DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Ns1_p3 start1 s1y VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load
Ns1_n2 start1 s1y s1q_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: start1 falls well inside one DCO period
Ns1_n3 s1q_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
Ns1i_n start1_bar start1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: one flop input
Ns1i_p start1_bar start1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down

* Start chain, second stage, next start2 = start1
Ns2a_p1 s2x_p start1_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: input settles a cycle early
Ns2a_p2 s2x clock s2x_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: series clock device
Ns2a_n1 s2x start1_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: single device to ground
Ns2b_p1 s2y_p DIV_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
Ns2b_p2 s2y clock s2y_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a half cycle to precharge one gate pair
Ns2b_n1 s2y s2x s2y_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: s2y falls only at the stage's first edge
Ns2b_n2 s2y_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns2b_n3 s2y DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Ns2c_p1 start2 s2y VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load
Ns2c_n1 start2 s2y s2q_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: start2 falls well inside one DCO period
Ns2c_n2 s2q_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
Ns2i_n start2_bar start2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: one flop input
Ns2i_p start2_bar start2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down

* Start chain, third stage, next start3 = start2
Ns3a_p1 s3x_p start2_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: input settles a cycle early
Ns3a_p2 s3x clock s3x_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: series clock device
Ns3a_n1 s3x start2_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: single device to ground
Ns3b_p1 s3y_p DIV_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
Ns3b_p2 s3y clock s3y_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a half cycle to precharge one gate pair
Ns3b_n1 s3y s3x s3y_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: s3y falls only at the stage's first edge
Ns3b_n2 s3y_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns3b_n3 s3y DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Ns3c_p1 start3 s3y VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load
Ns3c_n1 start3 s3y s3q_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: start3 falls well inside one DCO period
Ns3c_n2 s3q_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above

* Release select
Np0i_n p0_bar DIV_P0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static select
Np0i_p p0_bar DIV_P0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static select
Np1i_n p1_bar DIV_P1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static select
Np1i_p p1_bar DIV_P1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static select
Nm0a_n pick_low p0_bar DIV_RST VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: drives one gate pair
Nm0a_p pick_low DIV_P0 DIV_RST VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nm0b_n pick_low DIV_P0 start1 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nm0b_p pick_low p0_bar start1 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nm1a_n pick_high p0_bar start2 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nm1a_p pick_high DIV_P0 start2 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nm1b_n pick_high DIV_P0 start3 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nm1b_p pick_high p0_bar start3 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nm2a_n pick p1_bar pick_low VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nm2a_p pick DIV_P1 pick_low VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nm2b_n pick DIV_P1 pick_high VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nm2b_p pick p1_bar pick_high VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nhb_n hold_bar pick VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: one gate pair
Nhb_p hold_bar pick VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down
Nh_n hold hold_bar VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: nine fins of reset gates
Nh_p hold hold_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the pull-down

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

Cs1y_p s1y_p VSS {0.15f*cap_scale}
Cs1y s1y VSS {0.15f*cap_scale}
Cs1q_n s1q_n VSS {0.15f*cap_scale}
Cstart1 start1 VSS {0.15f*cap_scale}
Cstart1_bar start1_bar VSS {0.15f*cap_scale}
Cs2x_p s2x_p VSS {0.15f*cap_scale}
Cs2x s2x VSS {0.15f*cap_scale}
Cs2y_p s2y_p VSS {0.15f*cap_scale}
Cs2y s2y VSS {0.15f*cap_scale}
Cs2y_n s2y_n VSS {0.15f*cap_scale}
Cs2q_n s2q_n VSS {0.15f*cap_scale}
Cstart2 start2 VSS {0.15f*cap_scale}
Cstart2_bar start2_bar VSS {0.15f*cap_scale}
Cs3x_p s3x_p VSS {0.15f*cap_scale}
Cs3x s3x VSS {0.15f*cap_scale}
Cs3y_p s3y_p VSS {0.15f*cap_scale}
Cs3y s3y VSS {0.15f*cap_scale}
Cs3y_n s3y_n VSS {0.15f*cap_scale}
Cs3q_n s3q_n VSS {0.15f*cap_scale}
Cstart3 start3 VSS {0.15f*cap_scale}
Cp0_bar p0_bar VSS {0.15f*cap_scale}
Cp1_bar p1_bar VSS {0.15f*cap_scale}
Cpick_low pick_low VSS {0.15f*cap_scale}
Cpick_high pick_high VSS {0.15f*cap_scale}
Cpick pick VSS {0.15f*cap_scale}
Chold_bar hold_bar VSS {0.15f*cap_scale}
Chold hold VSS {0.15f*cap_scale}

.ends prescaler

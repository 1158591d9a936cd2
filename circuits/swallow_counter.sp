* Program and swallow counter for N = 4M + S
.subckt swallow_counter VDD VSS CKD4 DIV_M DIV_S0 DIV_S1 DIV_RST DIV_P2 DIV_P3 MC DIV_TC mis=0

* The flops advance on the CKD4 falling edge, so DIV_TC changes half a CKD4 period away from
* the rising edge that the logic samples on. MC then has a whole CKD4 period to settle before
* the prescaler samples it on the next falling edge.
* State (q0 q1) runs 00 10 11 01 for M = 4 and 00 10 11 for M = 3, starting from 00 at reset.
* MC is high in states 10 and 11 when S1 is set and in state 00 when S0 is set, so exactly S of
* the M prescaler cycles divide by 5. DIV_TC is high while the state is 11.
* Reset forces q0_bar, q1_bar and t_bar high, so the count starts from state 00.
* DIV_P3:2 keeps the count in state 00 for 0 to 3 more prescaler cycles after DIV_RST falls, and
* stall holds MC low meanwhile, so each of those cycles is exactly four DCO periods long.

* Clock inverter
Nclock_n clock CKD4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: keeps the CKD4 load small
Nclock_p clock CKD4 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast rise starts the count

* Flop 0, next q0_bar = not q1_bar
N01_p1 x0_p q1_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a CKD4 half period to settle
N01_p2 x0 clock x0_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: series clock device
N01_n1 x0 q1_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: single device to ground
N02_p1 y0_p count_reset VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
N02_p2 y0 clock y0_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: precharge through two devices
N02_n1 y0 x0 y0_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast y0 fall keeps the output glitch small
N02_n2 y0_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
N02_n3 y0 count_reset VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
N03_p1 q0_bar y0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load
N03_n1 q0_bar y0 q0_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the y0 race
N03_n2 q0_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* Flop 1, next q1_bar = not(q0 and (q1_bar or DIV_M))
N11_p1 x1_p q0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a CKD4 half period to settle
N11_p2 x1_m q1_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
N11_p3 x1_p DIV_M x1_m VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
N11_p4 x1 clock x1_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: series clock device
N11_n1 x1 q0 x1_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a CKD4 half period to settle
N11_n2 x1_n q1_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
N11_n3 x1_n DIV_M VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
N12_p1 y1_p count_reset VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
N12_p2 y1 clock y1_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: precharge through two devices
N12_n1 y1 x1 y1_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast y1 fall keeps the output glitch small
N12_n2 y1_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
N12_n3 y1 count_reset VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
N13_p1 q1_bar y1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load
N13_n1 q1_bar y1 q1_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the y1 race
N13_n2 q1_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* Terminal count flop, next t_bar = nand(q0, q1_bar)
Nt1_p1 xt_p q0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a CKD4 half period to settle
Nt1_p2 xt_p q1_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nt1_p3 xt clock xt_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: series clock device
Nt1_n1 xt q0 xt_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nt1_n2 xt_n q1_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nt2_p1 yt_p count_reset VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
Nt2_p2 yt clock yt_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: precharge through two devices
Nt2_n1 yt xt yt_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast yt fall keeps the output glitch small
Nt2_n2 yt_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
Nt2_n3 yt count_reset VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Nt3_p1 t_bar yt VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives the DIV_TC inverter
Nt3_n1 t_bar yt tq_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the yt race
Nt3_n2 tq_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* State inverter
Nq0_n q0 q0_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: three gate loads
Nq0_p q0 q0_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down

* Swallow decode, mc_bar = not(S1 q0 + S0 q0_bar q1_bar stall_bar)
Nmc_n1 mc_bar DIV_S1 mc_n1 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: settles in three DCO cycles
Nmc_n2 mc_n1 q0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_n3 mc_bar DIV_S0 mc_n2 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_n4 mc_n2 q0_bar mc_n3 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_n5 mc_n3 q1_bar mc_n4 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_n7 mc_n4 stall_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p1 mc_p DIV_S1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p2 mc_p q0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p3 mc_bar DIV_S0 mc_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p4 mc_bar q0_bar mc_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p5 mc_bar q1_bar mc_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p7 mc_bar stall_bar mc_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_n6 MC mc_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: two gates in the prescaler
Nmc_p6 MC mc_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down

* Terminal count driver
Ntc_n DIV_TC t_bar VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: about 3 fF of wire, logic and retimer input
Ntc_p DIV_TC t_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the pull-down

* Start chain, first stage
* Its input is constant, so only the precharge and output stages are kept.
Nw1_p1 w1y_p DIV_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
Nw1_p2 w1y clock w1y_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a CKD4 half period to precharge
Nw1_n1 w1y DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Nw1_p3 wait1 w1y VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load
Nw1_n2 wait1 w1y w1q_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: four DCO periods to settle
Nw1_n3 w1q_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nw1i_n wait1_bar wait1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: one flop input
Nw1i_p wait1_bar wait1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down

* Start chain, stage 2, next wait2 = wait1
Nw2a_p1 w2x_p wait1_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: input settles a CKD4 period early
Nw2a_p2 w2x clock w2x_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: series clock device
Nw2a_n1 w2x wait1_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: single device to ground
Nw2b_p1 w2y_p DIV_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
Nw2b_p2 w2y clock w2y_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a CKD4 half period to precharge
Nw2b_n1 w2y w2x w2y_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: w2y falls only at the stage's first edge
Nw2b_n2 w2y_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nw2b_n3 w2y DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Nw2c_p1 wait2 w2y VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load
Nw2c_n1 wait2 w2y w2q_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: four DCO periods to settle
Nw2c_n2 w2q_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nw2i_n wait2_bar wait2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: one flop input
Nw2i_p wait2_bar wait2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down

* Start chain, stage 3, next wait3 = wait2
Nw3a_p1 w3x_p wait2_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: input settles a CKD4 period early
Nw3a_p2 w3x clock w3x_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: series clock device
Nw3a_n1 w3x wait2_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: single device to ground
Nw3b_p1 w3y_p DIV_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
Nw3b_p2 w3y clock w3y_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a CKD4 half period to precharge
Nw3b_n1 w3y w3x w3y_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: w3y falls only at the stage's first edge
Nw3b_n2 w3y_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nw3b_n3 w3y DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Nw3c_p1 wait3 w3y VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load
Nw3c_n1 wait3 w3y w3q_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: four DCO periods to settle
Nw3c_n2 w3q_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* Stall select
Np2i_n p2_bar DIV_P2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static select
Np2i_p p2_bar DIV_P2 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static select
Np3i_n p3_bar DIV_P3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static select
Np3i_p p3_bar DIV_P3 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static select
Ns0a_n stall_low p2_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: drives one gate pair
Ns0a_p stall_low DIV_P2 VSS VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns0b_n stall_low DIV_P2 wait1 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns0b_p stall_low p2_bar wait1 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns1a_n stall_high p2_bar wait2 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns1a_p stall_high DIV_P2 wait2 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns1b_n stall_high DIV_P2 wait3 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns1b_p stall_high p2_bar wait3 VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns2a_n stall_pick p3_bar stall_low VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns2a_p stall_pick DIV_P3 stall_low VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns2b_n stall_pick DIV_P3 stall_high VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ns2b_p stall_pick p3_bar stall_high VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nsb_n stall_bar stall_pick VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: three gates
Nsb_p stall_bar stall_pick VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down
Nst_n stall stall_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: one gate pair
Nst_p stall stall_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down

* Count reset, DIV_RST or stall
Ncr_p1 cr_p DIV_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: relaxed, the prescaler releases later
Ncr_p2 count_reset_bar stall cr_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ncr_n1 count_reset_bar DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ncr_n2 count_reset_bar stall VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Ncr_n3 count_reset count_reset_bar VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: six fins of reset gates
Ncr_p3 count_reset count_reset_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the pull-down

* Wire load
Cclock clock VSS {0.15f*cap_scale}
Cx0_p x0_p VSS {0.15f*cap_scale}
Cx0 x0 VSS {0.15f*cap_scale}
Cy0_p y0_p VSS {0.15f*cap_scale}
Cy0 y0 VSS {0.15f*cap_scale}
Cy0_n y0_n VSS {0.15f*cap_scale}
Cq0_n q0_n VSS {0.15f*cap_scale}
Cq0_bar q0_bar VSS {0.15f*cap_scale}
Cx1_p x1_p VSS {0.15f*cap_scale}
Cx1_m x1_m VSS {0.15f*cap_scale}
Cx1 x1 VSS {0.15f*cap_scale}
Cx1_n x1_n VSS {0.15f*cap_scale}
Cy1_p y1_p VSS {0.15f*cap_scale}
Cy1 y1 VSS {0.15f*cap_scale}
Cy1_n y1_n VSS {0.15f*cap_scale}
Cq1_n q1_n VSS {0.15f*cap_scale}
Cq1_bar q1_bar VSS {0.15f*cap_scale}
Cxt_p xt_p VSS {0.15f*cap_scale}
Cxt xt VSS {0.15f*cap_scale}
Cxt_n xt_n VSS {0.15f*cap_scale}
Cyt_p yt_p VSS {0.15f*cap_scale}
Cyt yt VSS {0.15f*cap_scale}
Cyt_n yt_n VSS {0.15f*cap_scale}
Ctq_n tq_n VSS {0.15f*cap_scale}
Ct_bar t_bar VSS {0.15f*cap_scale}
Cq0 q0 VSS {0.15f*cap_scale}
Cmc_n1 mc_n1 VSS {0.15f*cap_scale}
Cmc_n2 mc_n2 VSS {0.15f*cap_scale}
Cmc_n3 mc_n3 VSS {0.15f*cap_scale}
Cmc_n4 mc_n4 VSS {0.15f*cap_scale}
Cmc_p mc_p VSS {0.15f*cap_scale}
Cmc_bar mc_bar VSS {0.15f*cap_scale}
Cw1y_p w1y_p VSS {0.15f*cap_scale}
Cw1y w1y VSS {0.15f*cap_scale}
Cw1q_n w1q_n VSS {0.15f*cap_scale}
Cwait1 wait1 VSS {0.15f*cap_scale}
Cwait1_bar wait1_bar VSS {0.15f*cap_scale}
Cw2x_p w2x_p VSS {0.15f*cap_scale}
Cw2x w2x VSS {0.15f*cap_scale}
Cw2y_p w2y_p VSS {0.15f*cap_scale}
Cw2y w2y VSS {0.15f*cap_scale}
Cw2y_n w2y_n VSS {0.15f*cap_scale}
Cw2q_n w2q_n VSS {0.15f*cap_scale}
Cwait2 wait2 VSS {0.15f*cap_scale}
Cwait2_bar wait2_bar VSS {0.15f*cap_scale}
Cw3x_p w3x_p VSS {0.15f*cap_scale}
Cw3x w3x VSS {0.15f*cap_scale}
Cw3y_p w3y_p VSS {0.15f*cap_scale}
Cw3y w3y VSS {0.15f*cap_scale}
Cw3y_n w3y_n VSS {0.15f*cap_scale}
Cw3q_n w3q_n VSS {0.15f*cap_scale}
Cwait3 wait3 VSS {0.15f*cap_scale}
Cp2_bar p2_bar VSS {0.15f*cap_scale}
Cp3_bar p3_bar VSS {0.15f*cap_scale}
Cstall_low stall_low VSS {0.15f*cap_scale}
Cstall_high stall_high VSS {0.15f*cap_scale}
Cstall_pick stall_pick VSS {0.15f*cap_scale}
Cstall_bar stall_bar VSS {0.15f*cap_scale}
Cstall stall VSS {0.15f*cap_scale}
Ccr_p cr_p VSS {0.15f*cap_scale}
Ccount_reset_bar count_reset_bar VSS {0.15f*cap_scale}
Ccount_reset count_reset VSS {0.15f*cap_scale}

.ends swallow_counter

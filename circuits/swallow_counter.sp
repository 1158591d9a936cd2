* Program and swallow counter for N = 4M + S
.subckt swallow_counter VDD VSS CKD4 DIV_M DIV_S0 DIV_S1 DIV_RST MC DIV_TC mis=0

* The flops advance on the CKD4 falling edge, so DIV_TC changes half a CKD4 period away from
* the rising edge that the logic samples on. MC then has a whole CKD4 period to settle before
* the prescaler samples it on the next falling edge.
* State (q0 q1) runs 00 10 11 01 for M = 4 and 00 10 11 for M = 3, starting from 00 at reset.
* MC is high in states 10 and 11 when S1 is set and in state 00 when S0 is set, so exactly S of
* the M prescaler cycles divide by 5. DIV_TC is high while the state is 11.
* Reset forces q0_bar, q1_bar and t_bar high, so the preset is state 00. Another preset
* needs the opposite output polarity on a flop, with its next-state gate complemented.

* Clock inverter
Nclock_n clock CKD4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: keeps the CKD4 load small
Nclock_p clock CKD4 VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast rise starts the count

* Flop 0, next q0_bar = not q1_bar
N01_p1 x0_p q1_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a CKD4 half period to settle
N01_p2 x0 clock x0_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: series clock device
N01_n1 x0 q1_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: single device to ground
N02_p1 y0_p DIV_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
N02_p2 y0 clock y0_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: precharge through two devices
N02_n1 y0 x0 y0_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast y0 fall keeps the output glitch small
N02_n2 y0_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
N02_n3 y0 DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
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
N12_p1 y1_p DIV_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
N12_p2 y1 clock y1_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: precharge through two devices
N12_n1 y1 x1 y1_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast y1 fall keeps the output glitch small
N12_n2 y1_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
N12_n3 y1 DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
N13_p1 q1_bar y1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load
N13_n1 q1_bar y1 q1_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the y1 race
N13_n2 q1_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* Terminal count flop, next t_bar = nand(q0, q1_bar)
Nt1_p1 xt_p q0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: a CKD4 half period to settle
Nt1_p2 xt_p q1_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nt1_p3 xt clock xt_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: series clock device
Nt1_n1 xt q0 xt_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nt1_n2 xt_n q1_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nt2_p1 yt_p DIV_RST VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: reset cuts the precharge
Nt2_p2 yt clock yt_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: precharge through two devices
Nt2_n1 yt xt yt_n VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: fast yt fall keeps the output glitch small
Nt2_n2 yt_n clock VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: as above
Nt2_n3 yt DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Nt3_p1 t_bar yt VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives the DIV_TC inverter
Nt3_n1 t_bar yt tq_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the yt race
Nt3_n2 tq_n clock VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* State inverter
Nq0_n q0 q0_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: three gate loads
Nq0_p q0 q0_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down

* Swallow decode, mc_bar = not(S1 q0 + S0 q0_bar q1_bar)
Nmc_n1 mc_bar DIV_S1 mc_n1 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: settles in three DCO cycles
Nmc_n2 mc_n1 q0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_n3 mc_bar DIV_S0 mc_n2 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_n4 mc_n2 q0_bar mc_n3 VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_n5 mc_n3 q1_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p1 mc_p DIV_S1 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p2 mc_p q0 VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p3 mc_bar DIV_S0 mc_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p4 mc_bar q0_bar mc_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_p5 mc_bar q1_bar mc_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above
Nmc_n6 MC mc_bar VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: two gates in the prescaler
Nmc_p6 MC mc_bar VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: matches the pull-down

* Terminal count driver
Ntc_n DIV_TC t_bar VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: about 3 fF of wire, logic and retimer input
Ntc_p DIV_TC t_bar VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: matches the pull-down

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
Cmc_p mc_p VSS {0.15f*cap_scale}
Cmc_bar mc_bar VSS {0.15f*cap_scale}

.ends swallow_counter

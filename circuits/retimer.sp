* DCO-clocked retiming flop for the terminal count
.subckt retimer VDD VSS CKDCO DIV_TC DIV_RST FB mis=0

* TSPC flop, next fb_bar = not DIV_TC
Nr1_p1 x_p DIV_TC VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: DIV_TC settles a cycle early
Nr1_p2 x CKDCO x_p VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: light load on the DCO tap
Nr1_n1 x DIV_TC VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: single device to ground
Nr2_p1 y_p DIV_RST VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: reset cuts the precharge
Nr2_p2 y CKDCO y_p VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: precharge within half a cycle
Nr2_n1 y x y_n VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: fast y fall keeps the fb_bar glitch small
Nr2_n2 y_n CKDCO VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: as above
Nr2_n3 y DIV_RST VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: static reset only
Nr3_p1 fb_bar y VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: drives the FB inverter
Nr3_n1 fb_bar y q_n VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: weak against the y race
Nr3_n2 q_n CKDCO VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: as above

* FB driver
Nfb_n FB fb_bar VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: detector input and wire, about 3 fF
Nfb_p FB fb_bar VDD VDD pmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: sharp FB rising edge

* Wire load
Cx_p x_p VSS {0.15f*cap_scale}
Cx x VSS {0.15f*cap_scale}
Cy_p y_p VSS {0.15f*cap_scale}
Cy y VSS {0.15f*cap_scale}
Cy_n y_n VSS {0.15f*cap_scale}
Cq_n q_n VSS {0.15f*cap_scale}
Cfb_bar fb_bar VSS {0.15f*cap_scale}

.ends retimer

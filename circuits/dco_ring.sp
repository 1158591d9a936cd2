* Four-stage pseudo-differential ring with supply switch and stop clamps
.subckt dco_ring VDD VSS DCO_EN R0 R1 R2 R3 R4 R5 R6 R7 mis=0

* Ring node Rk sits at k x 45 degrees. Stage s drives A(s) and B(s):
* A0=R0 A1=R5 A2=R2 A3=R7, B0=R4 B1=R1 B2=R6 B3=R3, with the crossover from stage 3 to stage 0.
* Range comes from the banks alone, so the header is a plain switch.

* supply switch
Nhead VR ENB VDD VDD pmos_lvt l=20n nfin=200 delvtrand={agauss(0,mis,1)} $ 200 fins: light drop at the highest ring current
Cdecap VR VSS {500f*cap_scale}
Cwvr VR VSS {0.15f*cap_scale}

* stage 0, inputs from stage 3 crossed
N0an1 R0 R3 S0A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ two 8-fin devices in series stand in for twice the length
N0am1 S0A_N R3 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ lower half of the stack; three parallel stacks average the offsets
N0an2 R0 R3 S0A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0am2 S0A_N R3 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0an3 R0 R3 S0A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0am3 S0A_N R3 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0ap1 R0 R3 S0A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ 8 fins as the nmos: equal edges
N0aq1 S0A_P R3 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ upper half of the stack
N0ap2 R0 R3 S0A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0aq2 S0A_P R3 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0ap3 R0 R3 S0A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0aq3 S0A_P R3 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
Cws0a_n S0A_N VSS {0.15f*cap_scale}
Cws0a_p S0A_P VSS {0.15f*cap_scale}
N0bn1 R4 R7 S0B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bm1 S0B_N R7 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bn2 R4 R7 S0B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bm2 S0B_N R7 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bn3 R4 R7 S0B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bm3 S0B_N R7 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bp1 R4 R7 S0B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bq1 S0B_P R7 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bp2 R4 R7 S0B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bq2 S0B_P R7 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bp3 R4 R7 S0B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N0bq3 S0B_P R7 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
Cws0b_n S0B_N VSS {0.15f*cap_scale}
Cws0b_p S0B_P VSS {0.15f*cap_scale}
N0xn1 R0 R4 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ cross-coupled pair at a third of the stage drive
N0xn2 R0 R4 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N0xp1 R0 R4 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as the latch nmos
N0xp2 R0 R4 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as the latch nmos
N0yn1 R4 R0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N0yn2 R4 R0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N0yp1 R4 R0 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as the latch nmos
N0yp2 R4 R0 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as the latch nmos

* stage 1
N1an1 R5 R0 S1A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1am1 S1A_N R0 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1an2 R5 R0 S1A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1am2 S1A_N R0 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1an3 R5 R0 S1A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1am3 S1A_N R0 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1ap1 R5 R0 S1A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1aq1 S1A_P R0 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1ap2 R5 R0 S1A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1aq2 S1A_P R0 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1ap3 R5 R0 S1A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1aq3 S1A_P R0 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
Cws1a_n S1A_N VSS {0.15f*cap_scale}
Cws1a_p S1A_P VSS {0.15f*cap_scale}
N1bn1 R1 R4 S1B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bm1 S1B_N R4 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bn2 R1 R4 S1B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bm2 S1B_N R4 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bn3 R1 R4 S1B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bm3 S1B_N R4 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bp1 R1 R4 S1B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bq1 S1B_P R4 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bp2 R1 R4 S1B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bq2 S1B_P R4 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bp3 R1 R4 S1B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N1bq3 S1B_P R4 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
Cws1b_n S1B_N VSS {0.15f*cap_scale}
Cws1b_p S1B_P VSS {0.15f*cap_scale}
N1xn1 R5 R1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N1xn2 R5 R1 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N1xp1 R5 R1 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N1xp2 R5 R1 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N1yn1 R1 R5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N1yn2 R1 R5 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N1yp1 R1 R5 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N1yp2 R1 R5 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0

* stage 2
N2an1 R2 R5 S2A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2am1 S2A_N R5 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2an2 R2 R5 S2A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2am2 S2A_N R5 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2an3 R2 R5 S2A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2am3 S2A_N R5 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2ap1 R2 R5 S2A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2aq1 S2A_P R5 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2ap2 R2 R5 S2A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2aq2 S2A_P R5 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2ap3 R2 R5 S2A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2aq3 S2A_P R5 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
Cws2a_n S2A_N VSS {0.15f*cap_scale}
Cws2a_p S2A_P VSS {0.15f*cap_scale}
N2bn1 R6 R1 S2B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bm1 S2B_N R1 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bn2 R6 R1 S2B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bm2 S2B_N R1 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bn3 R6 R1 S2B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bm3 S2B_N R1 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bp1 R6 R1 S2B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bq1 S2B_P R1 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bp2 R6 R1 S2B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bq2 S2B_P R1 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bp3 R6 R1 S2B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N2bq3 S2B_P R1 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
Cws2b_n S2B_N VSS {0.15f*cap_scale}
Cws2b_p S2B_P VSS {0.15f*cap_scale}
N2xn1 R2 R6 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N2xn2 R2 R6 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N2xp1 R2 R6 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N2xp2 R2 R6 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N2yn1 R6 R2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N2yn2 R6 R2 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N2yp1 R6 R2 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N2yp2 R6 R2 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0

* stage 3
N3an1 R7 R2 S3A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3am1 S3A_N R2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3an2 R7 R2 S3A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3am2 S3A_N R2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3an3 R7 R2 S3A_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3am3 S3A_N R2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3ap1 R7 R2 S3A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3aq1 S3A_P R2 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3ap2 R7 R2 S3A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3aq2 S3A_P R2 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3ap3 R7 R2 S3A_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3aq3 S3A_P R2 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
Cws3a_n S3A_N VSS {0.15f*cap_scale}
Cws3a_p S3A_P VSS {0.15f*cap_scale}
N3bn1 R3 R6 S3B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bm1 S3B_N R6 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bn2 R3 R6 S3B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bm2 S3B_N R6 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bn3 R3 R6 S3B_N VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bm3 S3B_N R6 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bp1 R3 R6 S3B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bq1 S3B_P R6 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bp2 R3 R6 S3B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bq2 S3B_P R6 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bp3 R3 R6 S3B_P VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
N3bq3 S3B_P R6 VR VR pmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as stage 0
Cws3b_n S3B_N VSS {0.15f*cap_scale}
Cws3b_p S3B_P VSS {0.15f*cap_scale}
N3xn1 R7 R3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N3xn2 R7 R3 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N3xp1 R7 R3 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N3xp2 R7 R3 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N3yn1 R3 R7 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N3yn2 R3 R7 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N3yp1 R3 R7 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0
N3yp2 R3 R7 VR VR pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as stage 0

* enable and start window
* HOLD is ENB delayed by two gates. KICKB is low between DCO_EN rising and HOLD falling.
Nenn ENB DCO_EN VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ drives the header and seven clamp gates
Nenp ENB DCO_EN VDD VDD pmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as the nmos
Nd1n DELAY ENB VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ slow on purpose: sets the start window
Nd1p DELAY ENB VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as the nmos
Nd2n HOLD DELAY VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as the first gate
Nd2p HOLD DELAY VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as the first gate
Cdelay DELAY VSS {1f*cap_scale}
Chold HOLD VSS {1f*cap_scale}
Nk1n KICKB DCO_EN KX VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ nand of DCO_EN and HOLD
Nk2n KX HOLD VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as above
Nk1p KICKB DCO_EN VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ static pull-up
Nk2p KICKB HOLD VDD VDD pmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ static pull-up
Cwenb ENB VSS {0.15f*cap_scale}
Cwkickb KICKB VSS {0.15f*cap_scale}
Cwkx KX VSS {0.15f*cap_scale}

* stop clamps and start kick
* With DCO_EN low the header is off and every node is held low. The ring has no supply, so no
* driver fights a clamp. On wake R0 stays clamped and R4 is pulled high for the start window,
* which gives the ring a differential start in the same phase every time. Every node carries the
* same clamp and kick device so that the loads stay equal.
Nstop0 R0 HOLD VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ 3 fins: holds the node against leakage and sets R0 on wake
Nstop1 R1 ENB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as R0
Nstop2 R2 ENB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as R0
Nstop3 R3 ENB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as R0
Nstop4 R4 ENB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as R0
Nstop5 R5 ENB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as R0
Nstop6 R6 ENB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as R0
Nstop7 R7 ENB VSS VSS nmos_lvt l=20n nfin=3 delvtrand={agauss(0,mis,1)} $ as R0
Nkick0 R0 VDD VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ held off, equal load
Nkick1 R1 VDD VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ held off, equal load
Nkick2 R2 VDD VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ held off, equal load
Nkick3 R3 VDD VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ held off, equal load
Nkick4 R4 KICKB VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 4 fins: lifts R4 while the header ramps
Nkick5 R5 VDD VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ held off, equal load
Nkick6 R6 VDD VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ held off, equal load
Nkick7 R7 VDD VDD VDD pmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ held off, equal load

.ends dco_ring

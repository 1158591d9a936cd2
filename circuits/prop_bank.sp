* Proportional bank, five binary bits on the stage 1 node pair
.subckt prop_bank VDD VSS R0 R1 R2 R3 R4 R5 R6 R7 PROP0 PROP1 PROP2 PROP3 PROP4 mis=0

* A step of a few aF is far below any plate parasitic, so each bit is a small capacitor into a
* 1 fF plate. Its step is C^2/(C + 1.18 fF) = 2^bit x 1.56 aF on each of R1 and R5. The 1 fF plate
* also keeps the open plate from floating on its own wire alone, which stalled the time step.

* bit 0
Cp0_1 R1 P0_1 {0.04335f*cap_scale}
Np0_1 P0_1 PROP0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: smallest plate parasitic
Cq0_1 P0_1 VSS {1f*cap_scale}
Cwp0_1 P0_1 VSS {0.15f*cap_scale}
Cp0_5 R5 P0_5 {0.04335f*cap_scale}
Np0_5 P0_5 PROP0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cq0_5 P0_5 VSS {1f*cap_scale}
Cwp0_5 P0_5 VSS {0.15f*cap_scale}

* bit 1
Cp1_1 R1 P1_1 {0.06177f*cap_scale}
Np1_1 P1_1 PROP1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cq1_1 P1_1 VSS {1f*cap_scale}
Cwp1_1 P1_1 VSS {0.15f*cap_scale}
Cp1_5 R5 P1_5 {0.06177f*cap_scale}
Np1_5 P1_5 PROP1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cq1_5 P1_5 VSS {1f*cap_scale}
Cwp1_5 P1_5 VSS {0.15f*cap_scale}

* bit 2
Cp2_1 R1 P2_1 {0.0883f*cap_scale}
Np2_1 P2_1 PROP2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cq2_1 P2_1 VSS {1f*cap_scale}
Cwp2_1 P2_1 VSS {0.15f*cap_scale}
Cp2_5 R5 P2_5 {0.0883f*cap_scale}
Np2_5 P2_5 PROP2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cq2_5 P2_5 VSS {1f*cap_scale}
Cwp2_5 P2_5 VSS {0.15f*cap_scale}

* bit 3
Cp3_1 R1 P3_1 {0.1268f*cap_scale}
Np3_1 P3_1 PROP3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cq3_1 P3_1 VSS {1f*cap_scale}
Cwp3_1 P3_1 VSS {0.15f*cap_scale}
Cp3_5 R5 P3_5 {0.1268f*cap_scale}
Np3_5 P3_5 PROP3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cq3_5 P3_5 VSS {1f*cap_scale}
Cwp3_5 P3_5 VSS {0.15f*cap_scale}

* bit 4
Cp4_1 R1 P4_1 {0.1832f*cap_scale}
Np4_1 P4_1 PROP4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cq4_1 P4_1 VSS {1f*cap_scale}
Cwp4_1 P4_1 VSS {0.15f*cap_scale}
Cp4_5 R5 P4_5 {0.1832f*cap_scale}
Np4_5 P4_5 PROP4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cq4_5 P4_5 VSS {1f*cap_scale}
Cwp4_5 P4_5 VSS {0.15f*cap_scale}

.ends prop_bank

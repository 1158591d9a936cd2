* Proportional bank, binary weighted on the stage 1 node pair
.subckt prop_bank VDD VSS R0 R1 R2 R3 R4 R5 R6 R7 PROP0 PROP1 PROP2 PROP3 PROP4 mis=0

* The steps are far below the plate parasitic, so each weight comes from the series divider
* with the 0.15 fF plate wire, not from the capacitor value. Both nodes of stage 1 get every bit.
* bit 0
Cp0_1 R1 P0_1 {0.0105f*cap_scale}
Np0_1 P0_1 PROP0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ 1 fin: smallest plate parasitic
Cwp0_1 P0_1 VSS {0.15f*cap_scale}
Cp0_5 R5 P0_5 {0.0105f*cap_scale}
Np0_5 P0_5 PROP0 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cwp0_5 P0_5 VSS {0.15f*cap_scale}

* bit 1
Cp1_1 R1 P1_1 {0.015f*cap_scale}
Np1_1 P1_1 PROP1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cwp1_1 P1_1 VSS {0.15f*cap_scale}
Cp1_5 R5 P1_5 {0.015f*cap_scale}
Np1_5 P1_5 PROP1 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cwp1_5 P1_5 VSS {0.15f*cap_scale}

* bit 2
Cp2_1 R1 P2_1 {0.0216f*cap_scale}
Np2_1 P2_1 PROP2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cwp2_1 P2_1 VSS {0.15f*cap_scale}
Cp2_5 R5 P2_5 {0.0216f*cap_scale}
Np2_5 P2_5 PROP2 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cwp2_5 P2_5 VSS {0.15f*cap_scale}

* bit 3
Cp3_1 R1 P3_1 {0.0312f*cap_scale}
Np3_1 P3_1 PROP3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cwp3_1 P3_1 VSS {0.15f*cap_scale}
Cp3_5 R5 P3_5 {0.0312f*cap_scale}
Np3_5 P3_5 PROP3 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cwp3_5 P3_5 VSS {0.15f*cap_scale}

* bit 4
Cp4_1 R1 P4_1 {0.0455f*cap_scale}
Np4_1 P4_1 PROP4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cwp4_1 P4_1 VSS {0.15f*cap_scale}
Cp4_5 R5 P4_5 {0.0455f*cap_scale}
Np4_5 P4_5 PROP4 VSS VSS nmos_lvt l=20n nfin=1 delvtrand={agauss(0,mis,1)} $ as bit 0
Cwp4_5 P4_5 VSS {0.15f*cap_scale}

.ends prop_bank

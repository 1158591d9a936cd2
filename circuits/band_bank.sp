* Coarse band bank, binary weighted on all eight ring nodes
.subckt band_bank VDD VSS R0 R1 R2 R3 R4 R5 R6 R7 BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 mis=0

* bit 0
Cb0_0 R0 B0_0 {0.741f*cap_scale}
Nb0_0 B0_0 BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ 2 fins: switch RC under 3 ps on 0.741f
Cwb0_0 B0_0 VSS {0.15f*cap_scale}
Cb0_1 R1 B0_1 {0.741f*cap_scale}
Nb0_1 B0_1 BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_1 B0_1 VSS {0.15f*cap_scale}
Cb0_2 R2 B0_2 {0.741f*cap_scale}
Nb0_2 B0_2 BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_2 B0_2 VSS {0.15f*cap_scale}
Cb0_3 R3 B0_3 {0.741f*cap_scale}
Nb0_3 B0_3 BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_3 B0_3 VSS {0.15f*cap_scale}
Cb0_4 R4 B0_4 {0.741f*cap_scale}
Nb0_4 B0_4 BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_4 B0_4 VSS {0.15f*cap_scale}
Cb0_5 R5 B0_5 {0.741f*cap_scale}
Nb0_5 B0_5 BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_5 B0_5 VSS {0.15f*cap_scale}
Cb0_6 R6 B0_6 {0.741f*cap_scale}
Nb0_6 B0_6 BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_6 B0_6 VSS {0.15f*cap_scale}
Cb0_7 R7 B0_7 {0.741f*cap_scale}
Nb0_7 B0_7 BAND0 VSS VSS nmos_lvt l=20n nfin=2 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb0_7 B0_7 VSS {0.15f*cap_scale}

* bit 1
Cb1_0 R0 B1_0 {1.374f*cap_scale}
Nb1_0 B1_0 BAND1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ 4 fins: switch RC under 3 ps on 1.374f
Cwb1_0 B1_0 VSS {0.15f*cap_scale}
Cb1_1 R1 B1_1 {1.374f*cap_scale}
Nb1_1 B1_1 BAND1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_1 B1_1 VSS {0.15f*cap_scale}
Cb1_2 R2 B1_2 {1.374f*cap_scale}
Nb1_2 B1_2 BAND1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_2 B1_2 VSS {0.15f*cap_scale}
Cb1_3 R3 B1_3 {1.374f*cap_scale}
Nb1_3 B1_3 BAND1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_3 B1_3 VSS {0.15f*cap_scale}
Cb1_4 R4 B1_4 {1.374f*cap_scale}
Nb1_4 B1_4 BAND1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_4 B1_4 VSS {0.15f*cap_scale}
Cb1_5 R5 B1_5 {1.374f*cap_scale}
Nb1_5 B1_5 BAND1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_5 B1_5 VSS {0.15f*cap_scale}
Cb1_6 R6 B1_6 {1.374f*cap_scale}
Nb1_6 B1_6 BAND1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_6 B1_6 VSS {0.15f*cap_scale}
Cb1_7 R7 B1_7 {1.374f*cap_scale}
Nb1_7 B1_7 BAND1 VSS VSS nmos_lvt l=20n nfin=4 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb1_7 B1_7 VSS {0.15f*cap_scale}

* bit 2
Cb2_0 R0 B2_0 {2.628f*cap_scale}
Nb2_0 B2_0 BAND2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ 8 fins: switch RC under 3 ps on 2.628f
Cwb2_0 B2_0 VSS {0.15f*cap_scale}
Cb2_1 R1 B2_1 {2.628f*cap_scale}
Nb2_1 B2_1 BAND2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_1 B2_1 VSS {0.15f*cap_scale}
Cb2_2 R2 B2_2 {2.628f*cap_scale}
Nb2_2 B2_2 BAND2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_2 B2_2 VSS {0.15f*cap_scale}
Cb2_3 R3 B2_3 {2.628f*cap_scale}
Nb2_3 B2_3 BAND2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_3 B2_3 VSS {0.15f*cap_scale}
Cb2_4 R4 B2_4 {2.628f*cap_scale}
Nb2_4 B2_4 BAND2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_4 B2_4 VSS {0.15f*cap_scale}
Cb2_5 R5 B2_5 {2.628f*cap_scale}
Nb2_5 B2_5 BAND2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_5 B2_5 VSS {0.15f*cap_scale}
Cb2_6 R6 B2_6 {2.628f*cap_scale}
Nb2_6 B2_6 BAND2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_6 B2_6 VSS {0.15f*cap_scale}
Cb2_7 R7 B2_7 {2.628f*cap_scale}
Nb2_7 B2_7 BAND2 VSS VSS nmos_lvt l=20n nfin=8 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb2_7 B2_7 VSS {0.15f*cap_scale}

* bit 3
Cb3_0 R0 B3_0 {5.12f*cap_scale}
Nb3_0 B3_0 BAND3 VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ 16 fins: switch RC under 3 ps on 5.12f
Cwb3_0 B3_0 VSS {0.15f*cap_scale}
Cb3_1 R1 B3_1 {5.12f*cap_scale}
Nb3_1 B3_1 BAND3 VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_1 B3_1 VSS {0.15f*cap_scale}
Cb3_2 R2 B3_2 {5.12f*cap_scale}
Nb3_2 B3_2 BAND3 VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_2 B3_2 VSS {0.15f*cap_scale}
Cb3_3 R3 B3_3 {5.12f*cap_scale}
Nb3_3 B3_3 BAND3 VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_3 B3_3 VSS {0.15f*cap_scale}
Cb3_4 R4 B3_4 {5.12f*cap_scale}
Nb3_4 B3_4 BAND3 VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_4 B3_4 VSS {0.15f*cap_scale}
Cb3_5 R5 B3_5 {5.12f*cap_scale}
Nb3_5 B3_5 BAND3 VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_5 B3_5 VSS {0.15f*cap_scale}
Cb3_6 R6 B3_6 {5.12f*cap_scale}
Nb3_6 B3_6 BAND3 VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_6 B3_6 VSS {0.15f*cap_scale}
Cb3_7 R7 B3_7 {5.12f*cap_scale}
Nb3_7 B3_7 BAND3 VSS VSS nmos_lvt l=20n nfin=16 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb3_7 B3_7 VSS {0.15f*cap_scale}

* bit 4
Cb4_0 R0 B4_0 {10.101f*cap_scale}
Nb4_0 B4_0 BAND4 VSS VSS nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mis,1)} $ 32 fins: switch RC under 3 ps on 10.101f
Cwb4_0 B4_0 VSS {0.15f*cap_scale}
Cb4_1 R1 B4_1 {10.101f*cap_scale}
Nb4_1 B4_1 BAND4 VSS VSS nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_1 B4_1 VSS {0.15f*cap_scale}
Cb4_2 R2 B4_2 {10.101f*cap_scale}
Nb4_2 B4_2 BAND4 VSS VSS nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_2 B4_2 VSS {0.15f*cap_scale}
Cb4_3 R3 B4_3 {10.101f*cap_scale}
Nb4_3 B4_3 BAND4 VSS VSS nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_3 B4_3 VSS {0.15f*cap_scale}
Cb4_4 R4 B4_4 {10.101f*cap_scale}
Nb4_4 B4_4 BAND4 VSS VSS nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_4 B4_4 VSS {0.15f*cap_scale}
Cb4_5 R5 B4_5 {10.101f*cap_scale}
Nb4_5 B4_5 BAND4 VSS VSS nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_5 B4_5 VSS {0.15f*cap_scale}
Cb4_6 R6 B4_6 {10.101f*cap_scale}
Nb4_6 B4_6 BAND4 VSS VSS nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_6 B4_6 VSS {0.15f*cap_scale}
Cb4_7 R7 B4_7 {10.101f*cap_scale}
Nb4_7 B4_7 BAND4 VSS VSS nmos_lvt l=20n nfin=32 delvtrand={agauss(0,mis,1)} $ as node 0
Cwb4_7 B4_7 VSS {0.15f*cap_scale}

.ends band_bank
